# Integrator settling figure held the strobe's kick

## What failed

At the crossings the integrator bench gave settle_error_ppm of 10,000 to 25,000 against the OTA's
budget of 1e-3 in 400 ns. The project's corners gave the same, 15,000 to 29,000 (tt, ss_cold,
ff_hot), so it was not a crossing effect.

## Cause

The bench compared vint 400 ns into phi2 with vint at the end of phi2e. The strobe fires between the
two, 35 ns before phi2e opens, and its kick on vint had not decayed by then. The figure was the kick's
residue, not linear settling.

## Fix

The bench now compares vint 400 ns into phi2 with its value 5 ns before the strobe, which is the
settling that the budget speaks of, and prints the kick's residue at the end of phi2e as
kick_residue_mv on its own. Linear settling is 160 to 880 ppm at the corners and 31 to 880 ppm at the
crossings. The residue is -1.4 to -4.2 mV on vint at every case. It is the term that stays in the
packet error (packet_settle_measurement.md) and in the supply shift (supply_shift.md), and it has no
budget of its own yet.
