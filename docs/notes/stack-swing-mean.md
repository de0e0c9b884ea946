# Stack bench: excursions about the whole window's mean read low

**Seen.** benches/stack_swing.py at slow, -40 C (schematic, 2026-12-21): code 15 read 0.3335 V,
with half its peak-to-peak at 0.3393 V.

**Cause.** The tank node's DC settles over about 30 ns from the operating point (3.6 mV short below
the window's mean at 10 ns) while the swing itself settles by 8 ns; the excursions were taken
about the whole window's mean.

**Fix.** Each period's excursion about that period's own mean: code 15 then read 0.3363 V across the
whole window.
