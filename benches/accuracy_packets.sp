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
* decision. KLU takes a tenth off the transients. The operating point of the whole channel needs gmin stepping
* at every temperature, so noopiter starts there instead of first trying Newton alone.
* At the default trtol of 7 the integrator's figures scattered between runs 0.05 C apart at tt, and its residue
* by 15 uV at trtol 4. At trtol 2 it repeated within 2 uV, as at trtol 1, for a fifth less time (with a fit that
* also took a leak term). Steps of up to 10 ns in the quiet parts of a cycle moved it by no more than that.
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
* the loop chooses, and by cycle 6 it has taken both kinds and one kind twice in a row, at either end. Three
* of the steps of cycles 2 to 6 solve the integrator's gain, the part of the previous packet that each step
* carries and its residue, and the other two check them.
* Cycle k integrates after the clock rises at k - 0.73 us. Its bottom plates are read 2 ns before phi1e crosses
* 90 % falling at the end of the phase 1 before, and 2 ns before phi2e does at the end of its phase 2. At the
* crossing itself the opening feedback switches kick the summing nodes, and the plates follow them through
* their caps. vintp - vintn is read 1 ns before the strobe crosses 10 % rising, the instant of the decision,
* and bs 20 ns after phi2e opens. The instants are found after the clock edges, so an operating point that
* lands in phase 2 adds no edge to the count. A run whose operating point has the core off is taken again
* after a wake-up from en, with every edge later by the wake-up time.
save v(phi1e) v(phi2e) v(strobe) v(iro1) v(iro8) v(vintp) v(vintn) v(vcm) v(bs) v(xfe.sel)
+ v(xfe.xhalfp.bottom_alpha) v(xfe.xhalfp.bottom_cv) v(xfe.xhalfn.bottom_alpha) v(xfe.xhalfn.bottom_cv)
let edge = 0.9*high
let strobe_edge = 0.1*high
set cycles = 6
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
    alter @vclkfix[pwl] = [ 0 $&high $&clock_fall $&high $&clock_fall_end 0 ]
    alter @vclk[pulse] = [ 0 $&high $&clock_rise 1.5n 1.5n 498.5n 1u ]
    alter @vrst[pwl] = [ 0 $&high $&reset_fall $&high $&reset_fall_end 0 ]
    tran 2n $&stop_time 0 10n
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
    meas tran strobe_time when v(strobe)=$&strobe_edge rise=1 td=$&after
    let start = phase1_end - 2n
    let stop = phase2_end - 2n
    let decide = strobe_time - 1n
    let decided = phase2_end + 20n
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
  destroy all
end

.endc
