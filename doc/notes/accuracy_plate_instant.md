# Accuracy bench read the plates inside the switch edge

## What failed

The first accuracy runs gave an alpha*Cv swing 1.5 % larger than the dVbe of the same sample, and a
drift of the held alpha*Cv plate of 0.8 mV during every Cv packet, which took 1 % off the Cv packet.
The effective alpha came out 10.26 at tt instead of about 10.0, and bowed by 0.2 to 0.4 % between
-40, 30 and 105 C. The swing also moved by 0.2 % between runs with a 0.5, 1 and 2 ns maximum step,
which looked like a tolerance problem, and a reltol of 1e-5 narrowed it to 0.02 % at one and a half
times the run time.

## Cause

The bench read the plates at the instant phi1e and phi2e crossed 90 % falling, as the packets bench
did then. At that instant the integrator's feedback switch is opening and its gate kicks vg, and the
plates follow vg through their caps. The packets bench met the same cause.

## Fix

The plates are read 2 ns before each crossing, while every switch is still fully on. The alpha*Cv
swing then agrees with dVbe within 0.05 % at -40, 30 and 105 C, the held plate drifts by 20 to 60 uV,
and the typical alpha at trim code 16 is 10.008 at 30 C. Runs with a 1 and a 2 ns step, and with reltol
1e-4 and 1e-5, now agree within 1 uV on the swing, so the bench keeps reltol 1e-4 and a 2 ns step.
