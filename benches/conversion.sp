tokdietherm conversion: wake-up, then a 128-decision conversion of the whole channel

.include ../spice/tdt_integrator.spice
.include ../spice/tdt_analog.spice

.param tclk=1u
.param ten=2u
.param tstart=20.3u
.param tstop=158u

* SUPPLIES
* The macro has its own source so that idd counts the analog blocks alone.
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* PIN DRIVERS
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
ven en_src 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
vrst rst_src 0 pwl(0 0 0.5u 0 {0.5u+1n} {vdd})
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart+1n} {vdd} {tstart+50n} {vdd} {tstart+51n} 0)
vtrimh trimh_src 0 {vdd}
vtriml triml_src 0 0
rclk clk_src clk_in 50
ren en_src en_in 50
rrst rst_src rst_in 50
rstart start_src start_in 50
xbclk clk_in 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
xben en_in 0 0 vddb vddb en sky130_fd_sc_hd__buf_2
xbrst rst_in 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_2
xbstart start_in 0 0 vddb vddb start sky130_fd_sc_hd__buf_2

* trim[4:0] = 16
xbt4 trimh_src 0 0 vddb vddb trim4 sky130_fd_sc_hd__buf_1
xbt3 triml_src 0 0 vddb vddb trim3 sky130_fd_sc_hd__buf_1
xbt2 triml_src 0 0 vddb vddb trim2 sky130_fd_sc_hd__buf_1
xbt1 triml_src 0 0 vddb vddb trim1 sky130_fd_sc_hd__buf_1
xbt0 triml_src 0 0 vddb vddb trim0 sky130_fd_sc_hd__buf_1

* CONTROL LOGIC
* 129 cycles: the reset cycle and 128 decisions.
aadc [clk rst_n en start bs_in] [dclk drst_n den dstart dbs] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2}
actl [dclk drst_n den dstart dbs] [drun drst_int dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/tdt_ctrl_129.vvp"]
adac [drun drst_int dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 ddone] [run_l rst_int_l c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xbrun run_l 0 0 vddb vddb run sky130_fd_sc_hd__buf_2
xbrsti rst_int_l 0 0 vddb vddb rst_int sky130_fd_sc_hd__buf_2

* bs lands on a flop input of the logic
xbbs bs 0 0 vddb vddb bs_in sky130_fd_sc_hd__buf_1

* MACRO
xa vdda 0 en clk run rst_int trim0 trim1 trim2 trim3 trim4 bs tdt_analog

.save v(run) v(done) v(xa.phi1) v(xa.phi2) v(xa.xfe.sel) v(xa.iro1) v(xa.iro8)
+ v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdda)
+ v(xa.vintp) v(xa.vintn) v(xa.strobe) v(bs) v(rst_int)

* The StrongARM, the SR latch and the select latch are bistable. With trapezoidal integration a long time step
* leaves their stiff nodes undamped, and Newton landed in the other state: wrong decisions at ff_hot after 1 ns
* steps inside the strobe, and the closed select latch flipping in the quiet end of phase 2 at tt after steps of
* 6.7 ns. Gear integration damps those nodes at any step and keeps every decision and every select at reltol
* 1e-4 (doc/notes/strobe_latch_flip.md, doc/notes/select_latch_gear.md).
* With the logic's XSPICE models in the circuit, ngspice truncates at its xtrtol of 1 instead of trtol 7, which
* doubles the steps at every edge; set back to 7 below, the deck truncates as the supply bench does. The quiet
* parts of a cycle take steps of up to 10 ns instead of 2 ns, and KLU solves the matrix. On a 40 us stretch at
* tt the three changes took the run from 37,553 to 13,185 time points with the same 19 decisions, and moved
* the mean emitter voltages by 8 uV (doc/notes/ci_time_limit.md).
.option reltol=1e-4 klu method=gear
.tran 2n {tstop} 0 10n

.control
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
set wr_precision = 9
wrdata conversion.txt v(run) v(done) v(xa.phi1) v(xa.phi2) v(xa.xfe.sel) v(xa.iro1) v(xa.iro8) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vdda) v(xa.vintp) v(xa.vintn) v(xa.strobe) v(bs) v(rst_int)
.endc

.end
