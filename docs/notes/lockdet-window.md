# lockdet: a clean window too narrow with two delay cells

**Seen:** `benches/lockdet.sp` (pfd + lockdet, schematic), tt: with two sky130_fd_sc_hd__dlygate4sd3_1
in each sampling path (0.76 ns), a feedback edge 300 ps early read unclean (lk_fb_early_300ps = 0,
while the aligned case and 300 ps late read 1). The dn pulse ended 28 ps after the delayed feedback
edge had clocked its flip-flop.

**Cause:** dn ends at the reference edge plus the detector's own delay (~150 ps) plus its reset
(~210 ps), so the clean window is the sampling delay less ~0.36 ns less the flip-flop's setup: about
±0.3 ns with 0.76 ns, too close to the offsets a loop sees while it settles. The same bench also
showed a bench fault: one reference buffer drove all five cases, so its slower edge skewed the
early and late cases apart; each case now has its own buffer.

**Fix:** three dlygate4sd3_1 in each path (~1.25 ns at tt, 1.05 ns at slow, 0.92 ns at fast from
`benches/probes/delay_cells.sp`); the window is about ±0.8 ns. It stays short of the railed case: a
loop railed 0.3 % off walks through ±0.8 ns in ~85 reference cycles (~42 logic clocks), fewer than
the 64 clean cycles that assert lock. After the fix, `benches/lockdet.sp` reads 1, 1, 1, 0, 0 for
aligned, 300 ps late, 300 ps early, 1.5 ns late, 1.5 ns early at tt, slow and fast (schematic).
