tokdietherm supply sensitivity: core, front end, integrator and comparator in their own loop, at 1.62 V and 1.98 V

* The comparator selects the packets as in a conversion, so vintp - vintn stays near zero at every temperature
* and supply. The density is taken from the sizes of the two kinds of differential step, which resolves far finer
* than a count of decisions over the same few cycles.

.include ../spice/tdt_integrator.spice

.param vsupply=1.8

* RUN LENGTH
* rst_int is released 2.2 us after en, once the core has woken, and the figure takes 14 steps from the second
* integrating cycle on. Fewer steps scatter the figure by more than a few hundredths of a degree, because each step
* depends a little on the state and on the packet before it (doc/notes/supply_bench_length.md).
.param trun=0.2u
.param trst=2.2u
.param tstop=17u

* SUPPLY
* Everything here follows vsupply, which the control section steps by alterparam.
vdda vdda 0 {vsupply}

* PIN DRIVERS
vclk clk_src 0 pulse(0 {vsupply} 0 1n 1n 499n 1u)
ven en_src 0 {vsupply}
vrun run_src 0 pwl(0 0 {trun} 0 {trun+1n} {vsupply})
vrst rst_src 0 pwl(0 {vsupply} {trst} {vsupply} {trst+1n} 0)
vlow low_src 0 0
rclk clk_src clk_in 50
xbclk clk_in 0 0 vdda vdda clk sky130_fd_sc_hd__buf_4
xben en_src 0 0 vdda vdda en sky130_fd_sc_hd__buf_2
xbrun run_src 0 0 vdda vdda run sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdda vdda rst_int sky130_fd_sc_hd__buf_2
xbt4 en_src 0 0 vdda vdda trim4 sky130_fd_sc_hd__buf_1
xbt3 low_src 0 0 vdda vdda trim3 sky130_fd_sc_hd__buf_1
xbt2 low_src 0 0 vdda vdda trim2 sky130_fd_sc_hd__buf_1
xbt1 low_src 0 0 vdda vdda trim1 sky130_fd_sc_hd__buf_1
xbt0 low_src 0 0 vdda vdda trim0 sky130_fd_sc_hd__buf_1

* CHANNEL
xcore vdda vdda 0 en pgate pgate pgate iro1_core iro8 iota tdt_core
viro1 iro1_core iro1 0 $ ammeter for the readout current
xfe vdda 0 iro1 iro8 trim0 trim1 trim2 trim3 trim4 bs phi1 phi1b phi2 phi2b vgp vgn tdt_frontend
xint vdda 0 en iota vgp vgn vintp vintn vintp vintn vcm cmfb cmfb phi1e phi1eb phi2e phi2eb rst_int tdt_integrator
xph vdda 0 en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe tdt_phases

* COMPARATOR, CLOSING THE LOOP
xcmp vdda 0 en strobe vintp vintn rst_int bs tdt_comparator
cwbs bs 0 5f $ wire estimate

.save v(phi2) v(rst_int) v(vintp) v(vintn) i(viro1)
* The StrongARM and SR latches are bistable: at the default reltol of 1e-3 a long time step let Newton land in
* the other state, and the comparator's decision came out wrong for inputs up to 180 mV. 1e-4 keeps every decision.
.option reltol=1e-4
.tran 2n {tstop}

.control
set wr_singlescale
set wr_vecnames
set wr_precision = 9
alterparam vsupply = 1.62
reset
run
wrdata supply_low.txt v(phi2) v(rst_int) v(vintp) v(vintn) i(viro1)
alterparam vsupply = 1.98
reset
run
wrdata supply_high.txt v(phi2) v(rst_int) v(vintp) v(vintn) i(viro1)
.endc

.end
