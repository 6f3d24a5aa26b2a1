# OTA output common mode off vcm

## What failed

The first cut of the fully differential tdt_ota put its output common mode 32 mV above vcm at tt.
At ss_cold the common-mode feedback did not work at all and the outputs sat 90 mV above vcm.

## Cause

- The continuous-time feedback corrects the common mode by steering a quarter of the folding sinks.
  The common-mode error is the mismatch between the current that the outputs need and the current
  that the feedback delivers at balance, divided by the feedback's transconductance (about 30 uS).
  A mismatch of 1 uA is therefore 30 mV.
- The references were plain diodes at a Vds of 0.6 V (NMOS) and 1.1 V (PMOS), while the sinks sit
  at 0.13 to 0.23 V and the sources at 0.19 to 0.36 V. The sinks ran 6 % short of their ratio.
- Single-finger reference devices carry about 10 % more (nfet) or less (pfet) current per finger
  than the multi-finger mirror devices at the same bias, a layout effect of the kit's models.
- The sense pairs were pfet_01v8 with their gates at vcm and their wells on vdd. At ss_cold that
  left their tails 19 mV of Vsd.

## Fix

- Every reference sees the Vds of the devices it sets: the NMOS references through a cascode biased
  like the output cascodes, the PMOS ones (the tail diode, the fixed-sink reference and the
  feedback tails) through a cascode on vbp.
- Every mirror device and its reference have two fingers or more.
- The sense pairs are pfet_01v8_lvt in wells of their own, tied to their sources.
- The input pair is twice as wide (W = 160 um), which lowers its Vsg and leaves the tail about
  0.15 V of Vsd at ss_cold. The tail's own Vds is the error that remains.

ota_loop now gives cm_error_mv of 1.2 mV at tt, -3.8 mV at ss_cold and 3.2 mV at ff_hot.

## Later

The two sense pairs switched over at the integrator's full swing, so the common mode followed the
differential state. They were replaced by followers, a resistive average and a high-gain error
amplifier (doc/notes/ota_common_mode_swing.md).
