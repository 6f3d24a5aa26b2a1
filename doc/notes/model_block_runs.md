# Integrator and comparator figures of the model

## Design

The model steps vint by (Cv/Cint) * packet + residue in every cycle, starting from the level that rst_int
leaves, and the comparator decides against its own offset. The packet is -Vbe after a decision of 1 (Cv)
and alpha * dVbe after a 0 (alpha*Cv), from the model's own tables. Both benches that use the model
(accuracy and agreement) take its figures from runs at their own corner and sample:

- The integrator's figures come from the packet runs of benches/accuracy.sp, with the channel's own
  tdt_core, tdt_frontend with its trim array at code 16, tdt_integrator with tdt_ota, tdt_phases and
  tdt_comparator. At -40, 30 and 105 C the loop runs closed for a reset cycle and four cycles, the
  comparator's bs choosing each packet as in a conversion. vint - vth is read 1 ns before each strobe.
  The residue after a 1 (or a 0) is the mean of the steps after that decision less (Cv/Cint) times the
  packet that the tables give, so it holds the switches' charge, the strobe's kick, the OTA's finite gain
  and what the packets miss of settling. The reset level is what is left of cycle 1. The model reads the
  three rows as a table in temperature, linear between them.
- Cv and Cint are read from their own devices in the same deck, mismatch included.
- The comparator run (benches/block_runs.py) bisects the input difference of tdt_comparator alone,
  around vdd/3 through 1 kOhm, with one strobe a run. Both limits of 50 mV are tried first, and twelve
  halvings leave 24 uV.

A common gain error of both packets scales vint and leaves the density as it is, so the model carries no
gain: the residues after a 1 and after a 0 are all that it needs.

## Figures without mismatch

From `make accuracy` (the accuracy bench at tt without mismatch, extracted core and the other blocks'
schematics, packet runs at trtol=1), in the units of vint:

| Temperature | Residue after 1 | Residue after 0 | Reset level |
|---|---|---|---|
| -40 C | -0.062 mV | -0.337 mV | 0.528 mV |
| 30 C | -0.287 mV | -0.373 mV | 0.627 mV |
| 105 C | -0.312 mV | -0.415 mV | 0.659 mV |

Cv/Cint is 0.25022 and the comparator's offset -0.037 mV. The deck's transistor runs took 230 s of that
run's 284 s on one thread, against 171 s in the same bench at the default trtol of 7. Outside signoff, on
one idle thread, the deck took 106 s at trtol 7 with the closed loop and 76 s with the forced three-cycle
packet runs before.

## What went wrong on the way

- The first integrator figures came from a block run of their own that copied the front end: its caps,
  bottom-plate switches and switch logic, with alpha*Cv and its 16 trim units merged into one cap without
  their switch, two emitter sources behind 6.5 kOhm, and the OTA biased from a resistor-fed mirror. It
  needed cycles without a packet, which the real front end can't give, to part a gain from a residue.
  A change to tdt_frontend or tdt_core did not reach it: under the alpha slip its figures stayed as they
  were. It gave a residue of -0.70 mV after a 1 and -0.82 mV after a 0 at tt and 27 C with a gain of
  0.9989, about 0.4 mV more negative than the channel's own steps give, and it held the corner's
  one value over the whole range (at tt -0.61 mV at -40 C and -0.96 mV at 105 C in runs outside the
  bench). Cause: a stand-in of the design instead of the design. Fix: the figures above, from the
  channel's own closed loop at three temperatures; the copy is deleted. The reading constants in
  trim/reading.toml were fitted again: slope_c 706.23, offset_c -278.4673, trim_reading_c 29.644, with a
  worst error of 0.358 C over -40 to 105 C at trim code 16 for the typical model (was 0.66 C).
- In that stand-in, the first switch from e1 to the Cv plate had its body on the e1 side. With the plate
  at vss in phase 1 its body diode was forward biased and pulled e1 38 mV low. The front end itself has
  the body on the cap side.
- Without a reset cycle after the operating point, the step after a decision of 1 came out 0.18 mV
  smaller while vcm settled. The packet runs keep the reset cycle before cycle 1.
- The packet runs first forced bs from a source and kept the comparator on vint as a load, because at a
  2 ns step one StrongARM decision at ff_hot went wrong (doc/notes/accuracy_comparator_step.md). The
  closed-loop packet runs take at most a 2 ns step too. A decision against the sign of vint - vth where
  it is more than 50 mV from 0 (the comparator run's search limit) fails the run, and so does a step that
  misses its packet by more than 10 % of the Cv step.
- With the loop closed, the packet runs at ngspice's default trtol of 7 lost one decision at ff_hot
  (mismatch sample 11, 105 C): one step after a strobe flipped the regenerated StrongARM and its latch.
  They now run at trtol=1 (doc/notes/accuracy_comparator_step.md), which costs about a third more time.
