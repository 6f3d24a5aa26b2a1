# Select latch flipped in the conversion's quiet phase 2

## What failed

The conversion at tt with the circuits of commit 4f7f35a (the new common-mode feedback) printed one
select change inside phi2, and its lowest output fell to 0.252 V. In cycle 62 the strobe set bs to 1
at 61.504 us, with phi1 low and the select latch (sky130_fd_sc_hd__dlxtp_1) closed. The time steps then
grew to 6.7 ns, and one step of 1 ns at 61.543 us took sel from 0 to 1.7 V while phi2 was still high.
The Cv plates went onto the emitters for the rest of that phase 2, and the integrator took a packet
that no decision had asked for, slewing vintp down to 0.252 V in the gap before phi1. ss_cold and
ff_hot had no select change.

## Cause

The simulation. The conversion deck ran trapezoidal integration at reltol 5e-5 with steps of up to
10 ns in the quiet parts of a cycle (doc/notes/strobe_latch_flip.md). Nodes with time constants far
below the step are not damped by the trapezoidal rule, and the latch's feedback pair let Newton land
in the other state. The same flip was seen in the accuracy deck at trtol 4
(doc/notes/select_latch_timestep.md). The new common-mode feedback changed the step sequence, so a run
that had held before now flipped.

## Fix

The deck now runs Gear integration at reltol 1e-4, with KLU, xtrtol 7 and the 10 ns step kept. Gear is
damped at any step, and in the short comparator deck of strobe_latch_flip.md it had already kept all
199 decisions at ff_hot. The full conversion at tt, all with the circuits of commit 4f7f35a, 2026-12-26, one thread each,
on 8 cores with 6 to 7 runs beside it:

| Settings | Select changes in phi2 | Lowest output | Run time |
|---|---|---|---|
| trapezoidal, reltol 5e-5, 10 ns step (before) | 1 | 0.252 V | about 24 min |
| Gear, reltol 1e-4, 10 ns step (now) | 0 | 0.432 V | 22.5 min |
| Gear, reltol 5e-5, 10 ns step | 0 | 0.432 V | 25.8 min |
| trapezoidal, reltol 5e-5, 2 ns step | 0 | 0.433 V | 25.4 min |

All four counted 56 ones, and their expected densities agree within 3e-7. With the new settings ss_cold
and ff_hot gave 44 and 70 ones, no select change and no wrong decision, and density errors within 4e-6
of the runs before.
