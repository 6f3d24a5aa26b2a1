# Integrator and comparator figures of the model

## Design

The model steps vint by gain * (Cv/Cint) * packet + residue in every cycle, starting from the level that
rst_int leaves, and the comparator decides against its own offset. Both benches that use the model
(accuracy and agreement) take these figures from two short block runs at their own corner and sample,
in benches/block_runs.py:

- The integrator run holds tdt_integrator, tdt_phases and tdt_comparator as the load on vint, with a
  stand-in front end made of the front end's caps and switches on two emitter sources behind 6.5 kOhm.
  After one reset cycle it forces alpha*Cv, no packet, Cv and no packet. In a cycle without a packet
  alpha*Cv still moves from e1 to e8, with e8 held at the level of e1. vint - vth is read just before
  each strobe and every packet's charge from its bottom plates. The gain comes from the Cv packet, the
  residue is the mean of the two cycles without a packet (one after a decision of 1, one after a 0), and
  the reset level is what is left of cycle 1.
- The comparator run bisects the input difference of tdt_comparator alone, around vdd/3 through 1 kOhm,
  with one strobe a run. Both limits of 50 mV are tried first, and twelve halvings leave 24 uV.

Cv/Cint comes from Cv of the front end in the accuracy deck over Cint of the integrator run.

## Figures without mismatch

From `signoff sim signoff/tokdietherm.toml accuracy --corner C --samples 0` at each corner, with the
extracted core and the other blocks' schematics:

| Corner | Gain | Residue (mean, after 1, after 0) | Reset level | Comparator offset | Block runs |
|---|---|---|---|---|---|
| tt, 27 C | 0.99889 | -0.760, -0.704, -0.816 mV | 1.486 mV | -0.037 mV | 16 to 19 s |
| ss_cold, -40 C | 0.99801 | -0.455, -0.406, -0.504 mV | 0.854 mV | -0.012 mV | 19 s |
| ff_hot, 105 C | 0.99891 | -1.273, -1.257, -1.289 mV | 2.315 mV | -0.037 mV | 20 s |

The residue matters, the rest hardly does. -0.76 mV is -3.04 mV in the units of the packets, which
takes 0.0024 off the density and about 1.7 C off an untrimmed reading at tt. A gain 0.1 % short of 1
only scales vint, and the reset level and comparator offset only move the start of the loop.

## What went wrong on the way

- The first stand-in switch from e1 to the Cv plate had its body on the e1 side. With the plate at vss in
  phase 1 its body diode was forward biased and pulled e1 38 mV low, so every cycle without a packet took
  a packet of 95 mV on vint. The stand-in now uses the front end's own arrangement, body on the cap side.
- Without a reset cycle after the operating point, the residue after a decision of 1 came out 0.18 mV
  smaller and the gain 0.1 % higher while vcm settled. One, two and three reset cycles agreed within
  0.01 mV, so the run keeps one.
- At ngspice's default trtol of 7 the residue scattered by 0.2 mV between runs whose emitter levels
  differed by a rounding of 0.5 uV. With trtol 1 it agreed with reltol 1e-5 within 3 uV, and a 2 ns
  maximum step with a 10 ns one within 6 uV, in about the run time of the default.
- The two runs take 16 to 20 s on one thread of an 8-core machine while it was loaded, about a seventh of an
  accuracy sample. The integrator run is 13 to 15 s of it, about 3 s for each microsecond of the phases.

## Open points

- The residue depends on temperature. The integrator run at tt with the header's temperature set to -40
  and 105 C, outside signoff, gave -0.609 and -0.962 mV, against -0.760 mV at 27 C.
  The model holds the corner's own value over the whole sweep, so at tt it misses about 0.3 C at -40 C
  and 0.45 C at 105 C. A table of the residue at -40, 30 and 105 C, as for alpha, would cost two more
  integrator runs (about 30 s) in each accuracy sample.
- trim/reading.toml was first fitted to the model with an ideal integrator. `make accuracy`, which now passes
  the block runs' plusargs to the fit, gives slope_c = 705.04, offset_c = -276.9293 and trim_reading_c =
  29.703. With the committed constants the accuracy bench at tt reads 2.36 C untrimmed and 0.85 C trimmed.
  With the refitted ones the same tables and plusargs give 0.66 C untrimmed and trim code 16, in a run of
  the model outside the bench. These are now the constants in trim/reading.toml, and the accuracy
  bench at tt without mismatch (`signoff sim signoff/tokdietherm.toml accuracy --corner tt --samples 0`)
  reads 0.66 C untrimmed and trimmed, at trim code 16, in a run of 105 s.
- The integrator run copies the front end (its caps, switches and switch logic, with alpha*Cv and the
  16 trim units of code 16 merged into one cap) and biases the OTA from a stand-in mirror, so a change to
  tdt_frontend or tdt_core does not reach it. Design review M3 holds the plan to take these figures from
  the accuracy deck's own packet runs instead.
