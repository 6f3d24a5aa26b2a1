* One half of the sampling array. tdt_frontend places it twice and crosses only the four switch gates, so both
* halves carry the same caps and switches and a sizing slip here lands in both.
.subckt tdt_frontend_half vss top iro1 iro8 gate_cv_vss gate_cv_e1 gate_alpha_e1 gate_alpha_e8
+ trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b

* SAMPLING CAPS
* Top plates (c0) on the summing node. alpha*Cv is the base cap plus the trim units whose bit is 1.
xcv top bottom_cv sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 0.25p
xcalpha top bottom_alpha sky130_fd_pr__cap_mim_m3_1 w=34.38 l=34.38 $ 2.385p, so 2.5p with 16 trim units

* TRIM ARRAY
* Every bit is built from repeated 7.22f units, so the code-to-alpha map stays monotonic at any cap corner.
* bit 0
xctrim0_1 top bottom_trim0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75 $ 0.288 % of alpha*Cv
* bit 1
xctrim1_1 top bottom_trim1 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim1_2 top bottom_trim1 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
* bit 2
xctrim2_1 top bottom_trim2 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim2_2 top bottom_trim2 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim2_3 top bottom_trim2 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim2_4 top bottom_trim2 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
* bit 3
xctrim3_1 top bottom_trim3 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim3_2 top bottom_trim3 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim3_3 top bottom_trim3 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim3_4 top bottom_trim3 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim3_5 top bottom_trim3 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim3_6 top bottom_trim3 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim3_7 top bottom_trim3 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim3_8 top bottom_trim3 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
* bit 4
xctrim4_1 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_2 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_3 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_4 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_5 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_6 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_7 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_8 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_9 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_10 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_11 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_12 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_13 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_14 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_15 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xctrim4_16 top bottom_trim4 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75

* BOTTOM-PLATE SWITCHES
* The signal switches are NMOS in their own p-well (deep n-well) with the body tied to one end, never more than
* dVbe above the lower end while they conduct. At ss_cold, 1.62 V and 0.85 V a plain NMOS or PMOS with W=10 is
* above 38k, and a body-tied NMOS is about 2k. Which phase a switch serves is set by the gate line it is given.
xsalpha1 bottom_alpha gate_alpha_e1 iro1 iro1 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2k at ss_cold, tau 25 ns with 2.75p and 7.2k
xsalpha8 bottom_alpha gate_alpha_e8 iro8 iro8 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xscv1 iro1 gate_cv_e1 bottom_cv bottom_cv sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ body on the cap side, which starts at vss
xscv0 bottom_cv gate_cv_vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ full vdd of drive at vss, 0.2 ns on Cv

* trim units join bottom_alpha, or sit at vss when their bit is 0
xstrim0 bottom_alpha trim0 bottom_trim0 bottom_trim0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 10k, tau below 2 ns on 0.13p
xsground0 bottom_trim0 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: it only holds an unused unit at vss
xstrim1 bottom_alpha trim1 bottom_trim1 bottom_trim1 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsground1 bottom_trim1 trim1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstrim2 bottom_alpha trim2 bottom_trim2 bottom_trim2 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsground2 bottom_trim2 trim2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstrim3 bottom_alpha trim3 bottom_trim3 bottom_trim3 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsground3 bottom_trim3 trim3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstrim4 bottom_alpha trim4 bottom_trim4 bottom_trim4 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsground4 bottom_trim4 trim4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE ESTIMATES
cwtop top vss 20f $ wire estimate
cwalpha bottom_alpha vss 50f $ bottom plate to substrate and wire
cwcv bottom_cv vss 10f $ bottom plate to substrate and wire

.ends tdt_frontend_half


.subckt tdt_frontend vdd vss iro1 iro8 trim0 trim1 trim2 trim3 trim4 bs phi1 phi1b phi2 phi2b vgp vgn

* READOUT PAIR
xqr1 vss vss iro1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8_1 vss vss iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8_2 vss vss iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8_3 vss vss iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8_4 vss vss iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8_5 vss vss iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8_6 vss vss iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8_7 vss vss iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8_8 vss vss iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* SELECT LATCH
* One latch for both halves, so they can never take different packets.
xselect bs phi1 vss vss vdd vdd sel sky130_fd_sc_hd__dlxtp_1 $ open while phi1 is high
xselectinv sel vss vss vdd vdd sel_b sky130_fd_sc_hd__inv_1

* SWITCH CONTROL
* take_* moves the selected cap to its phase-2 level. hold_* keeps a cap on its phase-1 level, in phi1 and
* through phi2 while the cap is not selected. A floating bottom plate would carry the charge injected by its
* opening phi1 switch onto the summing node in the next phi2.
xtakealpha phi2b sel vss vss vdd vdd take_alpha sky130_fd_sc_hd__nor2_1 $ drives one W=10 switch in each half
xtakecv phi2b sel_b vss vss vdd vdd take_cv sky130_fd_sc_hd__nor2_1
xholdalpha phi1b sel_b vss vss vdd vdd hold_alpha sky130_fd_sc_hd__nand2_1 $ phi1 or sel
xholdcv phi1b sel vss vss vdd vdd hold_cv sky130_fd_sc_hd__nand2_1 $ phi1 or not sel

* trim decode, shared by both halves
xtriminv0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1
xtriminv1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
xtriminv2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
xtriminv3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_1
xtriminv4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__inv_1

* HALVES
* P half: Cv from vss to e1, alpha*Cv from e1 to e8. N half: Cv from e1 to vss, alpha*Cv from e8 to e1.
* Each packet is then a differential charge, and its common mode is only the mismatch of the halves.
xhalfp vss vgp iro1 iro8 hold_cv take_cv hold_alpha take_alpha
+ trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b tdt_frontend_half
xhalfn vss vgn iro1 iro8 take_cv hold_cv take_alpha hold_alpha
+ trim0 trim1 trim2 trim3 trim4 trim0_b trim1_b trim2_b trim3_b trim4_b tdt_frontend_half

* WIRE ESTIMATES
cwe1 iro1 vss 30f $ wire estimate, to both halves
cwe8 iro8 vss 30f $ wire estimate, to both halves
cwtake_alpha take_alpha vss 10f $ wire estimate, to both halves
cwtake_cv take_cv vss 10f $ wire estimate, to both halves
cwhold_alpha hold_alpha vss 10f $ wire estimate, to both halves
cwhold_cv hold_cv vss 10f $ wire estimate, to both halves

.ends tdt_frontend
