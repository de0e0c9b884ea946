# Stack bench: the swing read too low 6 ns after b0 closed

**Seen.** benches/stack_swing.py at slow, 125 C (schematic, 2026-12-21): code 9 read 0.3358 V,
where the settled swing is 0.3444 V.

**Cause.** 6 ns of settling after b0 closes: the tank's upper peak, about the window's mean, dips
11 mV 4-6 ns after the step and is within 0.6 mV at 12 ns; the check of settling by quarters of the
window could not see a dip that short.

**Fix.** 12 ns of settling after b0 closes, and the swing judged settled by its least peak over the
window's first and last tenth: the same run then read 0.3440 V.
