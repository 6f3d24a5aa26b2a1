tdt_frontend packet settling: differential charge of both halves in phi2 against alpha*Cv*dVbe and Cv*Vbe

.include ../spice/tdt_integrator.spice

* SUPPLY
vdd vdd 0 {vdd}
vfe vfe 0 {vdd} $ own supply, so the front end's logic current is seen alone

* PIN DRIVERS
vclk clk_src 0 pulse(0 {vdd} 100n 1.5n 1.5n 498.5n 1u)
ven en_src 0 pwl(0 0 100n 0 101.5n {vdd})
vrun run_src 0 pwl(0 0 12.103u 0 12.1045u {vdd})
vrst rst_src 0 pwl(0 0 12.103u 0 12.1045u {vdd} 13.103u {vdd} 13.1045u 0)
* bs per cycle 1 to 7: 0 0 1 1 0 1 0, changed inside the previous phi2 while the select latch is shut
vbs bs_src 0 pwl(0 0 14.58u 0 14.5815u {vdd} 16.58u {vdd} 16.5815u 0 17.58u 0 17.5815u {vdd}
+ 18.58u {vdd} 18.5815u 0)
vlow low_src 0 0
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbrun run_src 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xbrst rst_src 0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_2
xbbs bs_src 0 0 vdd vdd bs sky130_fd_sc_hd__buf_1
* trim code 16
xbt4 en_src 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xbt3 low_src 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xbt2 low_src 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xbt1 low_src 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xbt0 low_src 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

* BIAS CORE
xcore vdd vdd 0 en pgate pgate pgate iro1 iro8 iota tdt_core
cwiro1 iro1 0 15f $ wire estimate
cwiro8 iro8 0 15f $ wire estimate
cwiota iota 0 15f $ wire estimate

* CHANNEL
xfe vfe 0 iro1 iro8 trim0 trim1 trim2 trim3 trim4 bs phi1 phi1b phi2 phi2b vgp vgn tdt_frontend
xint vdd 0 en iota vgp vgn vintp vintn vintp vintn vcm cmfb cmfb phi1e phi1eb phi2e phi2eb rst_int tdt_integrator
xph vdd 0 en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe tdt_phases
cwvintp vintp 0 10f $ wire estimate
cwvintn vintn 0 10f $ wire estimate
cwvcm vcm 0 10f $ wire estimate

* comparator as the integrator's load, its decision unused while bs is forced
xcmp vdd 0 en strobe vintp vintn rst_int bs_unused tdt_comparator
cwbs bs_unused 0 5f $ wire estimate

* CAPACITANCE RULERS
* Copies of one half's cap geometry, each ramped by 1 V, give the capacitances at this corner. Both halves are
* the same subcircuit, so the same values hold for each.
vrulerbase rulerbase 0 pwl(0 0 1u 0 3u 1)
xrulerbase rulerbase 0 sky130_fd_pr__cap_mim_m3_1 w=34.38 l=34.38
vrulertrim rulertrim 0 pwl(0 0 1u 0 3u 1)
xrulertrim1 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim2 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim3 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim4 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim5 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim6 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim7 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim8 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim9 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim10 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim11 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim12 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim13 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim14 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim15 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
xrulertrim16 rulertrim 0 sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75
vrulercv rulercv 0 pwl(0 0 1u 0 3u 1)
xrulercv rulercv 0 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.save v(vdd) v(phi1e) v(phi2e) v(iro1) v(iro8) v(vgp) v(vgn)
+ v(xfe.xhalfp.bottom_alpha) v(xfe.xhalfp.bottom_trim4) v(xfe.xhalfp.bottom_cv)
+ v(xfe.xhalfn.bottom_alpha) v(xfe.xhalfn.bottom_trim4) v(xfe.xhalfn.bottom_cv)
+ i(vrulerbase) i(vrulertrim) i(vrulercv) i(vfe)
* The StrongARM and SR latches are bistable: at the default reltol of 1e-3 a long time step let Newton land in
* the other state, and the comparator's decision came out wrong for inputs up to 180 mV. 1e-4 keeps every decision.
.option reltol=1e-4
.tran 0.5n 19.7u

.control
run
let edge = 0.9*v(vdd)[0]

