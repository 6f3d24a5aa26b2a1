# Integrator residues from the closed loop: built, then reverted for lack of a whole CI run

## What was tried

To close design review M3, the integrator's stand-in block run (benches/block_runs_integrator.sp) was
replaced by the accuracy deck's own packet runs with the loop closed: the comparator's bs chose each
packet, four cycles after the reset at -40, 30 and 105 C, with the real core, front end, trim array,
integrator, phases and comparator. The model took the step error after a 1 and after a 0 as a table
in temperature, and no gain. The work is in commits d770f8d and 3099a18, which were reverted in
9ef9ed8 and b930628; reverting those two reverts brings it back.

## What it gave

In one run of `.ci/run` on a clean clone of 3099a18 (2026-12-26, 04:30 to 06:48 UTC, stopped in its
faults check):

- accuracy_trimmed: all 72 runs gave a figure, worst 2.28 C at ff_hot sample 12 (tt 1.38, ss_cold
  1.66, ff_hot 2.28) against the specification's 3.0 C; the stretch row (2.0 C) missed at that one
  sample. error_untrimmed_c 0.74 to 4.81 C.
- The residues over all 72 runs: -0.53 to +0.42 mV after a 1 and -0.99 to -0.08 mV after a 0 at
  -40 C, -0.73 to -0.07 mV and -0.65 to -0.26 mV at 30 and 105 C. At tt without mismatch they were
  about 0.4 mV less negative than the stand-in's.
- model_agreement: 56 of 128 ones on both sides at tt and 27 C.

## What failed

Each accuracy run took 421 to 644 s (504 s on average) in that CI run, and the transistor conversions,
which run after them, passed the 40 minutes that the conversion bench allowed. The rows active_current,
conversion_typical, conversion_corners and conversion_select_hold had no value, and the spec check ended
in ERROR after 8,036 s.

## Cause

Mostly the machine. The next CI run, on the tree without this change (9ef9ed8), took 361 to 452 s
(390 s on average) for each of its first 32 accuracy runs, against 103 to 177 s for the same tree in an
earlier CI run on a faster 8-core machine. The change itself made the accuracy runs about 1.3 times slower in CI: the closed
loop needs four cycles at each temperature instead of three, and the packet runs need trtol=1, because at
ngspice's default of 7 one step 4.8 ns after a strobe flipped the regenerated StrongARM and its SR latch
at ff_hot sample 11 and 105 C (bs fell to 0 with vint 172 mV above vth). On one thread the typical
accuracy run (`make accuracy`) went from about 108 s to 284 s, of which the deck's transistor runs were
230 s (171 s at trtol 7).

## Fix

The conversion and agreement benches now allow 90 minutes a run. The closed-loop change was reverted so
that the rest of the work, which had passed CI whole before, could land without a second unverified
change; M3 stays open. The next try brings it back (revert the two reverts) and runs CI whole. To make
the accuracy run cheaper: trtol=1 only around the strobes, fewer readout points where the tables are
smooth, and a measure of which part of the run costs what. The conversion bench, which runs the loop
closed, was thought to run at trtol 7 and so to risk the same flip; it ran at trtol 1, because ngspice
truncates at its xtrtol of 1 when XSPICE models are in the circuit. To fit CI's time it now sets xtrtol
to 7, so the risk applies to it from then on (doc/notes/ci_time_limit.md).

A later change measured the costs and made the accuracy run cheaper without trtol 1 in the packet runs
(doc/notes/ci_time_limit.md); M3's closed loop has not been brought back on top of it.

## Later

Design review M3 is closed on the differential channel by the same idea with a different fit. The packet
deck now runs the loop closed for six cycles at -40 and 105 C at trtol 2, and fits a gain, the part of the
previous packet that each step carries, and a residue, with two steps to spare (model_block_runs.md). The
stand-in integrator run and benches/block_runs_integrator.sp are gone. The typical accuracy run costs
about 1.35 times the single-ended one at the same load.
