# Reading moved with the supply

The supply row allows 0.3 C of shift over 1.62 to 1.98 V. Each attempt below was run with the
supply bench on the schematic; the figure is the reading shift, 704.4 C times the change in
density.

## What failed

The first full run gave 5.18 C at tt and 30 C: the charge that reached Cint each cycle grew with
vdd by about 2 fC against packets of about 150 fC.

## Attempts

1. Strobe timing and idle state. A 5 ns strobe, phi2 held 35 ns after it, and phi1 closed while
   idle. 5.18 C fell to 1.53 C at tt and 30 C (bits forced in a fixed pattern).
2. No summing switches, and a threshold of its own for the comparator. Replacing each switch
   in turn by an ideal one showed that the two summing switches left (f2 - f1) times their channel
   charge on Cint, where f1 and f2 are the shares that reach vg as each opens, and the channel
   charge follows vdd - vcm = 2/3 vdd. The caps' top plates now sit on the OTA input, the feedback
   switches open on the early phases, and the strobe fires while phi2e still holds Cint (see
   vcm_kick.md for the threshold). 0.04 C at tt and 30 C with bits forced. With the comparator
   closing the loop, so that vint stays near the threshold at every temperature, and at reltol
   1e-4 (see latch_newton_flip.md), 0.16 to 0.52 C over the nine corner and temperature cases,
   the density always higher at 1.98 V. This design is kept.
3. Track-and-hold at the comparator's inputs, so that the strobe's kick no longer reaches vint.
   The shift changed sign and came out at 0.37 to 0.65 C, and at ff_hot and 30 C the steps of one
   kind differed by more than 20 %. Not kept.

## Where it stands

Two terms of about 0.5 C and opposite sign remain: the kick of the strobe that the OTA has not
fully taken back when phi2e opens (it grows with vdd), and the channel charge that the phi1e and
phi2e feedback switches leave on vg and nci, whose overdrive grows with vdd because vcm is vdd/3.
Sizing the dummies to cancel them at one corner would not hold at the others. What would remove
both is a fully differential integrator, or a vcm and switch drive that do not follow vdd. The row
stays open in signoff/pending with its best figure.

## Later

The phi2e hold after the strobe was lengthened from 34 to 41 ns at ss_cold for the crossings (see
strobe_hold_low_res.md). That was not an attempt on this row, but it lowered the shift to 0.03 to
0.40 C over the nine cases (0.33, 0.38 and 0.40 C at -40 C for tt, ss_cold and ff_hot), which is now the
best figure. It points at the strobe's kick as the larger of the two terms.

## Fully differential readout

The readout was then made fully differential (tdt_frontend in two mirrored halves, tdt_ota with
continuous-time common-mode feedback, CDS on each side of tdt_integrator, the comparator on vintp
against vintn). Both terms above now arrive as common mode. The supply bench, with the density
taken from the steps of vintp - vintn and its numerical settings unchanged, gave 0.00006 to 0.073 C
over the nine cases on the extracted core (worst at ss_cold and -40 C), and QR1's bias current
changed by 0.03 to 0.08 % from 1.62 to 1.98 V.

With mismatch (`make supply-mismatch`, commit 53a02e7, 2026-12-26, on 8 cores shared with other
runs, 39 minutes), eight fixed-seed samples at ss_cold and at ff_hot, both at -40 C, gave:

| Sample | ss_cold shift_c (C) | ff_hot shift_c (C) |
|---|---|---|
| 1 | 0.024 | 0.003 |
| 2 | 0.101 | 0.031 |
| 3 | 0.028 | 0.061 |
| 4 | 0.022 | 0.023 |
| 5 | 0.009 | 0.012 |
| 6 | 0.055 | 0.010 |
| 7 | 0.092 | 0.016 |
| 8 | 0.027 | 0.006 |

The readout current changed by 0.035 to 0.081 % over the supply range in every sample, and the lowest
output at 1.62 V was 0.308 V (ss_cold sample 5).