* capacitances at this corner
meas tran qbase integ i(vrulerbase) from=0.5u to=3.5u
meas tran qtrim integ i(vrulertrim) from=0.5u to=3.5u
meas tran qcv integ i(vrulercv) from=0.5u to=3.5u
let cbase = -qbase
let ctrim = -qtrim
let ccv = -qcv
let calpha = cbase + ctrim

* emitters settled, before the first phase
meas tran e1_dc avg v(iro1) from=12.4u to=12.55u
meas tran e8_dc avg v(iro8) from=12.4u to=12.55u
let dvbe = e1_dc - e8_dc
let alpha_ideal_fc = 2e15*calpha*dvbe
let cv_ideal_fc = 2e15*ccv*e1_dc

* Charge moved through the top plates of the selected caps, from the end of phi1 to the end of phi2. The
* packet is the P half's charge less the N half's, so a perfect pair gives twice one half's ideal charge.
* Both instants are taken 2 ns before phi1e and phi2e cross 90 % falling. At the crossing itself the feedback
* switch's gate is kicking the summing nodes, and the plates follow them through their caps, so a plate read
* there is off by up to 0.3 mV although nothing has settled short.
* packet_error compares the packet with the settled emitters before the first phase. settle_error keeps only
* the bottom-plate swings and compares them with the emitters at the same instants, which leaves out the
* summing nodes (vg_shift_uv, differential) and the bias shift under switching (dvbe_shift_uv).
* common_fc is the sum of both halves' charges, which the common-mode loop takes.
* Cycle 1 follows an idle front end and is left out. Cycles 2, 5 and 7 carry alpha packets, 3, 4 and 6 Cv packets.
let alpha_packet_error = 0
let alpha_packet_fc = 0
let alpha_settle_error = 0
let alpha_common_fc = 0
let vg_shift = 0
foreach k 2 5 7
  unlet cross1 cross2 t1 t2 gp1 gp2 gn1 gn2 ap1 ap2 an1 an2 bp1 bp2 bn1 bn2 u1 u2 w1 w2
  meas tran cross1 when v(phi1e)=$&edge fall=$k
  meas tran cross2 when v(phi2e)=$&edge fall=$k
  let t1 = cross1 - 2e-9
  let t2 = cross2 - 2e-9
  meas tran gp1 find v(vgp) at=$&t1
  meas tran gp2 find v(vgp) at=$&t2
  meas tran gn1 find v(vgn) at=$&t1
  meas tran gn2 find v(vgn) at=$&t2
  meas tran ap1 find v(xfe.xhalfp.bottom_alpha) at=$&t1
  meas tran ap2 find v(xfe.xhalfp.bottom_alpha) at=$&t2
  meas tran an1 find v(xfe.xhalfn.bottom_alpha) at=$&t1
  meas tran an2 find v(xfe.xhalfn.bottom_alpha) at=$&t2
  meas tran bp1 find v(xfe.xhalfp.bottom_trim4) at=$&t1
  meas tran bp2 find v(xfe.xhalfp.bottom_trim4) at=$&t2
  meas tran bn1 find v(xfe.xhalfn.bottom_trim4) at=$&t1
  meas tran bn2 find v(xfe.xhalfn.bottom_trim4) at=$&t2
  meas tran u1 find v(iro1) at=$&t1
  meas tran u2 find v(iro1) at=$&t2
  meas tran w1 find v(iro8) at=$&t1
  meas tran w2 find v(iro8) at=$&t2
  let charge_p = cbase*((gp2 - ap2) - (gp1 - ap1)) + ctrim*((gp2 - bp2) - (gp1 - bp1))
  let charge_n = cbase*((gn2 - an2) - (gn1 - an1)) + ctrim*((gn2 - bn2) - (gn1 - bn1))
  let packet = charge_p - charge_n
  let swing = cbase*((ap1 - ap2) - (an1 - an2)) + ctrim*((bp1 - bp2) - (bn1 - bn2))
  let reference = (u1 + u2) - (w1 + w2)
  let error = packet/(2*calpha*dvbe) - 1
  let settle = swing/(calpha*reference) - 1
  let common = 1e15*(charge_p + charge_n)
  let shift = (gp2 - gp1) - (gn2 - gn1)
  let worse = abs(error) gt abs(alpha_packet_error)
  let alpha_packet_fc = worse*1e15*packet + (1 - worse)*alpha_packet_fc
  let alpha_packet_error = worse*error + (1 - worse)*alpha_packet_error
  let alpha_settle_error = (abs(settle) gt abs(alpha_settle_error))*settle + (abs(settle) le abs(alpha_settle_error))*alpha_settle_error
  let alpha_common_fc = (abs(common) gt abs(alpha_common_fc))*common + (abs(common) le abs(alpha_common_fc))*alpha_common_fc
  let vg_shift = (abs(shift) gt abs(vg_shift))*shift + (abs(shift) le abs(vg_shift))*vg_shift
  let dvbe_shift_uv = 1e6*(reference/2 - dvbe)
