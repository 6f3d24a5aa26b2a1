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

## First fix

The accuracy bench stopped needing the comparator's decisions: bs was forced to select alpha*Cv, Cv and
alpha*Cv in cycles 1 to 3, and the comparator stayed on vint as a load. Its 72 runs then all passed. The
loop was closed again later, with the fix below.

## What is left

The conversion bench also runs the closed loop with a 2 ns maximum step. Its ff_hot runs were not
repeated at a finer step here.

## Again, with the loop closed

The packet runs were closed again so that the integrator's residues come from the channel's own
decisions (doc/notes/model_block_runs.md). At ff_hot, mismatch sample 11, 105 C, the first strobe
after the reset set bs to 1 with vint 172 mV above vth, and 4.8 ns later, while the strobe was still
high and the integrator took the strobe's kick, one step of 0.2 ns flipped the StrongARM's outputs and
the SR latch, so bs fell to 0 and cycle 2 took alpha*Cv. The same deck, run again with the start-up file
that signoff gives ngspice, did it again; with trtol=1 for the packet runs, and nothing else changed,
bs stayed at 1 and the four cycles took alpha*Cv, Cv, Cv and alpha*Cv. The packet runs keep trtol=1,
and the bench fails a run whose decision goes against vint - vth by more than 50 mV, the comparator
run's search limit. Without the start-up file ngspice read the same sample to another operating point
(the core woke from en at 105 C), and the case did not arise.
