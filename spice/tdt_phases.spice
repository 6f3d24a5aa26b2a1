.subckt tdt_phases vdd vss en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe

* CLOCK GATE AND RUN SYNC
xclkgate clk en vss vss vdd vdd clk_b sky130_fd_sc_hd__nand2_1 $ clock stops toggling while en is low
xclkinv clk_b vss vss vdd vdd clk_i sky130_fd_sc_hd__inv_1
xrunsync clk_i run en vss vss vdd vdd run_sync sky130_fd_sc_hd__dfrtn_1 $ run taken on the falling edge, cleared by en
xruninv run_sync vss vss vdd vdd run_sync_b sky130_fd_sc_hd__inv_1

* PHASE 1 (CLK LOW, AND ALL THE TIME WHILE IDLE)
* While en is high and run is low, phi1 and phi1e stay closed: the readout caps stay charged to the emitter and
* vcm, and the OTA sits in unity feedback, so the first packet after run starts from a settled front end.
xclkrun clk_i run_sync vss vss vdd vdd clk_run sky130_fd_sc_hd__and2_1 $ the clock reaches phase 1 only while running
xenb en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1 $ all phases open while powered down
xset1 clk_run hold2 en_b vss vss vdd vdd early1 sky130_fd_sc_hd__nor3_1
xearly1inv early1 vss vss vdd vdd early1_b sky130_fd_sc_hd__inv_1

* phi1 opens after phi1e
xrlate1 early1 ramp_late1 vss sky130_fd_pr__res_high_po w=0.35 l=16.5 $ 17k with 0.2p, about 2.4 ns at tt
xclate1 ramp_late1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2p
xilate1 ramp_late1 vss vss vdd vdd late1_b sky130_fd_sc_hd__inv_1
xphase1 early1_b late1_b vss vss vdd vdd phase1 sky130_fd_sc_hd__nand2_1

* PHASE 2 (CLK HIGH, HELD PAST THE CLOCK FALL THROUGH THE DECISION)
xset2 clk_b hold1 run_sync_b vss vss vdd vdd early2 sky130_fd_sc_hd__nor3_1

* The strobe fires while phi2e still holds Cint in feedback, and phi2e stays closed for over 30 ns after it: the
* OTA takes back the kickback of both strobe edges before the integrator is opened.
xiarm early2 vss vss vdd vdd arm_drive sky130_fd_sc_hd__inv_1 $ armed by the clock fall
xrarm arm_drive ramp_arm vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 20k with about 0.2p, strobe 3 ns after the clock falls at tt
xcarm vss ramp_arm vss vss sky130_fd_pr__nfet_01v8 w=4 l=6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate of 24 um2 as the ramp cap
xiarm2 ramp_arm vss vss vdd vdd arm_b sky130_fd_sc_hd__inv_1
xiarm3 arm_b vss vss vdd vdd strobe_arm sky130_fd_sc_hd__inv_1

* strobe width
xrstop strobe_arm ramp_stop vss sky130_fd_pr__res_high_po w=0.35 l=55 $ 55k with about 0.2p, 5 ns at tt, the StrongARM decides in 1 ns
xcstop vss ramp_stop vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gate of 25 um2 as the ramp cap
xistop ramp_stop vss vss vdd vdd stop_b sky130_fd_sc_hd__inv_1
xstrobe strobe_arm stop_b vss vss vdd vdd strobe_b sky130_fd_sc_hd__nand2_1
xstop stop_b vss vss vdd vdd stop sky130_fd_sc_hd__inv_1

* phi2e holds on after the strobe falls
* The ramp rises into an nfet gate, whose capacitance stays in depletion longer where the threshold is high. This
* offsets the slower resistor and gates at ss_cold, so the hold spreads far less over the corners than with a MIM load.
xrlate2 stop ramp_late2 vss sky130_fd_pr__res_high_po w=0.35 l=330 $ 330k with about 0.34p, 43 ns at tt and 32 ns at ss, low res, -40 C
xclate2 vss ramp_late2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gate of 40 um2 as the ramp cap
xilate2 ramp_late2 vss vss vdd vdd late2 sky130_fd_sc_hd__inv_1
xphase2e early2 late2 vss vss vdd vdd phase2e_b sky130_fd_sc_hd__nor2_1

