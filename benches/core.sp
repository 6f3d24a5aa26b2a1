* tdt_core PTAT value after wake-up into the readout pair

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
ven en_source 0 pulse(0 {vdd} 1u 1.5n 1.5n 100u 200u)
ren en_source en_in 50
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* CORE, joined as in tdt_analog
xcore vdd vdd 0 en pgate pgate pgate iro1 iro8 iota tdt_core

* NEXT STAGES
vr1 iro1 e1 0
vr8 iro8 e8 0
xqr1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8a 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8b 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8c 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8d 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8e 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8f 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8g 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqr8h 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xnref iota iota 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ the OTA's reference diode
cwiro1 iro1 0 50f
cwiro8 iro8 0 50f
cwiota iota 0 50f

.option method=gear

.control
save v(xcore.vb) v(xcore.ve2) i(vr1) i(vr8)
tran 5n 14u 0 10n
meas tran vres avg v(xcore.vb) from=12u to=14u
meas tran vemit avg v(xcore.ve2) from=12u to=14u
meas tran ir1 avg i(vr1) from=12u to=14u
meas tran ir8 avg i(vr8) from=12u to=14u
let tkelvin = @ren[temp] + 273.15
let ptat_ratio = (vres - vemit) / (8.617333e-5 * tkelvin * ln(8))
let readout_ua = ir1 * 1e6
let readout_ratio = ir8 / ir1
print ptat_ratio readout_ua readout_ratio
.endc
.end
