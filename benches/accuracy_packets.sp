* tokdietherm accuracy, packet deck: the packets of the whole channel at trim code 16, and the integrator's steps
* benches/accuracy.py includes benches/accuracy_front.sp before this file.

* CHANNEL
xint vdd 0 en iota vgp vgn vintp vintn vintp vintn vcm cmfb cmfb phi1e phi1eb phi2e phi2eb rst_int tdt_integrator
xph vdd 0 en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe tdt_phases
cwvgp vgp 0 10f $ wire estimate
cwvgn vgn 0 10f $ wire estimate

* The comparator closes the loop, as in a conversion. Each packet then follows the decision that chooses it in
* a conversion, and so does the comparator's kick on vintp and vintn, which differs with the decision.
xcmp vdd 0 en strobe vintp vintn rst_int bs tdt_comparator
cwbs bs 0 5f $ wire estimate

* The StrongARM and SR latches are bistable: at the default reltol of 1e-3 a long time step let Newton land in
* the other state, and the comparator's decision came out wrong for inputs up to 180 mV. 1e-4 keeps every
* decision. KLU takes a tenth off the transients.
* trtol 2 keeps the latches too. At trtol 4 the select latch of ff_hot sample 1 flipped in the quiet end of a
* phase 2 at -40 C, 35 ns after the strobe and with bs steady, and the front end took both packets at once.
* Over four runs 0.03 C apart at each end (tt), the residue kept a standard deviation of 1.6 to 1.9 uV and the
* reset level 2.5 to 4.7 uV at trtol 2, 3 and 4, and at -40 C it spread by 13 uV at trtol 5. Steps of up to
* 10 ns in the quiet parts of a cycle cost little, and 20 ns saved nothing.
* The operating point of the whole channel needs gmin stepping at every temperature, so noopiter starts there.
* Source stepping (gminsteps=0) reached the same state with 60 % of the iterations in five runs, but at ss_cold
* sample 4 and -40 C it failed and left ngspice in its transient operating point for over ten minutes.
.option reltol=1e-4 trtol=2 klu noopiter

.control
set num_threads=1
let high = @vsupply[dc]
let thermal_ln8 = 8.617333e-5*ln(8)
let wake_time = 6u

* CINT OF BOTH SIDES
let cint_p = @c.xint.xcintp.c1[capacitance]
let cint_n = @c.xint.xcintn.c1[capacitance]
echo "cint $&cint_p $&cint_n"