## With mismatch, after the common-mode fix

We ran `make supply-mismatch` again after the OTA's common-mode feedback was rebuilt with followers,
a resistive average and a high-gain error amplifier (ota_common_mode_swing.md), and after the supply
bench was shortened to 17 us a supply with its window counted from the release of rst_int
(supply_bench_length.md). The run was on commit 4255a2c, started on 2026-12-26 at 23:30 UTC on 8
cores shared with other runs, and took 30.5 minutes, two samples at a time and 3.4 to 4.4 minutes a
sample. The core is extracted and the other blocks are schematics, as before.

| Sample | ss_cold shift_c (C) | ff_hot shift_c (C) | ss_cold iro1 change (%) | ff_hot iro1 change (%) | ss_cold lowest output at 1.62 V (V) | ff_hot lowest output at 1.62 V (V) |
|---|---|---|---|---|---|---|
| 1 | 0.103 | 0.052 | 0.067 | 0.059 | 0.338 | 0.343 |
| 2 | 0.208 | 0.000 | 0.081 | 0.073 | 0.336 | 0.342 |
| 3 | 0.120 | 0.008 | 0.075 | 0.065 | 0.343 | 0.349 |
| 4 | 0.089 | 0.022 | 0.075 | 0.061 | 0.337 | 0.344 |
| 5 | 0.022 | 0.028 | 0.070 | 0.050 | 0.342 | 0.345 |
| 6 | 0.183 | 0.004 | 0.080 | 0.069 | 0.339 | 0.345 |
| 7 | 0.218 | 0.023 | 0.056 | 0.055 | 0.337 | 0.343 |
| 8 | 0.109 | 0.051 | 0.058 | 0.036 | 0.340 | 0.344 |

The two runs side by side:

| | 53a02e7 | 4255a2c |
|---|---|---|
| Common-mode sense | a pair in weak inversion on each output | followers, resistive average, error amplifier |
| Supply bench | 26 us a supply | 17 us a supply |
| ss_cold shift_c | 0.009 to 0.101 C, mean 0.045 C | 0.022 to 0.218 C, mean 0.131 C |
| ff_hot shift_c | 0.003 to 0.061 C, mean 0.020 C | 0.000 to 0.052 C, mean 0.024 C |
| iro1 change | 0.035 to 0.081 % | 0.036 to 0.081 % |
| Lowest output at 1.62 V | 0.308 V, ss_cold sample 5 | 0.336 V, ss_cold sample 2 |
| Run time | 39 minutes | 30.5 minutes |

Every sample still meets the row's 0.3 C, and the readout current's change is as before. The
lowest output rose by 28 mV, because the output common mode no longer follows the integrator's
state. At ff_hot the shift is unchanged within the bench's scatter. At ss_cold it has about tripled
on average, and the density is higher at 1.98 V in seven of the eight samples, so a term that
follows the supply has grown there. Without mismatch the same case went from 0.073 C (first-cut
OTA, 26 us) to 0.107 C (new OTA, 26 us) and 0.137 C (new OTA, 17 us), so each change added about
0.03 C and the samples add the rest. The samples of the two runs are not the same parts: the seeds
are fixed, but the OTA now has more devices, so a seed's draws need not land on the same devices.

We have not found that term. The packets bench at ss with high res and cap and -40 C, without
mismatch, gave each of its three Cv packets 6.2e-4 to 6.6e-4 smaller at 1.98 V than at 1.62 V. Its
alpha packets of cycles 5 and 7 came out 3e-4 smaller and unchanged, and that of cycle 2 1.5e-3
smaller. Taken with the later alpha packets, the Cv packets' change would raise the density at
1.98 V by about 1.1e-4 (0.08 C), in the direction seen, but with cycle 2 included the two nearly
cancel. The spread between the cycles of one run is as large as the change with the supply, so
these runs do not settle the cause. The planned 0.1 C is met at ff_hot and not at ss_cold.
