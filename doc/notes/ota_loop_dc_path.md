# False crossover in the phi2e loop of ota_loop

## What failed

After a change of the OTA's bias, ota_loop printed a common-mode crossover of 1.95 Hz in the phi2e
configuration at ss_cold and a margin of 261 degrees.

## Cause

In phi2e nothing sets the summing nodes at DC, so the bench joins each output to its summing node by
an inductor. At 1 GH the inductors resonated with the sampling caps and Cint near 4 Hz, inside the
sweep, and the loop gain crossed 0 dB there. The same inductors stalled the time step at the first
edge of the bench's wake-up transient.

## Fix

- The inductors are 1 TH, which puts the resonance below 0.2 Hz, under the sweep from 1 Hz.
- Each crossover is the last fall of the loop gain through 0 dB.
- The inductors are set to 1 uH before the transient, in which the phi2e copy plays no part.
