# vco bench: at fast, 125 C only codes 0 and 1 reach 5.00 GHz (near the edge, open)

**Seen:** vco bench at fast, 125 C (`signoff sim signoff/ebepll.toml vco --corner fast
--at temp=125`, schematic, merge 1e302b7 with bench commit b792963, 2026-12-21); the run's
staircases and probes finished, and the bench then stopped on a count of codes measured that left
out code 8 (fixed in acf10b3, not run again), so it printed no figure. From its log: code 0 spans
4.863-5.054 GHz over 0.35-1.35 V, code 1 4.817-5.003 GHz, code 2 4.773-4.953 GHz, code 8
4.529-4.684 GHz, code 15 4.289 GHz at 0.35 V; every plateau oscillated (0.39-0.52 V a side).
So the bank's top would read 5.054 GHz (bank_top >= 5.0, met by 54 MHz) and the 5.00 GHz lock
point lies at the top of code 1's window or on code 0, with ~50 MHz left for drift at the hot end.

**Cause:** not analysed here; the fast corner's band sits ~0.9 GHz below the slow corner's -40 C
band (slow, -40 C: 6.166 GHz at the top), so the bank's reach over temperature and corner is the
stack's to rebalance.

**Not fixed:** for the stack's designer; the bench runs again with the fix of acf10b3.
