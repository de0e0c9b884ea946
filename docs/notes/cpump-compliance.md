# cpump: up/down mismatch near the 5 % limit from the sources' output conductance

**Seen:** first schematic of `design/cpump.spice` (plain x4 mirrors, L = 1 um, no replica loop),
`benches/cpump.sp` static sweep of vctrl 0.35-1.35 V, code 4: mismatch_pct 3.94 (tt), 4.34 (slow),
4.80 (fast); the down current fell to 95.6 uA at vctrl = 0.35 V and the up current to 97.4 uA at 1.35 V.

**Cause:** the kit's 01v8 devices lose about 8-10 %/V of drain current between Vds = 0.3 and 1.1 V
even at L = 2 um (a mirror sweep, one unit against its diode, at all three corners). The up and down
sources drift in opposite directions across the window, and the window's ends leave ~0.3 V to a
source, so no cascode fits.

**Fix:** a quarter-size replica (up source and switch on, down source and switch on, meeting at rx)
and a complementary error amplifier that holds rx at vctrl by adding current into the PMOS diode:
the up current follows the down current at the actual vctrl. Same run, final cell: mismatch_pct 0.19
(tt), 0.42 (slow), 0.28 (fast). The replica loop's stability is in `cpump-mismatch.md`.