end

let cv_packet_error = 0
let cv_packet_fc = 0
let cv_settle_error = 0
let cv_common_fc = 0
foreach k 3 4 6
  unlet cross1 cross2 t1 t2 gp1 gp2 gn1 gn2 cp1 cp2 cn1 cn2 u1 u2
  meas tran cross1 when v(phi1e)=$&edge fall=$k
  meas tran cross2 when v(phi2e)=$&edge fall=$k
  let t1 = cross1 - 2e-9
  let t2 = cross2 - 2e-9
  meas tran gp1 find v(vgp) at=$&t1
  meas tran gp2 find v(vgp) at=$&t2
  meas tran gn1 find v(vgn) at=$&t1
  meas tran gn2 find v(vgn) at=$&t2
  meas tran cp1 find v(xfe.xhalfp.bottom_cv) at=$&t1
  meas tran cp2 find v(xfe.xhalfp.bottom_cv) at=$&t2
  meas tran cn1 find v(xfe.xhalfn.bottom_cv) at=$&t1
  meas tran cn2 find v(xfe.xhalfn.bottom_cv) at=$&t2
  meas tran u1 find v(iro1) at=$&t1
  meas tran u2 find v(iro1) at=$&t2
  let charge_p = ccv*((cp2 - gp2) - (cp1 - gp1))
  let charge_n = ccv*((cn2 - gn2) - (cn1 - gn1))
  let packet = charge_p - charge_n
  let swing = ccv*((cp2 - cp1) - (cn2 - cn1))
  let error = packet/(2*ccv*e1_dc) - 1
  let settle = swing/(ccv*(u1 + u2)) - 1
  let common = 1e15*(charge_p + charge_n)
  let shift = (gp2 - gp1) - (gn2 - gn1)
  let worse = abs(error) gt abs(cv_packet_error)
  let cv_packet_fc = worse*1e15*packet + (1 - worse)*cv_packet_fc
  let cv_packet_error = worse*error + (1 - worse)*cv_packet_error
  let cv_settle_error = (abs(settle) gt abs(cv_settle_error))*settle + (abs(settle) le abs(cv_settle_error))*cv_settle_error
  let cv_common_fc = (abs(common) gt abs(cv_common_fc))*common + (abs(common) le abs(cv_common_fc))*cv_common_fc
  let vg_shift = (abs(shift) gt abs(vg_shift))*shift + (abs(shift) le abs(vg_shift))*vg_shift
end
let vg_shift_uv = 1e6*vg_shift

meas tran ife avg i(vfe) from=13.6u to=19.6u
let frontend_idd_ua = -1e6*ife

echo "alpha_packet_fc = $&alpha_packet_fc"
echo "alpha_ideal_fc = $&alpha_ideal_fc"
echo "alpha_packet_error = $&alpha_packet_error"
echo "alpha_settle_error = $&alpha_settle_error"
echo "alpha_common_fc = $&alpha_common_fc"
echo "cv_packet_fc = $&cv_packet_fc"
echo "cv_ideal_fc = $&cv_ideal_fc"
echo "cv_packet_error = $&cv_packet_error"
echo "cv_settle_error = $&cv_settle_error"
echo "cv_common_fc = $&cv_common_fc"
echo "dvbe_shift_uv = $&dvbe_shift_uv"
echo "vg_shift_uv = $&vg_shift_uv"
echo "frontend_idd_ua = $&frontend_idd_ua"
.endc

.end
