# Supply bench run length

The supply bench runs core, front end, integrator and comparator in their own loop at 1.62 V and then at
1.98 V, and takes the density from the mean sizes of the two kinds of differential step (benches/supply.sp,
benches/supply_figures.py). CI runs it at three corners and three temperatures. With 26 us at each supply a
case took 4.4 to 5.4 minutes, two cases at a time on 8 cores shared with other runs, and the nine took 43
CPU-minutes. We shortened the run and kept its numerical settings (reltol 1e-4, 2 ns maximum step,
doc/notes/ci_time_limit.md).

## What the length does to the figures

The run has a run-in (run rises, then rst_int holds Cint for about two cycles) and then the integrating
cycles. A shorter run gives the same waveform up to its end, so the effect of fewer cycles was read off the
long runs by cutting their files. The run-in was shortened by 1 us in a run of its own (run at 0.2 us and
rst_int released at 2.2 us, in place of 1.2 and 3.2 us). Every run here is on the tdt_ota of commit 0fb9795
and the extracted core, and every figure is taken as benches/supply_figures.py now takes it, from the second
packet after the release of rst_int.

| Case | 26 us, 22 steps | cut at 20 us, 16 steps | 1 us less run-in, 19 us, 16 steps | 1 us less run-in, 17 us, 14 steps |
|---|---|---|---|---|
| tt, -40 C | 0.011 C, 0.0733 % | 0.011 C | 0.019 C | 0.002 C, 0.0733 % |
| tt, 30 C | 0.024 C, 0.0418 % | 0.015 C | 0.013 C | 0.017 C, 0.0418 % |
| tt, 105 C | 0.025 C, 0.0313 % | 0.020 C | 0.008 C | 0.007 C, 0.0313 % |
| ss_cold, -40 C | 0.107 C, 0.0807 % | 0.114 C | 0.112 C | 0.137 C, 0.0804 % |
| ss_cold, 30 C | 0.008 C, 0.0433 % | 0.005 C | 0.002 C | 0.007 C, 0.0432 % |
| ss_cold, 105 C | 0.002 C, 0.0303 % | 0.002 C | 0.009 C | 0.037 C, 0.0303 % |
| ff_hot, -40 C | 0.039 C, 0.0696 % | 0.038 C | 0.071 C | 0.054 C, 0.0696 % |
| ff_hot, 30 C | 0.034 C, 0.0375 % | 0.032 C | 0.021 C | 0.028 C, 0.0373 % |
| ff_hot, 105 C | 0.004 C, 0.0280 % | 0.000 C | 0.005 C | 0.002 C, 0.0281 % |

Each cell gives shift_c and, where shown, the change of QR1's current over the supply range. The readout
current moved by at most 0.0003 % of its change in any column, so the core has woken well before the first
step that counts. The shift moved by up to 0.009 C at 20 us, 0.032 C at 19 us and 0.035 C at 17 us. Cut at
15 us (12 steps) it moved by 0.133 C at ss_cold and 105 C.

## Why the shift scatters

The steps of one kind are not all equal. At ss_cold and 105 C a Cv step that follows a Cv step is 1.5 to
2.3 mV larger than one that follows an alpha step (of about 190 mV), and the steps drift by a few tenths of
a millivolt with the state. The comparator takes its own sequence at each supply, so the two runs average
different mixes, and one step more or less can move the shift by a few hundredths of a degree, or by a
tenth at an unlucky end. Every window of a given number of steps out of the nine long runs, against the
whole run:

| Steps in the window | Windows | RMS change | Largest change |
|---|---|---|---|
| 8 | 135 | 0.039 C | 0.135 C |
| 10 | 117 | 0.029 C | 0.101 C |
| 12 | 99 | 0.020 C | 0.077 C |
| 14 | 81 | 0.019 C | 0.067 C |
| 16 | 63 | 0.018 C | 0.063 C |
| 18 | 45 | 0.015 C | 0.053 C |

Below 14 steps the scatter grows fast, so the bench now runs 17 us with the shorter run-in. A fit of the
steps with the memory of the previous packet, as the accuracy deck makes, was not taken: near a density of
one half the packets alternate, and there the fit can't tell the memory from the gain.

## The window

The script used to drop the first two steps counted from the first end of phi2. In some runs (four of the
eighteen files of each set) the phase generator gives one phase at power-up, before run rises, and there the
window started one cycle earlier, so the two supplies of a case could average different cycles. The deck
now writes rst_int, and the script counts from the phase in which it falls.

## Run time

The nine cases of the 17 us bench took 158 to 218 s each (15.8 minutes, 29 CPU-minutes), against 266 to
325 s each (23.5 minutes, 43 CPU-minutes) for the 26 us bench on the same tree an hour earlier, both two at
a time on 8 cores shared with other runs: a third less.
