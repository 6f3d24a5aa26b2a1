# Outputs dip while the plates switch

## What failed

In the first supply runs of the fully differential integrator at ss_cold and -40 C, an output fell
to 0.289 V for a few nanoseconds at the start of phi1, against 0.29 V at ss_cold throughout every
phase. The integrator bench at tt showed a dip to 0.235 V.

## Cause

A Cv bottom plate that switches moves its summing node at once, while alpha*Cv still sits behind the
emitter resistance (about 7 kOhm and 2.5 pF, a 16 ns time constant). For those nanoseconds the
node carries only Cv, the unused trim units, the summing-node cap and the OTA's gates, about
1.4 pF, so a 0.2 pC packet kicks it by about 0.15 V. The output follows the node through Cint in
phi2e and through the switch in phi1e, before the OTA can answer.

The integrator bench's stand-in front end let the unselected cap float through phi2, which took
2.5 pF more off the node and tripled the kick.

## Fix

- The summing-node cap is 1 pF a side (0.66 pF before), and Cint is 1.5 pF, so that a Cv step at
  -40 C is 0.14 V a side and the outputs start each phase nearer vcm.
- The input pair is twice as wide, which keeps the integrator's settling within its budget despite
  the larger summing-node cap.
- The stand-in front end holds the unselected cap at its phase-1 level, as tdt_frontend does.

The supply bench at ss_cold and -40 C now gives a lowest output of 0.33 V.
