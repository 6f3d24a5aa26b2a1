* tokdietherm accuracy: readout pair, trim capacitances and packets of one mismatch sample

* SUPPLY
vsupply vdd 0 {vdd}

* PIN DRIVERS
* The clock is low at the operating points, so the front end sits in phase 1. In the packet runs vclkfix holds
* it high until 20 ns: that fall loads run into tdt_phases, and cycle k integrates in the phase 2 that starts
* at k - 0.73 us. rst_int covers the phase 1 before cycle 1, as in the reset cycle of a conversion.
vclk clk_src clk_base pulse(0 {vdd} 270n 1.5n 1.5n 498.5n 1u)
vclkfix clk_base 0 pwl(0 0 1 0)
ven en_src 0 pwl(0 {vdd} 1 {vdd})
vrun run_src 0 {vdd}
vrst rst_src 0 pwl(0 {vdd} 280n {vdd} 281.5n 0)
vbs bs_src 0 pwl(0 0 1 0)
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
xbbs bs_src 0 0 vdd vdd bs sky130_fd_sc_hd__buf_1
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

* CHANNEL
xfe vdd 0 iro1 iro8 trim0 trim1 trim2 trim3 trim4 bs phi1 phi1b phi2 phi2b vg_fe tdt_frontend
xint vdd 0 en iota vg vint vint vcm vth phi1e phi1eb phi2e phi2eb rst_int tdt_integrator
xph vdd 0 en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe tdt_phases
cwvg vg 0 10f $ wire estimate

* comparator as the integrator's load, its decision unused while bs is forced
xcmp vdd 0 en strobe vint vth rst_int bs_unused tdt_comparator
cwbs bs_unused 0 5f $ wire estimate

* PROBES
* vprobe carries the packets of the front end's top plates into the summing node, and is the ammeter of the
* capacitance runs. iprobe drives the emitter of QR1, which holds the alpha*Cv bottom plate in phase 1. Both
* are zero at DC and in the transients.
vprobe vg_fe vg 0
iprobe 0 iro1 0 ac 0

* The start-up holds no DC state, so the operating points are steered into the running core. Where one still
* lands in the zero-current state, the control section takes that point from a wake-up from en instead.
.nodeset v(pgate)={vdd-0.75} v(iro1)=0.7 v(iro8)=0.65

* The StrongARM and SR latches are bistable: at the default reltol of 1e-3 a long time step let Newton land in
* the other state, and the comparator's decision came out wrong for inputs up to 180 mV. 1e-4 keeps every
* decision. KLU takes a tenth off the transients.
.option reltol=1e-4 klu

.control
set num_threads=1
let high = @vsupply[dc]
let thermal_ln8 = 8.617333e-5*ln(8)
let wake_time = 6u

* READOUT PAIR
* A point whose dVbe is off kT/q ln 8 or whose Vbe is off its trend by 0.1 V has fallen into the zero-current
* state. It is taken again from a wake-up, averaged over its last microsecond, with the clock stopped.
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
    alter vrun dc = 0
    alter @vclk[pulse] = [ 0 $&high 1 1.5n 1.5n 498.5n 1u ]
    alter @ven[pwl] = [ 0 0 100n 0 101.5n $&high ]
    tran 10n $&wake_time
    let settled = wake_time - 1u
    meas tran e1_woken avg v(iro1) from=$&settled to=$&wake_time
    meas tran e8_woken avg v(iro8) from=$&settled to=$&wake_time
    let dvbe_woken = e1_woken - e8_woken
    echo "readout $celsius $&e1_woken $&dvbe_woken 1"
    alter vrun dc = $&high
    alter @vclk[pulse] = [ 0 $&high 270n 1.5n 1.5n 498.5n 1u ]
    alter @ven[pwl] = [ 0 $&high 1 $&high ]
  else
    echo "readout $celsius $&e1_point $&dvbe_point 0"
  end
end
destroy all

* ALPHA*CV AT TRIM CODES 0, 1, 2, 4, 8 AND 16
* The front end idles in phase 1, where alpha*Cv and the trim units whose bit is 1 hang on the emitter of QR1.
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
alter iprobe acmag=0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = $&high

