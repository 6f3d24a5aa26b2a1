# Integrator and comparator figures of the model

## Design

The model steps the differential state x = vintp - vintn once a cycle,

    x(k) = x(k-1) + gain * (Cv/Cint) * packet(k) + residue

from the level that rst_int leaves, and the comparator decides x against its own offset. The packet is
-Vbe or alpha*dVbe in volts on the Cv of both halves, and Cv/Cint is the sum of both halves' Cv over the
mean of the two Cints (0.334 at tt). The gain, the residue and the reset level come from the accuracy
deck's own packet runs at -40 and 105 C, and the model takes them linearly in temperature between the two,
as it takes alpha. The comparator's offset comes from its own block run (benches/block_runs.py).

The packet deck (benches/accuracy_packets.sp) runs tdt_core, tdt_frontend, tdt_integrator, tdt_phases
and tdt_comparator of the sample, with the comparator closing the loop, for six cycles after the reset
cycle at each temperature. At every strobe it reads x and bs, and at the ends of each cycle's phases the
bottom plates of both halves, which give each packet's differential charge u (over Cint). The steps of
cycles 2 to 6 are fitted by least squares to

    x(k) - x(k-1) = g * u(k) + m * u(k-1) + r

and the two steps beyond the three unknowns must lie within 200 uV of the fit. m is the part of the
previous packet that each step carries. Over a conversion the previous packets add up to the packets
themselves but for the first and the last, so the model's gain is g + m and its residue is r. The loop
chooses the packets, so each step follows the decision that chooses it in a conversion. By cycle 6 the
loop has taken both kinds and one kind twice in a row at both ends (alpha, Cv, alpha, Cv, alpha, alpha at
-40 C and alpha, Cv, Cv, alpha, Cv, alpha at 105 C at tt), which m needs.

The comparator run bisects the input difference of tdt_comparator alone, both inputs around vdd/3 (the
common mode that the CMFB holds) through 1 kOhm, with one strobe a run.

## Figures without mismatch

