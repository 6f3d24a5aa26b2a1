# Select latch flipping in coarse transients

## What failed

In the first packets runs the select latch (then sky130_fd_sc_hd__dlxbn_1, clocked by phi1b) changed
sel when phi1 fell, although bs was steady. The front end then integrated a packet that no decision
had asked for.

## Cause

The transient ran with a 2 ns maximum step. The latch closes on a phi1b edge of about 0.2 ns, and
with that step ngspice resolved the race between the closing pass gate and the keeper wrongly. With a
0.5 ns or 0.2 ns maximum step the same latch held its state. The circuit is not at fault, but any
bench that runs the front end with a coarse step can show select changes that are not real.

## Fix

- The latch is now sky130_fd_sc_hd__dlxtp_1 clocked by phi1 itself, with an inverter for sel_b.
  It holds its state in the same 2 ns run.
- The packets testbench runs with a 0.5 ns maximum step.
- Benches that count select changes inside phi2 should use a maximum step of 0.5 ns or less
  around the phase edges.

## Later: trtol 4 in the accuracy deck's closed loop

The accuracy deck's packet runs were tried at trtol 4 to save an eighth of their time. At ff_hot, mismatch
sample 1, -40 C, the select latch (sky130_fd_sc_hd__dlxtp_1, closed) flipped 35 ns after the strobe of
cycle 5, in the quiet end of phase 2, with bs steady at 0. The steps there had grown to 4 to 6 ns, and the
one that flipped it was 0.76 ns long. The Cv plates then followed the alpha*Cv plates onto the emitters for
the rest of that phase 2, and the bench stopped with "cycle 5 at -40 C selected alpha, but the plates moved
...". The same run at trtol 2 and 3 held the latch, and so did trtol 4 with xmu 0.4.

The deck stays at trtol 2, where no flip has been seen. Any setting that lets the steps grow in the quiet
parts of a cycle needs the same check on the mismatch samples of ss_cold and ff_hot, because the flip shows
only in some of them.
