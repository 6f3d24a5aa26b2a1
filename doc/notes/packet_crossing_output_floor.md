# Alpha packets short at 1.62 V and 105 C

## What failed

The packets bench missed the plan's goal of 1e-4 at every crossing, as it does at the project's
corners (packet_settle_differential.md). At the two crossings that put 1.62 V together with 105 C
the alpha packet came out three to five times further off than elsewhere:

| Crossing | alpha_packet_error | vg_shift_uv |
|---|---|---|
| ff_hot_low (ff, 1.62 V, 105 C, low res and cap) | -4.8e-3 | -648 |
| ss_lowrc_hot (ss, 1.62 V, 105 C, low res and cap) | -6.4e-3 | -851 |
| the other five crossings | -0.8e-3 to -2.0e-3 | -169 to +189 |

## Cause

We reran the bench at both crossings with the integrator's outputs saved and each packet's error
printed. The bench forces bs to 0 0 1 1 0 1 0, so the first two cycles both carry alpha packets.
At 105 C dVbe is about 69 mV and one alpha packet moves each output by about 115 mV, so after the
second one vintn ends phi2 at 0.289 V (ss_lowrc_hot) and 0.292 V (ff_hot_low) from a vcm of about
0.52 V, and dips to 0.270 V while slewing. That is at or below the 0.29 V at which the OTA's NMOS
cascodes leave saturation, and the summing nodes end phi2e 0.65 to 0.85 mV apart, which accounts
for the whole error. The effective differential gain there is about 57 dB.

| Packet (ss_lowrc_hot) | vintn at the end of phi2 | Error | Summing-node shift |
|---|---|---|---|
| alpha, cycle 2 | 0.289 V | -6.4e-3 | -851 uV |
| alpha, cycle 7 | 0.346 V | -2.1e-3 | -263 uV |
| alpha, cycle 5 | 0.365 V | -1.4e-3 | -175 uV |

The error follows the lowest output, so it comes from the OTA's output range and not from the
front end's settling (alpha_settle_error stays near -1e-5 at both crossings).

In a conversion the comparator never lets two alpha packets follow each other from a state at or
above zero, so the differential state stays between one Cv step below zero and one alpha step
above it. At 105 C that keeps each output within about 0.12 V of vcm, above 0.40 V at 1.62 V. The
bench's second cycle takes the integrator to twice that range. The integrator bench, whose packets
stay within 0.19 V of vcm, gave a lowest output of 313 mV at both crossings.

## What is left

Nothing was changed. The packet error at these two crossings is a figure of the bench's sequence,
and the 1e-4 goal stays open at every crossing for the reasons in
packet_settle_differential.md. The packets of cycles 5 and 7 still sit below the loop's range and
give -1.3e-3 to -2.1e-3. A bs sequence that alternates from the first cycle would keep the bench
inside the loop's range. No run of the conversion at 1.62 V and 105 C has been made, so its lowest
output there is not yet known.
