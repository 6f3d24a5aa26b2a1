* tdt_core wake-up from en

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vcore vdd vdd_core 0
vstart vdd vdd_start 0
ven en_source 0 pulse(0 {vdd} 5u 1.5n 1.5n 100u 200u)
ren en_source en_in 50
xbuf en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* CORE
xcore vdd_core vdd_start 0 en pgate pgate kick iro1 iro8 iota tdt_core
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
xnref iota iota 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ the reference diode xref of tdt_ota, which iota feeds
cwiro1 iro1 0 50f
cwiro8 iro8 0 50f
cwiota iota 0 50f

.option method=gear

.control
save v(xcore.vb) v(xcore.ve2) i(vcore) i(vstart) i(vkick) v(en) v(vdd)
tran 2n 40u 0 5n

* final values
let vres = v(xcore.vb) - v(xcore.ve2)
meas tran vres_final avg vres from=30u to=40u
let en_level = v(en) / v(vdd)
meas tran ten when en_level=0.5 rise=1
let error = abs(vres / vres_final - 1)
meas tran tsettle when error=0.01 fall=last

* end of the kick
let ikick = abs(i(vkick))
meas tran ikick_peak max ikick
let tkick = ten
if ikick_peak > 0.1u
  meas tran tkick when ikick=0.1u fall=last
end

* start-up current once settled
meas tran istart_avg avg i(vstart) from=30u to=40u
meas tran ikick_avg avg i(vkick) from=30u to=40u
let icore = i(vcore) + i(vstart)
meas tran icore_avg avg icore from=30u to=40u

* PTAT check against kT/q ln 8 at the run temperature
let tkelvin = @ren[temp] + 273.15
let vptat = 8.617333e-5 * tkelvin * ln(8)

let settle_us = (tsettle - ten) * 1e6
let startup_ua = (abs(istart_avg) + abs(ikick_avg)) * 1e6
let ptat_ratio = vres_final / vptat
let idd_core_ua = icore_avg * 1e6
print settle_us startup_ua ptat_ratio idd_core_ua
let kick_us = (tkick - ten) * 1e6
print kick_us

* waveform for the datasheet
let icore_ua = icore * 1e6
wrdata wakeup.txt vres icore_ua en_level
.endc
.end
