# phi2e hold too short at slow transistors with low resistors

## What failed

At the crossing of ss transistors with low res and cap, 1.62 V and -40 C, the phases bench gave
phi2e only 26.4 ns closed after the strobe fell, against the 30 ns that tdt_phases is drawn for. At
the project's three corners the hold was 34 to 37 ns, and at ff with high res and cap, 105 C, it was
49 ns.

## Cause

The hold is the ramp of a 270 kOhm res_high_po section into an nfet gate. The gate load was chosen
so that the slow gates at ss_cold are offset by the nfet's longer depletion, which only holds while
resistor and transistors move together. With low res at ss the resistor is about a fifth shorter and
nothing makes up for it.

## Fix

The hold resistor is now 330 kOhm. The phases bench gives 31.4 ns at the same crossing, 41 to 45 ns at
tt, ss_cold and ff_hot, and 60 ns at ff with high res and cap, 105 C. phi1 loses at most 11 ns of its
440 ns. The row phases_strobe_hold (at least 30 ns) now runs at the project's corners, and
`make crossings` holds the same row at the crossings.