* CV
* Cv and the wire on vg both hang from vss in every state that an operating point can reach, so Cv is read
* from its own device, mismatch included.
let cv = @c.xfe.xcv.c1[capacitance]
echo "cv $&cv"

* PACKETS AT TRIM CODE 16
* bs selects alpha*Cv, Cv and alpha*Cv in cycles 1 to 3, changed inside the phase 2 before while the select
* latch is shut. A closed loop would choose the same kinds at -40 and 30 C, but at a 2 ns step the StrongARM
* once kept bs high with vint 114 mV below vth (ff_hot, 105 C), which a 0.5 ns step did not. Cycle 1 follows
* the reset cycle and is left out. Cycle k integrates after the clock rises at k - 0.73 us. Its bottom plates
* are read 2 ns before phi1e crosses 90 % falling at the end of the phase 1 before, and 2 ns before phi2e
* does at the end of its phase 2. At the crossing itself the opening feedback switch kicks vg, and the plates
* follow it through their caps. The instants are found after the clock edges, so an operating point that
* lands in phase 2 adds no edge to the count. A run whose operating point has the core off is taken again
* after a wake-up from en, with every edge later by the wake-up time.
save v(phi1e) v(phi2e) v(iro1) v(iro8) v(xfe.sel) v(xfe.bottom_alpha) v(xfe.bottom_cv)
let edge = 0.9*high
set cycles = 3
foreach celsius -40 30 105
  option temp=$celsius
  setplot const
  let wake = 0
  repeat 2
    setplot const
    let clock_fall = wake + 20n
    let clock_fall_end = clock_fall + 1.5n
    let clock_rise = wake + 270n
    let reset_fall = wake + 280n
    let reset_fall_end = reset_fall + 1.5n
    let stop_time = wake + ($cycles - 0.13)*1u
    let probe = wake + 10n
    let select_cv = wake + 0.6u
    let select_cv_end = select_cv + 1.5n
    let select_alpha = wake + 1.6u
    let select_alpha_end = select_alpha + 1.5n
    alter @vbs[pwl] = [ 0 0 $&select_cv 0 $&select_cv_end $&high $&select_alpha $&high $&select_alpha_end 0 ]
    alter @vclkfix[pwl] = [ 0 $&high $&clock_fall $&high $&clock_fall_end 0 ]
    alter @vclk[pulse] = [ 0 $&high $&clock_rise 1.5n 1.5n 498.5n 1u ]
    alter @vrst[pwl] = [ 0 $&high $&reset_fall $&high $&reset_fall_end 0 ]
    tran 2n $&stop_time
    meas tran e1_start find v(iro1) at=$&probe
    meas tran e8_start find v(iro8) at=$&probe
    let ratio = (e1_start - e8_start)/(thermal_ln8*($celsius + 273.15))
    let trend = e1_start - (0.71 - 1.75e-3*($celsius - 30))
    if ratio > 0.9 and ratio < 1.1 and abs(trend) < 0.1
      break
    end
    setplot const
    let wake = wake_time
    alter @ven[pwl] = [ 0 0 100n 0 101.5n $&high ]
  end
  alter @ven[pwl] = [ 0 $&high 1 $&high ]
  echo "transient $celsius $&e1_start $&e8_start $&wake"
  let cycle = 1
  while cycle <= $cycles
    let rise = wake + (cycle - 0.73)*1u
    let before = rise - 0.2u
    let after = rise + 0.2u
    meas tran phase1_end when v(phi1e)=$&edge fall=1 td=$&before
    meas tran phase2_end when v(phi2e)=$&edge fall=1 td=$&after
    let start = phase1_end - 2n
    let stop = phase2_end - 2n
    meas tran alpha_start find v(xfe.bottom_alpha) at=$&start
    meas tran alpha_stop find v(xfe.bottom_alpha) at=$&stop
    meas tran cv_start find v(xfe.bottom_cv) at=$&start
    meas tran cv_stop find v(xfe.bottom_cv) at=$&stop
    let middle = stop - 1e-7
    meas tran select find v(xfe.sel) at=$&middle
    echo "packet $celsius $&cycle $&select $&alpha_start $&alpha_stop $&cv_start $&cv_stop"
    let cycle = cycle + 1
  end
  destroy all
end

.endc
