# vco bench: every group transient stopped once on a step landing on an edge

**Seen:** `signoff sim signoff/ebepll.toml vco --corner tt --at temp=27` (schematic, commit 2a95016
with the redesigned stack, 2026-12-21; run folder `build/vco_tt27_new`): each of the eight group
transients (55 ns, 8 ps steps) stopped at 28 ns with "Timestep too small; time = 2.8e-08, timestep
= 1e-23: trouble with node vb0#branch" and ran again with its edges shifted (stackrun.run_steps'
retry), so each cost about 1.5 times its 20 s. The bench took 5.94 minutes (645 simulated ns).

**Cause:** the plateaus are whole or half nanoseconds long, so every stepped edge falls on a
multiple of the 8 ps step; ngspice's step lands within rounding of the source's breakpoint and
shrinks to nothing.

**Fix:** `run_steps(first_shift_s=...)`: the vco and ilfd benches shift the edges by fractions of
half a step (a different fraction each edge) from the first attempt on, the shift that ran every
retry; the measuring windows keep their places (a shift of at most 4 ps against settling of 6 ns or
more). The same bench with the fix (`build/vco_tt27_b`, commit f7efeda): no group run stopped, 3.81
minutes (docs/notes/vco-ci-time.md).
