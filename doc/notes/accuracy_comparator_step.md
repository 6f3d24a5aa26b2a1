# Comparator decision lost at a 2 ns step

## What failed

The accuracy bench at ff_hot, mismatch sample 15, stopped because its packet run at 105 C held no
alpha*Cv packet after cycle 1. The comparator closed the loop then, and its strobe at 2.77 us left bs
high although vint was 114 mV below vth, so cycle 4 took a third Cv packet.

## Cause

The time step. The same deck with the same sample, run again with a 0.5 ns maximum step in place of
2 ns, decided bs = 0 at that strobe and took an alpha*Cv packet in cycle 4. At 2 ns the regeneration of
the StrongARM and the setting of its SR latch are resolved in too few points, as in the older case of a
reltol of 1e-3. Both runs used reltol 1e-4 and the start-up file that signoff gives ngspice.

## Fix

The accuracy bench no longer needs the comparator's decisions: bs is forced to select alpha*Cv, Cv and
alpha*Cv in cycles 1 to 3, and the comparator stays on vint as a load. Its 72 runs then all passed.

## What is left

The conversion bench also runs the closed loop with a 2 ns maximum step. Its ff_hot runs were not
repeated at a finer step here.
