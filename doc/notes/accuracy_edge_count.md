# Packet cycles miscounted after an operating point in phase 2

## What failed

At tt, mismatch sample 1, the accuracy bench stopped on a failed measure at 30 C. The instants of
cycle 1 came out before the conversion had started, and every later cycle was taken one cycle early.

## Cause

The packet transients start from an operating point with the clock high. There the run flop of
tdt_phases is bistable, and in that sample it settled at 1, so phase 2 was closed at t = 0 and phi2e
fell once more than the bench counted.

## Fix

Each cycle's instants are now the first falling phi1e and phi2e after its own clock edge, found with a
delay from that edge, so an extra phase at the start adds no edge to the count. The script also checks
that every cycle moved the plates of the packet that its select latch chose.
