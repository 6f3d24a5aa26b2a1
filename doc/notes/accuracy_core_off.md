# Readout pair taken from a core that was off

## What failed

The accuracy bench at ff_hot, mismatch sample 1, stopped with "core off at 90 C". Its `.dc temp`
sweep of the readout pair had fallen into the zero-current state of tdt_core from 90 to 105 C: Vbe of
QR1 came out 0.29 to 0.25 V and dVbe 0.85 of kT/q ln 8. An operating point of its own for each of
those temperatures, steered by the nodesets on pgate and the emitters, landed in the same state.

## Cause

The start-up holds no DC state, so the zero-current solution of the core is as valid as the running
one. At ff_hot the leakage into the start-up's sense node is enough to keep the kick off in that
solution. A transient wake-up from en always reaches the running core.

## Fix

- A readout point whose dVbe is off kT/q ln 8 by 10 % or whose Vbe is off its trend by 0.1 V is taken
  again from a 6 us wake-up from en at that temperature, with the clock stopped, averaged over its last
  microsecond.
- A packet transient whose operating point has the core off is run again after the same wake-up, with
  every edge of the run later by 6 us.
- The script checks every point again and fails the run if any is still off.

Both paths were first tried with the headers and netlists of that run in ngspice outside signoff, which
draws another sample without signoff's start-up file. Forced at 100 C, the woken readout point came within
7 uV (Vbe) and 8 uV (dVbe) of the swept one, and a packet run at 105 C whose operating point was off took
the wake-up by itself, its emitters within 4 uV of the sweep. In the 72 runs of `make accuracy-samples` the
wake-up took 12 readout points at 85 to 105 C and five packet runs at 105 C, in ff_hot samples 1, 7, 9
and 11 and in tt sample 11, and every one of those runs passed its checks.
