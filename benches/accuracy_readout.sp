* tokdietherm accuracy, readout deck: Vbe and dVbe of the readout pair, and alpha*Cv at the trim codes
* benches/accuracy.py includes benches/accuracy_front.sp before this file.

* PHASE 1, HELD
* The readout pair and the caps are read in phase 1, where the front end sits whenever the clock is low. Here
* ideal sources hold that phase and the summing node, so that the operating points solve the core and the
* front end alone. The integrator, the phase generator and the comparator come after the front end in the
* packet deck, so they draw no mismatch before it and leave the values drawn here unchanged.
vphi1 phi1 0 {vdd}
vphi1b phi1b 0 0
vphi2 phi2 0 0
vphi2b phi2b 0 {vdd}
vvg vg 0 {vdd/3} $ the integrator's common mode, which its feedback switch holds on vg in phase 1

* reltol 1e-4, as in the packet deck: at the default 1e-3 an operating point may stop 0.2 mV short on one
* emitter, and ss_cold sample 15 started its packet run at -40 C from a dVbe 0.22 mV off the readout sweep.
* Every point of the temperature sweep fell back from Newton to gmin stepping, so noopiter starts there. At tt
* the sweep took 103 s on the whole channel, 66 s on this circuit, 38 s with noopiter, and the whole deck 26 s
* with noopiter, reltol 1e-4 and KLU.
.option reltol=1e-4 klu noopiter

.control
set num_threads=1
let high = @vsupply[dc]
let thermal_ln8 = 8.617333e-5*ln(8)
let wake_time = 6u

* READOUT PAIR
* A point whose dVbe is off kT/q ln 8 or whose Vbe is off its trend by 0.1 V has fallen into the zero-current
* state. It is taken again from a wake-up, averaged over its last microsecond.
dc temp -40 105 5
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105
  setplot dc1
  let point = ($celsius + 40)/5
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
* alpha*Cv and the trim units whose bit is 1 hang on the emitter of QR1 in phase 1. Their top plates sit on
* vg, held by vvg, so the AC current through vprobe is their admittance times the emitter's swing.
option temp=30
alter iprobe acmag=1u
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
  let current_re = real(i(vprobe))
  let current_im = imag(i(vprobe))
  let emitter_re = real(v(iro1))
  let emitter_im = imag(v(iro1))
  echo "alphacap $code $&current_re $&current_im $&emitter_re $&emitter_im"
  destroy all
end

* CV
* Cv hangs from vss in every state that an operating point can reach, so it is read from its own device,
* mismatch included.
let cv = @c.xfe.xcv.c1[capacitance]
echo "cv $&cv"
.endc
