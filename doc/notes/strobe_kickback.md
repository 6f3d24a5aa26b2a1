# Comparator kickback lands on Cint unless phi2 waits

## What failed

With the strobe high from 5 to 35 ns after phi2e falls and phi2 falling 15 ns after phi2e, every packet in the integrator testbench came out about 8 mV (8 fC on Cint) high at tt, with the first comparator (a 24 um input pair). The error did not depend on the packet.

## Cause

Each evaluation kicks charge into both comparator inputs (14 to 43 fC with the present 48 um pair, ss_cold to ff_hot). vint sits on a light node while phi2e is open and vcm has a 200 kOhm, 4.1 pF source. When phi2 opens before the OTA has pulled vint and ninv back, nci freezes a disturbed value. The reset kick at the strobe fall then arrives in phi1, when nothing can undo the first one.

## Fix

Both strobe edges must fall inside the hold window, and the OTA needs time after the second edge. The testbench uses:

| Edge | Time after phi2e falls |
|---|---|
| strobe rises | 5 ns |
| strobe falls | 15 ns |
| phi2 falls | 50 ns |

With this timing the error drops to about 1 mV a packet, which is the switch charge injection. The hold configuration settles with a crossover of 16 to 27 MHz, so 35 ns after the strobe falls is about ten time constants. tdt_phases must keep the strobe short and hold phi2 at least 30 ns after the strobe falls.

## Later

With the summing switches removed (see supply_shift.md), Cint is opened by phi2e itself. tdt_phases
now fires a 5 ns strobe 3 ns after the clock falls, while phi2e still holds Cint in feedback, keeps
phi2e closed after the strobe falls (41 to 45 ns at the three corners since the hold resistor went to
330 kOhm, see strobe_hold_low_res.md), and opens phi2 3 to 6 ns after phi2e (phases
bench, schematic, all three corners). The kick on vcm is taken away by the comparator's own
threshold divider (see vcm_kick.md).
