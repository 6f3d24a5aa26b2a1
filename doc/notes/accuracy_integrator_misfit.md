# Accuracy run stopped on the integrator's fit at ss_cold

## What failed

CI's run of commit 020822d ended with exit code 1 after 3,398 s. One of the 72 accuracy runs, ss_cold
sample 10, gave no value: the integrator's steps at -40 C missed the fit of gain, memory and residue by
354.6 uV, and benches/accuracy.py refuses a fit that misses by more than 200 uV. The other 71 runs and
every other row passed.

## Cause

That tree still had the first-cut tdt_ota, whose common-mode feedback sensed each output with a pair in
weak inversion. Across the integrator's swing both pairs switched over, and the output common mode
followed the differential state by up to 93 mV (doc/notes/ota_common_mode_swing.md). Through the
halves' mismatch a common-mode move becomes a differential step, so the steps of that sample bent with
the state, and no gain and residue fitted all six cycles. The fit limit is the check that caught it; it
was not eased.

## Fix

The common-mode feedback of commit 0fb9795 (followers, a resistive average and a high-gain error
amplifier) holds the common mode within a few millivolts over the whole swing. On commit 993eb8d, the
accuracy bench at ss_cold over samples 1 to 10 (`signoff sim signoff/tokdietherm.toml accuracy --corner
ss_cold --samples 10 -j 4`, 2026-12-26, 8 cores shared with other runs) gave every value. The largest
misfit was 84 uV at -40 C and 19 uV at 105 C, the common-mode error of the packets -7.8 to +2.6 mV,
and the trimmed error 0.80 to 1.28 C.
