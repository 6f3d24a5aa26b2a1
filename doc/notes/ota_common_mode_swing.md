# OTA common mode followed the integrator's state

## What failed

The accuracy deck's closed-loop packet runs with mismatch showed the output common mode of tdt_ota
moving with the differential state x = vintp - vintn, by up to 93 mV at x = -0.27 V (ss_cold sample 4,
doc/notes/model_block_runs.md). Through the halves' mismatch that bent the integrator's steps by up to
120 uV, and it took the lowest output toward the 0.29 V row at ss_cold.

## Cause

We swept x at DC with tdt_ota alone, each output tied to the opposite input through half of x, so that
the input common mode stays on the output common mode as in phi1e. The bias was a fixed 2.0, 1.41 and
2.81 uA at tt, ss_cold and ff_hot, as the core gives. The common-mode impedance is the change of the
output common mode for 10 nA into each output.

| Corner | Common mode at x = 0 | at abs(x) = 0.3 V | Impedance at x = 0 | at abs(x) = 0.3 V |
|---|---|---|---|---|
| tt | +1.0 mV | +5.7 mV | 11.7 kOhm | 44.6 kOhm |
| ss_cold | -4.6 mV | -19.0 mV | 13.7 kOhm | 61.6 kOhm |
| ff_hot | +3.0 mV | +9.1 mV | 9.7 kOhm | 27.1 kOhm |

Each sense pair compared one output with vcm in weak inversion, whose linear range is about 60 mV, while
each output swings by about 0.18 V. At abs(x) = 0.3 V both pairs had switched over, and the common-mode
loop's transconductance fell by a factor of 3 to 4.5. With four fixed-seed mismatch samples the common mode
spread over -25 to +18 mV at x = 0 and -101 to +75 mV at abs(x) = 0.3 V. Doubling the controlled share of
the folding sinks halved the spread at x = 0, so there it was the OTA's current mismatch over the loop's
transconductance (about 36 uS a side), mostly that of the bias mirrors that set the sinks against the tail
and top sources. The integrator bench, with the same stand-in bias as before, put the settled common mode
at the widest state (x = 0.36 V) 9.7 mV above vcm at tt, 27.3 mV below it at ss_cold and 11.7 mV above
it at ff_hot.

## Fix

- Sense. Each output drives an lvt source follower (1.5 uA), and two 1.1 MOhm resistors average the two
  followers. A third follower shifts vcm by the same Vsg. The followers stay linear over the whole swing.
  A cap across each resistor carries the average past the resistors' pole.
- Gain. An NMOS pair compares the average with the shifted vcm. Its output node, cmfb_out, is loaded only
  by a current source, so the loop's gain at DC is 69 to 87 dB, and the OTA's current mismatch no longer
  shows. What remains is the offset of the followers and the pair, and the match of that current source
  against half of the pair's tail. Both come from a chain of their own with L = 8.
- Control. A small lvt PMOS feeds about 2 uA into each folding node. The sinks are fixed at the whole tail,
  and the top sources carry 8 uA.
- Compensation. A 250 kOhm resistor and a 3 pF cap to vdd on cmfb_out put a zero near 0.2 MHz, so that the
  loop crosses over on the outputs' load alone. The load in phi1e is about three times that in phi2e, so
  the zero sits well below the phi1e crossover (about 1 MHz) and the pole of the resistor with the node's
  own capacitance well above the phi2e crossover (about 3 MHz).

The area is 0.8 pF of bypass caps, 3 pF of compensation cap and 2.5 mm of high-resistance poly, and
the OTA draws 1.4 uA more at tt (53.9 uA in the integrator bench).

## On the way

- A PMOS diode of lvt devices that set a controlled part of the top sources gave an offset of 10 mV (one
  sigma), because pfet_01v8_lvt matches at 10.9 mV um against 5.9 mV um for pfet_01v8. At ff_hot its
  cascode left saturation.
- The same followers into a diode-loaded error amplifier doubled the loop's transconductance at most
  before its diode's pole cut the phase margin, and the mismatch of the sink reference alone moved the
  common mode by 5.3 mV for one sigma of its threshold.
- Controlled NMOS sinks small enough for the high-impedance node sat in triode at the folding nodes
  (0.14 to 0.25 V) and their 11 uS took the differential gain to 65 dB. Controlled sources at the top
  nodes did the same at ss_cold, where those nodes keep 0.2 V, and gave 69 dB.
- With the pair's drains on vdd and on cmfb_out, drain-induced barrier lowering put the common mode 9 mV
  off at tt. Both drains now sit on lvt cascodes whose gates are on the shifted vcm. With the pair's tail
  mirrored from the bias diode, the mirrors' different Vds gave -3.8 to -8.4 mV over the corners; with its
  own chain it is -1.4 mV at every corner.
- With the pair at W/L = 16/2 and the followers at 1 uA the common-mode loop in phi2e had 57 to 62 degrees.
  L = 1 in the pair and 1.5 uA in the followers gave the margins below.

## Figures


ota_loop on the extracted core, commit bf95a13 (the tdt_ota of 0fb9795), 2026-12-26, 8 cores shared with
other runs, one run for each corner:

| Corner | Differential gain | Differential margin, phi1e / phi2e | Common-mode margin, phi1e / phi2e | Common-mode error 16 us after en |
|---|---|---|---|---|
| tt | 74.8 dB | 93.0 / 95.8 deg | 72.5 / 67.4 deg | -1.55 mV |
| ss_cold | 72.2 dB | 94.2 / 97.0 deg | 78.9 / 65.6 deg | -1.48 mV |
| ff_hot | 75.6 dB | 91.2 / 94.5 deg | 66.9 / 67.4 deg | -1.56 mV |

The integrator bench over five fixed-seed mismatch samples at each corner (`make integrator-mismatch`,
commit 56fbefa, 2026-12-26, 8 cores shared, 10.6 minutes) put the common mode at the widest state
(abs(x) about 0.36 V) at -1.6 to +3.0 mV from vcm, and the largest error over the nine packets at
3.8 mV (ss_cold sample 2). The lowest output was 293 mV at ss_cold, 362 mV at tt and 423 mV at ff_hot.
