# ilfd bench: two points run on codes already decided outside the band

**Seen:** `signoff sim signoff/ebepll.toml ilfd --corner slow --at temp=125` (schematic, commit
d5ec064, 2026-12-21, run folder `build/ilfd_slow_125b`): code 11 was run at 0.35 V although its
1.35 V end (4.695 GHz) already put its band below 4.70 GHz, and code 2 at 1.35 V (its own
transient, 110 ns) although its 0.35 V end (5.123 GHz) put its band above 5.10 GHz: two points of
100 ns that no row needs.

**Cause:** `IlfdBench.touching` compared the plateau's frequency, a numpy float, and tested the
result with `is False`; numpy's False is not Python's, so a decided end read as undecided.

**Fix:** the comparisons made plain bools; a test feeds numpy frequencies and asks for `False`.
