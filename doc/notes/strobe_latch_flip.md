# StrongARM outputs swapped late in the strobe

## What failed

The first conversions of the differential channel counted wrong decisions at ff_hot (one, then two
after the integrator changed), and none at tt and ss_cold. In each, bs followed the sign of
vintp - vintn within 0.8 ns of the strobe and changed back 4.7 to 4.9 ns later, while the strobe was
still high. The differences were small (-8, -13 and -29 mV), and each time bs had been 1 before the
strobe.

## Cause

The simulation, not the circuit. A run that saved the comparator's inner nodes showed every node at a
rail from 1 ns after the strobe on (tail, dp, dn and outp at vdd, outn at vss). After a time step of
0.94 ns, outp and outn swapped within the next 0.2 ns, just as tdt_phases began to end the strobe. The
strobe and its complement had moved by 13 mV at most at that instant, which can't flip a latch that has
regenerated. The steps inside the strobe were 0.7 to 1 ns in every cycle.

We reproduced it with a short deck of tdt_phases and tdt_comparator alone, at ff_hot and with the
conversion's settings (reltol 1e-4, KLU, xtrtol 7, 10 ns maximum step, one adc_bridge). The inputs sat
at vdd/3 behind 1 kOhm and 0.5 pF and alternated a large difference (60 mV) with a small one. With
small differences of -4 to -28 mV the deck got 6 of 99 decisions wrong. With a 0.1 ns maximum step the
first 17 of them were right, two of which had flipped at the conversion's settings. A second version
alternated +60 mV, a small negative difference, -60 mV and a small positive one (1 to 30 mV), so that
half of its 199 decisions were close ones that changed bs, and was used to compare settings.

| Settings (ff_hot, 199 decisions) | Wrong decisions | Time points |
|---|---|---|
| conversion's | 15 | 116,290 |
| reltol 7e-5 | 0 | 131,248 |
| reltol 5e-5 | 0 | 145,816 |
| xtrtol 5 | 0 | 130,259 |
| xtrtol 3 | 0 | 152,902 |
| method gear | 0 | 160,573 |

In the full conversion at ff_hot, xmu 0.49 (damped trapezoidal integration) still gave three wrong
decisions.

## Fix

The conversion deck runs at reltol 5e-5 and keeps KLU, xtrtol 7 and the 10 ns step. We took 5e-5
rather than 7e-5 for margin, since 7e-5 removed all 15 flips of the short deck with nothing to spare
that we could measure. The full conversion at ff_hot took 15.7 minutes with no wrong decision, against
13.4 minutes at 1e-4 (method gear 16.6 minutes, reltol 7e-5 14.7 minutes, each with one other
conversion beside it on 8 cores). It counted the same 70 ones, and its expected density and lowest output
moved by 1.3e-6 and 1 mV.
