# ilfd bench: the divider's phase settles within 5 ns of a step

**Seen:** the ilfd bench waited 25 ns after the operating point and after each 0.5 V step of vctrl
before its 100 ns window (sized from the tank's frequency, docs/notes/vco-plateaus.md), a tenth of
its simulated time spent settling. R15 judges the divider's phase, not the tank's last MHz.

**Measured:** the bench circuit (schematic, tt, 27 C, 16 ps steps, bias stood in for; stack of
commit 2a95016; run-folder deck `ix_settle`, 2026-12-21), one transient: code 11 at 0.35 V from the
operating point, then codes 10, 8, 9 (b0 opens, b1 opens, b0 closes), 9 at 0.85 V (a 0.5 V step),
11 at 0.85 V (b1 closes), 11 at 1.35 V, 10 at 1.35 V, 30-35 ns each. The divider's phase to every
second tank edge, averaged over 1 ns, minus its mean over the plateau's last 10 ns (degrees of the
divided clock):

| after | 3 ns | 5 ns | 8 ns | 10 ns | 15 ns |
|-------|------|------|------|-------|-------|
| operating point (code 11, 0.35 V) | -0.17 | -0.18 | -0.23 | -0.03 | -0.01 |
| b0 opens (11 -> 10) | -0.27 | -0.11 | -0.05 | -0.16 | -0.04 |
| b1 opens (10 -> 8) | -0.14 | -0.27 | -0.02 | -0.15 | -0.01 |
| b0 closes (8 -> 9) | 0.28 | 0.11 | 0.15 | -0.11 | -0.02 |
| 0.35 -> 0.85 V (code 9) | -0.04 | -0.03 | 0.00 | -0.04 | -0.04 |
| b1 closes (9 -> 11, 0.85 V) | 1.34 | 0.00 | -0.03 | -0.13 | -0.16 |
| 0.85 -> 1.35 V (code 11) | -0.05 | 0.05 | -0.09 | 0.01 | -0.03 |

From 5 ns on every row lies within the 1 ns averages' noise (about 0.15 degrees at 16 ps). The
code 8 plateau of the time-step sweep (125 ns from its operating point, 0.85 V) read the same: 0.14
degrees at 8 ns, 0.02 at 10 ns.

**Cause:** the ring's stages are clocked latches driven by the tank: the divider follows the tank's
phase within a few divided cycles; the tank's own slow settling after a step (a fraction of an MHz
over 20 ns) moves the divider's phase by hundredths of a degree.

**Fix:** 10 ns from the operating point, 6 ns after a b0 or vctrl step, and the bench judges each
point settled rather than assuming it: a point whose phase moves by more than 0.5 degrees between
its window's first and last tenth (measure.divide's drift_deg), or whose tank moves by more than
1 MHz between the window's halves, is run again with twice the settling, and counted as not
dividing if it still moves. Bit 1 needs more at slow, 125 C: 10 ns after it opens, 15 ns after it
closes (docs/notes/ilfd-b1-close-slow.md).
