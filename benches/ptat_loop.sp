* tdt_core PTAT loop gain by Tian's method

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vstart vdd vdd_start 0
ven en_source 0 {vdd}
ren en_source en_in 50
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* CORE AND LOOP PROBE
* vprobe and iprobe break the loop between amp_out and pgate.
xcore vdd vdd_start 0 en amp_out pgate kick iro1 iro8 iota tdt_core
vprobe pgate amp_out dc 0 ac 1
iprobe 0 pgate dc 0 ac 0
vkick pgate kick 0

* NEXT STAGES
xqr1 0 0 iro1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8a 0 0 iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8b 0 0 iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8c 0 0 iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8d 0 0 iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8e 0 0 iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8f 0 0 iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8g 0 0 iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8h 0 0 iro8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xnref iota iota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwiro1 iro1 0 50f
cwiro8 iro8 0 50f
cwiota iota 0 50f

* The zero-current state is also a DC solution, so the operating point is steered to the running one.
.nodeset v(pgate)={vdd-1.2} v(amp_out)={vdd-1.2} v(xcore.sense)={vdd}

.control
save v(pgate) v(amp_out) i(vprobe) v(xcore.xamp.tail) v(xcore.vb) v(xcore.ve2) v(vdd)
op
let tail_vsd_mv = (v(vdd) - v(xcore.xamp.tail)) * 1000
let tkelvin = @ren[temp] + 273.15
let op_ptat_ratio = (v(xcore.vb) - v(xcore.ve2)) / (8.617333e-5 * tkelvin * ln(8))

* voltage injection
ac dec 40 100 1g
let tv = -v(amp_out) / v(pgate)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 1g
let ti = i(vprobe) / (1 - i(vprobe))

let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg at=unity_gain_hz
let phase_margin_deg = 180 + phase_at_unity
let dc_gain_db = loop_db[0]
let tail_vsd_mv = op1.tail_vsd_mv
let op_ptat_ratio = op1.op_ptat_ratio
* A loop gain taken around the zero-current solution means nothing, so it is not printed.
if abs(op_ptat_ratio - 1) < 0.1
  print phase_margin_deg unity_gain_hz tail_vsd_mv dc_gain_db op_ptat_ratio
else
  print op_ptat_ratio
end

* loop gain for the datasheet
wrdata ptat_loop_ac.txt loop_db loop_deg
.endc
.end
