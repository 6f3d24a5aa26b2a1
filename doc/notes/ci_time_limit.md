# CI ran past its 7,200 s limit

## What failed

CI on a clean clone of commit 7c55f76 (2026-12-26, 00:06 UTC) had passed in 59 minutes on a faster
machine. On a slower one the same design ran past the 7,200 s that CI allows, because its accuracy runs,
its transistor conversions and the faults check's conversion each took two to three times as long.
The landing run of commit 0e9dd3e was the first that did not finish. A clean-clone run
of the same tree on a machine of the same speed had shown the order of the work: signoff runs the
benches in the order of the specification's rows, so the 72 accuracy runs came first and took 58
minutes (393 s a run on average, eight at once), the supply runs took the workers for the next 12, and
only then did the transistor conversions start; the typical one had run 40 minutes when that run was stopped.
A typical conversion alone on an 8-core machine of that speed, with other runs beside it, took 45
minutes. The faults check reruns the typical conversion for the alpha slip after the spec check, which adds one more.

## Cause

The whole of CI is about the accuracy phase, then the supply runs, then one conversion, then one
conversion again in the faults check. Three things made those long:

- The readout sweep solved the whole channel at each of its 30 temperatures, and every point of a
  `.dc temp` sweep of tdt_core falls back from Newton to gmin stepping, whatever the step (1 C or 5 C)
  or the iteration limit. At tt the sweep took 103 s, and the six AC runs of the trim caps 32 s.
- The packet runs took three temperatures (-40, 30 and 105 C), each with its own operating point of
  the whole channel (gmin stepping again) and 2.87 us of transient.
- The conversion runs the logic's XSPICE models, and with those in the circuit ngspice truncates at
  trtol 1 (its xtrtol) instead of 7. A 40 us stretch of the conversion at tt with a 10 ns maximum step
  took 23,031 time points, 13,980 with the logic taken out (run and rst_int from sources), and 24,651
  with the logic out and one adc_bridge left in, on any node; trtol 20 and itl4 40 in `.option` left the
  count unchanged, which is how this showed. Most of the steps sit at the clock edges and the strobe.
  With the deck's 2 ns maximum step the stretch took 37,553 time points, the rest in the quiet parts.

## Fix

- The accuracy bench now runs two decks that include the same front part (benches/accuracy_front.sp:
  supply, pin drivers, tdt_core, tdt_frontend). A sample's mismatch is drawn instance by instance in
  netlist order, so both decks draw the same values for the core and the front end; the packet runs
  check that their starting Vbe and dVbe match the readout sweep at each temperature, as before. The
  readout deck holds phase 1 and the summing node with ideal sources and sweeps only the core and the
  front end, with `noopiter` (gmin stepping at once). A first version left out the old deck's reltol
  of 1e-4 and KLU, and in a clean-clone run of `.ci/run` (commit cf4cdf2, stopped at the end of its
  accuracy runs) ss_cold sample 15 failed: its sweep at -40 C had stopped 0.22 mV high on QR1's emitter,
  and the packet run refused to start from it. With reltol 1e-4 and KLU that point lands where the
  packet run starts, the sweep at tt takes 26 s instead of 103 s, and the readout figures and trim
  capacitances at tt are those of the old deck (capacitances within 1e-5). The packet deck runs -40 and 105 C only; alpha
  at 30 C lay 7e-5 of its value below the line through the two ends at tt, 3.8e-5 above it at ss_cold
  sample 3 and 3.8e-4 below it at ff_hot sample 1 (about 0.01, 0.01 and 0.07 C of reading). The
  integrator's block run starts its operating point with gmin stepping too (40 s to 34 s). An accuracy
  run at tt took 199 s with three other simulations beside it, against 277 s alone before, and gave
  error_trimmed_c 0.656 C instead of 0.663 C. The reading constants in trim/reading.toml were not fitted
  again: `accuracy.py --fit` on that run's tables gives the same slope, an offset 0.005 C lower and a
  trim reading of 29.710 C against 29.703 C, which is below what the rows resolve.
- The conversion deck keeps reltol 1e-4, sets xtrtol to 7 so that it truncates as the supply bench
  does, lets the quiet parts take steps of up to 10 ns, and uses KLU. On the 40 us stretch at tt the
  time points went from 37,553 to 23,031 with the 10 ns step and KLU, and to 13,185 with xtrtol 7 as
  well (17,048 at xtrtol 3); all gave the same 19 decisions, and the mean emitter voltages moved by 0.4,
  2 and 8 uV. A supply run at ff_hot and 30 C with the 10 ns step and KLU (the supply bench has no
  XSPICE, so it runs at trtol 7) kept its decisions but drifted by up to 1.2 mV on vint over 22 cycles
  and moved shift_c from 0.18 to 0.37 C, about 3e-4 of density, so the supply bench keeps its 2 ns
  step and the sparse solver. KLU alone moved shift_c to 0.15 C there: the supply figure carries about
  0.03 C of numerical noise. trtol 7 is the setting at which the accuracy deck once saw a StrongARM
  decision flip (design review C3); the conversion is not checked decision by decision against vint.
