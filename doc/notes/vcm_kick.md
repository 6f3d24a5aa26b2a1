# Comparator kick on vcm moved charge onto Cint

## What failed

With the summing switches gone, the supply bench at tt and 30 C still showed the reading move by
0.60 C from 1.62 to 1.98 V. With the comparator replaced by a 30 fF load the shift was 0.1 C.

## Cause

The StrongARM compared vint against vcm, the OTA's own reference. Every strobe kicked vcm, whose
divider and 4.1 pF recover with a time constant of about 0.85 us. The virtual ground therefore
differed between the end of phi1e, where the caps store the offset, and the end of phi2e, and
(Cs + Csum) times that difference landed on Cint each cycle. The kick grows with vdd.

## Fix

The comparator takes its threshold vth from a divider of its own in tdt_integrator (six 160 kOhm
segments and 0.5 pF, about 1.9 uA more). A kick now moves only the comparator's threshold by a few
mV, which the loop absorbs. The shift at tt and 30 C fell to 0.04 C in the bench with bs forced.

## Later

With the fully differential readout the comparator compares vintp with vintn, its kick reaches both
inputs alike, and the vth divider is gone. vcm now feeds only the common-mode feedback of tdt_ota.