`make accuracy` on the tree of commit 335fade (2026-12-26, an 8-core machine with other runs beside
it; tt, 27 C, no mismatch, extracted core and the other blocks' schematics):

| Figure | -40 C | 105 C |
|---|---|---|
| Gain g + m | 0.99852 | 0.99881 |
| Memory m | -6.9e-4 | -7.2e-4 |
| Residue r | -56.6 uV | +5.5 uV |
| Reset level | 0.20 mV | 0.18 mV |
| Largest step off the fit | 4.6 uV | 24 uV |
| Output common mode against vcm | within 3.7 mV | within 3.6 mV |

The comparator's offset is -0.037 mV. A residue of -57 uV is -170 uV on Cv, 1.3e-4 of density or 0.1 C,
against -0.76 mV a cycle (1.7 C) in the single-ended design. The reading constants in trim/reading.toml
come from these tables (slope 703.84 C, offset -277.9691 C, trim reading 29.707 C), and the typical part
then reads within 0.66 C untrimmed and trimmed, at trim code 16.

## Repeatability and settings

The deck runs at reltol 1e-4 with trtol 2 and steps of up to 10 ns in the quiet parts of a cycle. Runs at
temperatures 0.05 C apart, at tt with signoff's ngspice settings:

| Setting | Residue at -40 C | Residue at 105 C | Packet deck, 4 temperatures, 6 cycles |
|---|---|---|---|
| trtol 7 | scattered, leak of a four-term fit off by a factor of 3 | scattered | 166 s |
| trtol 4 | -69 and -84 uV | | 199 s |
| trtol 2 | -74.3 and -73.1 uV | +11.9 and +11.2 uV | 216 s |
| trtol 1 | -73.9 and -75.7 uV | +12.8 and +11.6 uV | 264 s |

These were taken with the four-term fit described below, before the leak was folded into the residue. A
run at reltol 1e-5 with 2 ns steps agreed with trtol 1 within 3 uV. chgtol 1e-13 took a third off the
time but scattered the residue by 40 uV, so the kit's default stays.

## With mismatch

`signoff sim signoff/tokdietherm.toml accuracy --corner ss_cold,ff_hot --samples 4 -j 2` on the tree of
commit d21054e (2026-12-26, 8 cores, other runs beside it), 107 to 163 s a run:

| Run | Trimmed | Untrimmed | Residue -40 C, 105 C | Largest step off the fit | Common mode | Comparator offset |
|---|---|---|---|---|---|---|
| ss_cold 1 | 1.27 C | 2.03 C | -63, -9 uV | 41 uV | down to -35 mV | -7.5 mV |
| ss_cold 2 | 1.33 C | 3.39 C | -78, -13 uV | 65 uV | down to -13 mV | -7.3 mV |
| ss_cold 3 | 1.30 C | 3.31 C | -89, -4 uV | 3 uV | within 10 mV | +2.9 mV |
| ss_cold 4 | 1.00 C | 1.83 C | -42, +20 uV | 118 uV | down to -93 mV | -6.2 mV |
| ff_hot 1 | 0.79 C | 2.34 C | -74, -25 uV | 42 uV | down to -11 mV | -9.4 mV |
| ff_hot 2 | 1.05 C | 1.50 C | -86, +6 uV | 38 uV | within 14 mV | -7.8 mV |
| ff_hot 3 | 0.99 C | 1.44 C | -66, +19 uV | 16 uV | up to +28 mV | +0.7 mV |
| ff_hot 4 | 0.97 C | 2.65 C | -30, +36 uV | 44 uV | down to -71 mV | -8.4 mV |

The worst trimmed figure, 1.33 C, is within the specification's 3.0 C and the stretch row's 2.0 C. The
single-ended design's worst over 72 runs was 1.77 C; these eight are not the 24 samples of each corner that
the rows take.

## What went wrong on the way

- The first fit took a gain and a residue from four cycles, alpha, Cv, alpha, Cv, forced at each end. It
  solved, but in a closed loop at 105 C its steps missed it by 258 uV. Twelve closed-loop cycles at each
  end showed why: each step also carries about -1e-3 of the previous packet, so a Cv after a Cv steps
  0.45 mV more than a Cv after an alpha*Cv, and the OTA loses about 3e-4 of x a cycle. With both terms
  the twelve steps fitted within 7 uV. The residue of the two-term fit was off by up to 136 uV, so the
  memory term stays in the fit.
- A four-term fit (with the leak) held the typical runs within 2 uV, but with mismatch at ss_cold it gave a
  leak ten times its neighbours' at one sample, and left 40 to 120 uV where the steps bend with x. Mismatch
  turns the output common mode, which moves with x (93 mV at x = -0.27 V in ss_cold sample 4), into a
  differential error. The three-term fit keeps the leak's mean in the residue, because the closed loop's
  steps sample the loop's own states. Against a fit that carries the leak and a square term in x, it
  gives the same density within 0.013 C in every run above but one, where that fit was itself
  ill-conditioned.
- Runs of the decks with ngspice alone did not repeat those under signoff by about 10 uV of residue:
  signoff sets SPICE_USERINIT_DIR to a .spiceinit with `ngbehavior=hsa`. Studies of the decks must run
  with the same setting.
- The first common-mode check allowed 50 mV off vcm. Mismatch at ss_cold and ff_hot took the outputs 71
  and 93 mV below it, so the check now only catches a common-mode loop that has let go (0.15 V), and the
  worst figure is printed as common_error_m40c_mv and common_error_105c_mv.

## Cost

Six cycles at two temperatures cost more than the single-ended deck's three cycles at trtol 7. On an 8-core
machine with other runs beside it, run by run at the same time and load, the typical accuracy run took
94 s on the tree before this change (readout 22 s, packets 51 s, integrator block run 19 s, comparator
3 s, model 14 s) and 127 s after it (readout 10 s, packets 104 s, comparator 3 s, model 9 s). The readout
sweep now takes points 14.5 C apart, which halves it; a line between two points misses the curve of Vbe
by 25 uV at most, 0.006 C. Five cycles would solve the three unknowns with one step to spare at 105 C but
not at -40 C, where the loop first takes a kind twice in a row at cycle 6.

## Open points

- The check covers the pair of kinds that the loop takes twice. The one step of a kind after the same
  kind sets the memory alone, and an error there is taken in without a trace.
- The leak's mean is taken at the states that five steps visit, not over a conversion. With leaks of 6e-5
  to 5e-4 that is a few uV of residue.
- The output common mode moves with x under mismatch by up to 93 mV at ss_cold, which reaches the
  lowest-output row of the conversion and, through the halves' mismatch, the steps.
