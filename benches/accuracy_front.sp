* tokdietherm accuracy: supply, pin drivers, bias core and front end of one mismatch sample
* Both accuracy decks include this file first. A sample's mismatch is drawn instance by instance in the order
* of the netlist, so the devices here draw the same values in both decks, and the packet deck's core starts
* from the state that the readout deck swept (benches/accuracy.py checks it at every packet temperature).

* SUPPLY
vsupply vdd 0 {vdd}

* PIN DRIVERS
* The clock is low at the operating points, so the front end sits in phase 1. In the packet runs vclkfix holds
* it high until 20 ns: that fall loads run into tdt_phases, and cycle k integrates in the phase 2 that starts
* at k - 0.73 us. rst_int covers the phase 1 before cycle 1, as in the reset cycle of a conversion. bs is
* driven by each deck after this file: a pin driver in the readout deck, the comparator in the packet deck.
vclk clk_src clk_base pulse(0 {vdd} 270n 1.5n 1.5n 498.5n 1u)
vclkfix clk_base 0 pwl(0 0 1 0)
ven en_src 0 pwl(0 {vdd} 1 {vdd})
vrun run_src 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 280n {vdd} 281.5n 0)
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 {vdd}
rclk clk_src clk_in 50
xbclk clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
xbrun run_src 0 0 vdd vdd run sky130_fd_sc_hd__buf_1
xbrst rst_src 0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_1
xbt0 trim0_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xbt1 trim1_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt2 trim2_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt3 trim3_src 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt4 trim4_src 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1

* BIAS CORE
xcore vdd vdd 0 en pgate pgate pgate iro1 iro8 iota tdt_core
cwiro1 iro1 0 15f $ wire estimate
cwiro8 iro8 0 15f $ wire estimate
cwiota iota 0 15f $ wire estimate

* FRONT END
xfe vdd 0 iro1 iro8 trim0 trim1 trim2 trim3 trim4 bs phi1 phi1b phi2 phi2b vgp_fe vgn_fe tdt_frontend

* PROBES
* vprobep and vproben carry each half's packets into its summing node, and are the ammeters of the capacitance
* runs. iprobe1 and iprobe8 drive the emitters of QR1 and QR8, which hold the P half's alpha*Cv, the N half's
* Cv and the N half's alpha*Cv in phase 1. All are zero at DC and in the transients.
vprobep vgp_fe vgp 0
vproben vgn_fe vgn 0
iprobe1 0 iro1 0 ac 0
iprobe8 0 iro8 0 ac 0

* The start-up holds no DC state, so the operating points are steered into the running core. Where one still
* lands in the zero-current state, the deck takes that point from a wake-up from en instead.
.nodeset v(pgate)={vdd-0.75} v(iro1)=0.7 v(iro8)=0.65