* phi2 opens after phi2e, taken from the pin
xrlate2p phi2e ramp_late2p vss sky130_fd_pr__res_high_po w=0.35 l=16.5 $ 17k with 0.2p, about 2.4 ns at tt
xclate2p ramp_late2p vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2p
xilate2p ramp_late2p vss vss vdd vdd late2p_b sky130_fd_sc_hd__inv_1
xphase2 phase2e_b late2p_b vss vss vdd vdd phase2 sky130_fd_sc_hd__nand2_1

* NON-OVERLAP FEEDBACK
* Both gaps are taken from the driven phase pins, so a heavier switch load lengthens the gap instead of eating it.
xrhold1 phi1 ramp_hold1 vss sky130_fd_pr__res_high_po w=0.35 l=59.5 $ 60k with 0.2p, gap of 5 ns or more at ff_hot
xchold1 ramp_hold1 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xihold1 ramp_hold1 vss vss vdd vdd hold1_b sky130_fd_sc_hd__inv_1
xhold1 hold1_b vss vss vdd vdd hold1 sky130_fd_sc_hd__inv_1

xrhold2 phi2 ramp_hold2 vss sky130_fd_pr__res_high_po w=0.35 l=59.5 $ 60k with 0.2p
xchold2 ramp_hold2 vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xihold2 ramp_hold2 vss vss vdd vdd hold2_b sky130_fd_sc_hd__inv_1
xhold2 hold2_b vss vss vdd vdd hold2 sky130_fd_sc_hd__inv_1

* OUTPUT DRIVERS
xdphi1 phase1 vss vss vdd vdd phi1 sky130_fd_sc_hd__buf_4 $ a few hundred fF of switch gates
xdphi1b phase1 vss vss vdd vdd phi1b sky130_fd_sc_hd__inv_4
xdphi1e early1 vss vss vdd vdd phi1e sky130_fd_sc_hd__buf_4
xdphi1eb early1 vss vss vdd vdd phi1eb sky130_fd_sc_hd__inv_4
xdphi2 phase2 vss vss vdd vdd phi2 sky130_fd_sc_hd__buf_4
xdphi2b phase2 vss vss vdd vdd phi2b sky130_fd_sc_hd__inv_4
xdphi2e phase2e_b vss vss vdd vdd phi2e sky130_fd_sc_hd__inv_4
xdphi2eb phase2e_b vss vss vdd vdd phi2eb sky130_fd_sc_hd__buf_4
xdstrobe strobe_b vss vss vdd vdd strobe sky130_fd_sc_hd__inv_2 $ StrongARM clock input, about 50 fF

* WIRE ESTIMATES
cwramp1 ramp_late1 vss 2f $ wire estimate
cwramp2 ramp_arm vss 2f $ wire estimate
cwramp3 ramp_stop vss 2f $ wire estimate
cwramp4 ramp_late2 vss 2f $ wire estimate
cwramp5 ramp_hold1 vss 2f $ wire estimate
cwramp6 ramp_hold2 vss 2f $ wire estimate
cwramp7 ramp_late2p vss 2f $ wire estimate
cwphi1 phi1 vss 20f $ wire estimate
cwphi1b phi1b vss 20f $ wire estimate
cwphi1e phi1e vss 20f $ wire estimate
cwphi1eb phi1eb vss 20f $ wire estimate
cwphi2 phi2 vss 20f $ wire estimate
cwphi2b phi2b vss 20f $ wire estimate
cwphi2e phi2e vss 20f $ wire estimate
cwphi2eb phi2eb vss 20f $ wire estimate
cwstrobe strobe vss 10f $ wire estimate

.ends tdt_phases