- Tried and left out: ngspice's device bypass (a fifth less time, but the supply run's steps of one kind
  then differed by over 20 %), reltol 3e-4 (other decisions in the supply run), gear integration
  (slower), gminsteps=10 in the readout sweep (11 of 30 points fell into the zero-current state and
  were taken again from a wake-up, and one landed 0.1 mV off in dVbe).

## Result

Commit f1c5e53 and the two after it made the accuracy run and the conversion cheaper without changing
the circuits. `.ci/run` on a clean clone of commit 56b6ab8 (2026-12-26, 12:54 to 14:11 UTC, 8 cores with
nothing else running, a machine of that slower speed) ended with exit code 0 after 77
minutes. Its last lines were `SIGNOFF PASS tdt_core` and `SIGNOFF OPEN tokdietherm`, the open row being
supply_shift.

Every row gave the figure of the run of 7c55f76 to the digits that the README showed, but for two. The
untrimmed accuracy was 0.70 to 3.90 C against 0.71 to 3.89 C, and the worst trimmed sample at ff_hot was
sample 24 in place of sample 8, both at 1.53 C. The three conversions counted the same codes (56, 43 and
70 of 128) with the same density errors to four digits, and the agreement bench again counted 56 on both
sides.

The check times, from build/signoff/*/report.json of that run:

| Configuration | Check | Time |
|---|---|---|
| tdt_core | drc, lvs, pex, spec, faults | 6.6 s, 1.6 s, 1.6 s, 4.2 s, 2.5 s |
| tokdietherm | lock | 0 s |
| tokdietherm | spec (every bench at every corner, 8 at once) | 3,716 s |
| tokdietherm | faults (four entries) | 870 s |
| both | liberty, reference, arcs, logic, rebuilt, goals, lef | not applicable (no Liberty view, no goal with a bound, no LEF) |

The spec check runs the benches in the order of the specification's rows, and its parts took the
times below. The faults check's 870 s are mostly one more typical conversion, for the alpha slip.

| Part of the spec check | Wall time | CPU time |
|---|---|---|
| 72 accuracy runs, eight at once | 27 min | 224 core-minutes (161 to 245 s a run, 187 s on average, against the plan's aim of 40 s) |
| typical conversion, beside the nine supply runs | 22.5 min | 22.5 core-minutes |
| ss_cold and ff_hot conversions, after them | 20.5 and 18.7 min | 39 core-minutes |
| agreement bench | 21 min | 21 core-minutes (transistor conversion 18.5 min, model with its block runs 2.5 min) |
| logic bench and flow | about 100 s each | about 3 core-minutes |
| reset test | under 1 s | |

The record keeps no times for the nine supply runs and the short benches. With those left out the spec
check used about 310 core-minutes and the faults check about 15. CI's limit leaves 43 minutes on a
machine of that speed. The plan's aim of 30 minutes is not met.

## Later

The conversion is now checked decision by decision against the sign of vintp - vintn (row
conversion_wrong_decisions) and runs at reltol 5e-5, because at 1e-4 the StrongARM of the differential
channel swapped its outputs late in the strobe at ff_hot (doc/notes/strobe_latch_flip.md).

## Differential readout

`.ci/run` on a clean clone of commit 17c6a02 (2026-12-27, 00:09 to 01:07 UTC, 8 cores, with one
agreement run of ours beside it for the first 24 minutes) ended with exit code 0 after 58 minutes, on
`SIGNOFF PASS tdt_core` and `SIGNOFF PASS tokdietherm`. The spec check took 2,498 s and the faults check
982 s. Each run's time below is the span of the files in its run folder, eight runs at a time.

| Runs | Count | Core-minutes | Each |
|---|---|---|---|
| accuracy | 72 | 165.9 | 116 to 161 s |
| conversions | 3 | 75.2 | 25 minutes |
| supply | 9 | 40.1 | 4.5 minutes |
| agreement | 1 | 27.5 | |
| integrator, ota_loop, powerdown, phases, wakeup, startup, ptat_loop | 21 | 16.0 | |
| logic, reset, flow | 3 | 3.1 | |
| faults | 8 | 19.1 | alpha slip conversion 16 minutes |
| total | 117 | 346.7 | |

Against the record of 56b6ab8, whose accuracy, conversions, agreement, logic and flow used about 310
core-minutes, the same part now takes 272: the accuracy runs fell from 224 to 166 and the conversions
rose from 62 to 75, because the differential channel has twice the switches and caps and a larger
OTA (Gear integration at reltol 1e-4 costs a little less than the trapezoidal rule at 5e-5,
doc/notes/select_latch_gear.md). The aim of about 230 core-minutes for the
spec and faults checks is not met, and a 2-core machine would need about 175 minutes for these runs,
past CI's limit of 120. The largest parts are the 72 accuracy runs, nine tenths of each being its transistor runs and most of
those the closed-loop packet runs at -40 and 105 C, and the four transistor conversions.

Gear integration in the accuracy packet deck, tried after that run on the typical part (tt, no
mismatch, three runs side by side on 8 cores), saves nothing worth its change. The transistor runs took
103 s at the deck's trapezoidal trtol 2, 118 s with Gear at trtol 2 and 100 s with Gear at the default
trtol, and the trimmed error moved from 0.661 to 0.662 C. The deck stays as it is.
