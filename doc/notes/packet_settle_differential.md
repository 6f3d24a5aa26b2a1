# Differential packets short of their ideal charge

## What failed

The plan's goal for packet settling is 1e-4 of the ideal charge (design review R3). With the fully
differential readout the packets bench takes the P half's charge less the N half's and compares it with
twice one half's alpha*Cv*dVbe and Cv*Vbe. `make packets` (ss_cold, schematic front end and integrator
on the extracted core):

| Figure | -40 C | 30 C |
|---|---|---|
| alpha_packet_error | -1.16e-3 | -1.00e-3 |
| alpha_settle_error | -2.9e-4 | -1.6e-5 |
| cv_packet_error | -3.4e-4 | -1.7e-4 |
| cv_settle_error | -3.4e-6 | -2.4e-6 |
| vg_shift_uv (differential) | +98.5 | -97.2 |
| alpha_common_fc | -16.3 | -3.4 |

The alpha packet error changes by 1.5e-4 from -40 to 30 C, about 0.03 C of reading that a trim at
30 C can't remove. The single-ended channel had -0.24 % and -0.19 %, so the change over temperature
is under a third of what it was, but the goal is still not met.

## Cause

Two terms, both from the end of phi2:

- The summing nodes end phi2e about 0.1 mV apart from where they were at the end of phi1e
  (vg_shift_uv, the largest of the six packets), from the OTA's finite gain and the part of the
  strobe's kick that it has not taken back. Through about 2.8 pF a half, 0.1 mV is 1.2e-3 of the
  alpha packet, the size of its error.
- The strobe's kick also reaches the bottom plates in common mode, through the summing nodes and the
  sampling caps. A run of the packets deck at ss_cold and -40 C that wrote its waveforms showed both
  emitters dip by 85 to 100 uV in the last 50 ns of phi2, and the alpha*Cv plates 9 to 23 uV behind
  their emitters 2 ns before phi2e opens, where 50 ns earlier they were within 6 uV. The P half's
  plate sits on e8 and the N half's on e1 during an alpha packet, and the two emitters recover alike
  but not equally, so part of that lag is differential (alpha_settle_error). At 30 C the emitter
  resistance is lower and the lag is gone.

The front end's own time constants meet their budget: in a run of the schematic core and the front end
alone at ss_cold and -40 C, with the summing nodes held, the emitters settled with 28 ns (e1, 2.75 pF)
and 25 ns (e8, 2.5 pF) against the 50 ns allowed.

## What is left

Both terms come from the strobe's kick and the OTA's settling, and the plan's goal stays open. A
longer hold of phi2e after the strobe would shrink both, and phi1 has little time to give at
ss_cold.
