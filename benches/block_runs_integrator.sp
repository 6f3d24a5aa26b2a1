* tokdietherm block run of the integrator: gain, residual offset and reset level for the model

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK, RUN AND RESET
* vclkfix holds the clock high until 20 ns, and that fall loads run into tdt_phases. The clock rises at k + 0.27 us
* for cycle k. rst_int covers the operating point and cycle 0, and falls with the rise of cycle 1, as in a
* conversion. The operating point is a reset state too, but without cycle 0 the offset after a decision of 1
* came out 0.18 mV smaller at tt while vcm settled. One, two and three reset cycles agreed within 0.01 mV.
vclk clk_src clk_base pulse(0 {vdd} 270n 1.5n 1.5n 498.5n 1u)
vclkfix clk_base 0 pwl(0 {vdd} 20n {vdd} 21.5n 0)
ven en_src 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 1.271u {vdd} 1.2725u 0)
rclk clk_src clk_in 50
xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbrun en_src 0 0 vdd vdd run sky130_fd_sc_hd__buf_1
xbrst rst_src 0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_1

* PACKETS
* Cycles 1 to 4 take alpha*Cv, none, Cv and none. In a cycle without a packet alpha*Cv still moves from e1
* to e8, with e8 held at the level of e1. sel and e8 change in the middle of phase 1, while alpha*Cv hangs
* on e1. The alpha*Cv packet is half the Cv packet, so vint is about half a Cv packet above vth at the
* decisions of cycles 1 and 2 and as far below it at cycle 3, at every corner.
vsel sel_src 0 pwl(0 0 3.02u 0 3.0215u {vdd} 4.02u {vdd} 4.0215u 0)
ve1 e1_src 0 {emitter_v}
ve8 e8_src 0 pwl(0 {emitter_v - dvbe_v} 2.02u {emitter_v - dvbe_v} 2.0215u {emitter_v})
re1 e1_src e1 6.5k $ emitter resistance of the readout pair at 27 C
re8 e8_src e8 6.5k
xbsel sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_1

* BIAS STAND-IN
* The resistor-fed cascoded mirror of the integrator bench, 2.0 uA at tt into iota.
xrref vdd nref 0 sky130_fd_pr__res_high_po w=0.35 l=540
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xnmir pshift nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xrshift pgate pshift 0 sky130_fd_pr__res_high_po w=0.35 l=100
xpdio pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xpsrc pc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xpcas iota pshift pc vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* FRONT-END STAND-IN
* The caps of tdt_frontend at trim code 16, with the 15 unused trim units at vss, and its bottom-plate
* switches and wire loads. The cap that is not selected stays driven through phase 2.
xisel sel 0 0 vdd vdd sel_b sky130_fd_sc_hd__inv_1
xtakealpha phi2b sel 0 0 vdd vdd take_alpha sky130_fd_sc_hd__nor2_1
xtakecv phi2b sel_b 0 0 vdd vdd take_cv sky130_fd_sc_hd__nor2_1
xholdalpha phi1b sel_b 0 0 vdd vdd hold_alpha sky130_fd_sc_hd__nand2_1
xholdcv phi1b sel 0 0 vdd vdd hold_cv sky130_fd_sc_hd__nand2_1
xcv vg bottom_cv sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcalpha vg bottom_alpha sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 $ base cap and the 16 units of trim code 16, 2.5 pF
xctrim vg 0 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ the 15 unused trim units at vss, 15 x 1.75 x 1.75 um
xsalpha1 bottom_alpha hold_alpha e1 e1 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsalpha8 bottom_alpha take_alpha e8 e8 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xscv1 e1 take_cv bottom_cv bottom_cv sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xscv0 bottom_cv hold_cv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwvg vg 0 30f $ wire estimates of the front end (20f) and of the route to the integrator (10f, as in benches/accuracy_packets.sp)
cwalpha bottom_alpha 0 50f $ bottom plate to substrate and wire
cwcv bottom_cv 0 10f $ bottom plate to substrate and wire

* DEVICES UNDER TEST
xint vdd 0 en iota vg vint vint vcm vth phi1e phi1eb phi2e phi2eb rst_int tdt_integrator
xph vdd 0 en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe tdt_phases
xcmp vdd 0 en strobe vint vth rst_int bs tdt_comparator
cbs bs 0 10f $ select latch and logic input

* At the default trtol of 7 the steps of vint scattered by 0.2 mV between runs whose inputs differed by a
* rounding. A trtol of 1 agreed with a reltol of 1e-5 within 3 uV at tt, and a 2 ns maximum step with 10 ns
* within 6 uV, in about the time of the default. The operating point falls back to gmin stepping, so noopiter
* starts there: 40 s became 34 s at tt with the same figures.
.option reltol=1e-4 trtol=1 klu noopiter

.control
set num_threads=1
let high = @vsupply[dc]

let cv = @c.xcv.c1[capacitance]
let calpha = @c.xcalpha.c1[capacitance]
let cint = @c.xint.xcint.c1[capacitance]
echo "capacitance $&cv $&calpha $&cint"

* DECISIONS AND PACKETS
* vint and vth are read 1 ns before the strobe crosses 10 %, the instant of each decision. The bottom plates
* are read 2 ns before phi1e and phi2e cross 90 % falling, as in the accuracy bench, because the opening
* feedback switch kicks vg and the plates follow it.
save v(vint) v(vth) v(strobe) v(phi1e) v(phi2e) v(bottom_cv) v(bottom_alpha)
tran 10n 4.9u
let edge_strobe = 0.1*high
let edge_phase = 0.9*high
let cycle = 1
while cycle <= 4
  let rise = (cycle + 0.27)*1u
  let before = rise - 0.2u
  let after = rise + 0.2u
  meas tran strobe_time when v(strobe)=$&edge_strobe rise=1 td=$&after
  meas tran phase1_end when v(phi1e)=$&edge_phase fall=1 td=$&before
  meas tran phase2_end when v(phi2e)=$&edge_phase fall=1 td=$&after
  let decide = strobe_time - 1n
  let start = phase1_end - 2n
  let stop = phase2_end - 2n
  meas tran vint_decide find v(vint) at=$&decide
  meas tran vth_decide find v(vth) at=$&decide
  meas tran cv_start find v(bottom_cv) at=$&start
  meas tran cv_stop find v(bottom_cv) at=$&stop
  meas tran alpha_start find v(bottom_alpha) at=$&start
  meas tran alpha_stop find v(bottom_alpha) at=$&stop
  echo "integrator $&cycle $&vint_decide $&vth_decide $&cv_start $&cv_stop $&alpha_start $&alpha_stop"
  let cycle = cycle + 1
end
.endc
