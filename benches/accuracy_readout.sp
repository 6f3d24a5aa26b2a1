* tokdietherm accuracy, readout deck: Vbe and dVbe of the readout pair, and alpha*Cv at the trim codes
* benches/accuracy.py includes benches/accuracy_front.sp before this file.

* PHASE 1, HELD
* The readout pair and the caps are read in phase 1, where the front end sits whenever the clock is low. Here
* ideal sources hold that phase and the summing nodes, so that the operating points solve the core and the
* front end alone. Every instance after the front end comes after it in the packet deck too, so it draws no
* mismatch before it and leaves the values drawn here unchanged.
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vvgp vgp 0 {vdd/3} $ the integrator's common mode, which its feedback switches hold on vgp and vgn in phase 1
vvgn vgn 0 {vdd/3}
vbs bs_src 0 0
xbbs bs_src 0 0 vdd vdd bs sky130_fd_sc_hd__buf_1
rlota iota 0 250k $ the OTA's 2 uA reference diode, near 0.5 V

* reltol 1e-4, as in the packet deck: at the default 1e-3 an operating point may stop 0.2 mV short on one
* emitter, and ss_cold sample 15 started its packet run at -40 C from a dVbe 0.22 mV off the readout sweep.
* Every point of the temperature sweep fell back from Newton to gmin stepping, so noopiter starts there. With
* iota left open the dynamic gmin stepping failed nearly every time, and the device gmin stepping after it took
* 1,870 iterations for each capacitance run. The load on iota lets the dynamic stepping finish in 760 for all
* but the first, with the emitters unchanged to 1e-10 V. Source stepping is no use here: it left four of eleven
* points of the sweep in the zero-current state. Six points 29 C apart take the sweep to half its cost, and
* benches/accuracy.py fits a cubic to them. On sweeps of 11 points at tt, ss_cold and ff_hot, a cubic fitted to
* every other point came within 13 uV of Vbe and 0.3 uV of dVbe at the points between, where a line between
* points 14.5 C apart missed the curve of Vbe by 25 uV. Two of those eight sweeps held a point whose dVbe was
* itself 30 to 45 uV off its neighbours, which the fit spreads instead of passing on.
.option reltol=1e-4 klu noopiter

.control
set num_threads=1
let high = @vsupply[dc]
let thermal_ln8 = 8.617333e-5*ln(8)
let wake_time = 6u

* READOUT PAIR
* A point whose dVbe is off kT/q ln 8 or whose Vbe is off its trend by 0.1 V has fallen into the zero-current
* state. It is taken again from a wake-up, averaged over its last microsecond.
dc temp -40 105 29
foreach celsius -40 -11 18 47 76 105
  setplot dc1
  let point = ($celsius + 40)/29
  let e1_point = v(iro1)[point]
  let dvbe_point = v(iro1)[point] - v(iro8)[point]
  let ratio = dvbe_point/(thermal_ln8*($celsius + 273.15))
  let trend = e1_point - (0.71 - 1.75e-3*($celsius - 30))
  if ratio < 0.9 or ratio > 1.1 or abs(trend) > 0.1
    option temp=$celsius
    alter @ven[pwl] = [ 0 0 100n 0 101.5n $&high ]
    tran 10n $&wake_time
    let settled = wake_time - 1u
    meas tran e1_woken avg v(iro1) from=$&settled to=$&wake_time
    meas tran e8_woken avg v(iro8) from=$&settled to=$&wake_time
    let dvbe_woken = e1_woken - e8_woken
    echo "readout $celsius $&e1_woken $&dvbe_woken 1"
    alter @ven[pwl] = [ 0 $&high 1 $&high ]
  else
    echo "readout $celsius $&e1_point $&dvbe_point 0"
  end
end
destroy all

* ALPHA*CV AT TRIM CODES 0, 1, 2, 4, 8 AND 16
* In phase 1 the P half's alpha*Cv and the N half's Cv hang on the emitter of QR1, and the N half's alpha*Cv on
* that of QR8, each with the trim units whose bit is 1. Their top plates sit on vgp and vgn, held by vvgp and
* vvgn, so each probe's current is the admittance of its half to each emitter times that emitter's swing. QR8
* is driven 90 degrees after QR1, so that both caps of the N half come out of one run.
option temp=30
alter iprobe1 acmag=1u
alter iprobe8 acmag=1u
alter @iprobe8[acphase]=90
foreach code 0 1 2 4 8 16
  let level0 = high*($code - 2*floor($code/2))
  let level1 = high*(floor($code/2) - 2*floor($code/4))
  let level2 = high*(floor($code/4) - 2*floor($code/8))
  let level3 = high*(floor($code/8) - 2*floor($code/16))
  let level4 = high*floor($code/16)
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  ac lin 1 10k 10k
  let p_re = real(i(vprobep))
  let p_im = imag(i(vprobep))
  let n_re = real(i(vproben))
  let n_im = imag(i(vproben))
  let e1_re = real(v(iro1))
  let e1_im = imag(v(iro1))
  let e8_re = real(v(iro8))
  let e8_im = imag(v(iro8))
  echo "alphacap $code $&p_re $&p_im $&n_re $&n_im $&e1_re $&e1_im $&e8_re $&e8_im"
  destroy all
end

* CV OF BOTH HALVES
* The P half's Cv hangs from vss in every state that an operating point can reach, so both are read from their
* own devices, mismatch included.
let cv_p = @c.xfe.xhalfp.xcv.c1[capacitance]
let cv_n = @c.xfe.xhalfn.xcv.c1[capacitance]
echo "cv $&cv_p $&cv_n"
.endc