* PACKETS AT TRIM CODE 16, AT -40 AND 105 C
* The model interpolates alpha and the integrator's figures linearly between the two ends.
* rst_int holds bs at 0 through the reset cycle, so cycle 1 takes alpha*Cv and gives the reset level. From there
* the loop chooses. The steps of cycles 2 on solve the integrator's gain, the part of the previous packet that
* each step carries and its residue, which needs one kind taken twice in a row, and at least one step more
* checks them. At 105 C alpha*Cv*dVbe exceeds Cv*Vbe, so the loop takes Cv twice in a row by cycle 5 whichever
* way cycle 2 decides (alpha, Cv, Cv, alpha, Cv at tt), and five cycles do. At -40 C it is about half of Cv*Vbe
* (density 0.34), so the loop alternates until cycle 6 takes alpha twice (alpha, Cv, alpha, Cv, alpha, alpha at
* tt) unless the comparator's offset turns cycle 3's narrow decision, and it runs six.
* Cycle k integrates after the clock rises at k - 0.73 us. Its bottom plates are read 2 ns before phi1e crosses
* 90 % falling at the end of the phase 1 before, and 2 ns before phi2e does at the end of its phase 2. At the
* crossing itself the opening feedback switches kick the summing nodes, and the plates follow them through
* their caps. vintp - vintn is read 1 ns before the strobe crosses 10 % rising, the instant of the decision,
* and bs 5 ns before phi2e opens. A bs that turned later would show as the next cycle's select. The instants
* are found after the clock edges, so an operating point that lands in phase 2 adds no edge to the count.
* Each run stops 15 ns in to read the core. Where its operating point has the core off, the run is taken
* again after a wake-up from en, with every edge later by the wake-up time, and only then does the run go on.
* Run to its end first, ff_hot sample 1 at 105 C spent a whole packet run on a core that was off. The run ends
* as phi2e opens in the last cycle, before phase 1 brings the plates back, which was a tenth of its steps.
save v(phi1e) v(phi2e) v(strobe) v(iro1) v(iro8) v(vintp) v(vintn) v(vcm) v(bs) v(xfe.sel)
+ v(xfe.xhalfp.bottom_alpha) v(xfe.xhalfp.bottom_cv) v(xfe.xhalfn.bottom_alpha) v(xfe.xhalfn.bottom_cv)
let edge = 0.9*high
let strobe_edge = 0.1*high
let open_edge = 0.5*high
foreach celsius -40 105
  option temp=$celsius
  set cycles = 6
  if $celsius > 0
    set cycles = 5
  end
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
    let last_fall = wake + ($cycles - 0.23)*1u + 10n
    let probe = wake + 10n
    let check = probe + 5n
    alter @vclkfix[pwl] = [ 0 $&high $&clock_fall $&high $&clock_fall_end 0 ]
    alter @vclk[pulse] = [ 0 $&high $&clock_rise 1.5n 1.5n 498.5n 1u ]
    alter @vrst[pwl] = [ 0 $&high $&reset_fall $&high $&reset_fall_end 0 ]
    stop when time > $&check
    tran 2n $&stop_time 0 10n
    meas tran e1_start find v(iro1) at=$&probe
    meas tran e8_start find v(iro8) at=$&probe
    let ratio = (e1_start - e8_start)/(thermal_ln8*($celsius + 273.15))
    let trend = e1_start - (0.71 - 1.75e-3*($celsius - 30))
    delete all
    if (ratio > 0.9 and ratio < 1.1 and abs(trend) < 0.1) or wake > 0
      stop when time > $&last_fall when v(phi2e) < $&open_edge
      resume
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
    meas tran strobe_time when v(strobe)=$&strobe_edge rise=1 td=$&after
    let start = phase1_end - 2n
    let stop = phase2_end - 2n
    let decide = strobe_time - 1n
    let decided = phase2_end - 5n
    meas tran alpha_p_start find v(xfe.xhalfp.bottom_alpha) at=$&start
    meas tran alpha_p_stop find v(xfe.xhalfp.bottom_alpha) at=$&stop
    meas tran cv_p_start find v(xfe.xhalfp.bottom_cv) at=$&start
    meas tran cv_p_stop find v(xfe.xhalfp.bottom_cv) at=$&stop
    meas tran alpha_n_start find v(xfe.xhalfn.bottom_alpha) at=$&start
    meas tran alpha_n_stop find v(xfe.xhalfn.bottom_alpha) at=$&stop
    meas tran cv_n_start find v(xfe.xhalfn.bottom_cv) at=$&start
    meas tran cv_n_stop find v(xfe.xhalfn.bottom_cv) at=$&stop
    meas tran plus find v(vintp) at=$&decide
    meas tran minus find v(vintn) at=$&decide
    meas tran common find v(vcm) at=$&decide
    let difference = plus - minus
    let common_error = (plus + minus)/2 - common
    let middle = stop - 1e-7
    meas tran select find v(xfe.sel) at=$&middle
    meas tran decision find v(bs) at=$&decided
    echo "packet $celsius $&cycle $&select $&decision $&difference $&common_error $&alpha_p_start $&alpha_p_stop $&cv_p_start $&cv_p_stop $&alpha_n_start $&alpha_n_stop $&cv_n_start $&cv_n_stop"
    let cycle = cycle + 1
  end
  delete all
  destroy all
end

.endc
