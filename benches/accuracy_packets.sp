* tokdietherm accuracy, packet deck: the packets of the whole channel at trim code 16
* benches/accuracy.py includes benches/accuracy_front.sp before this file.

* CHANNEL
xint vdd 0 en iota vg vint vint vcm vth phi1e phi1eb phi2e phi2eb rst_int tdt_integrator
xph vdd 0 en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe tdt_phases
cwvg vg 0 10f $ wire estimate

* comparator as the integrator's load, its decision unused while bs is forced
xcmp vdd 0 en strobe vint vth rst_int bs_unused tdt_comparator
cwbs bs_unused 0 5f $ wire estimate

* The StrongARM and SR latches are bistable: at the default reltol of 1e-3 a long time step let Newton land in
* the other state, and the comparator's decision came out wrong for inputs up to 180 mV. 1e-4 keeps every
* decision. KLU takes a tenth off the transients. The operating point of the whole channel needs gmin stepping
* at every temperature, so noopiter starts there instead of first trying Newton alone.
.option reltol=1e-4 klu noopiter

.control
set num_threads=1
let high = @vsupply[dc]
let thermal_ln8 = 8.617333e-5*ln(8)
let wake_time = 6u

* PACKETS AT TRIM CODE 16, AT -40 AND 105 C
* The model interpolates alpha linearly between the two ends. With a third run at 30 C, alpha at 30 C lay 7e-5
* (tt) below that line, about 0.01 C of reading, and the run cost a third of the deck's time.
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
foreach celsius -40 105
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
