# Loop bench: the transistor pass at fast never left its operating point with KLU

**Seen:** the sign-off run of commit a50304a (clean clone, 2026-12-21, schematic): the loop bench at
fast (ff, 1.89 V, -40 C) started its transistor pass (loop_main.sp, `.options klu`) at 12:07 and had
printed nothing more 23 minutes later; its log ended at "Warning: source stepping failed / Note:
Transient op started", after "singular matrix: check node xtop.xstack.xvbp.p2" and the varactor
model's "out of range for cosh" lines. tt and slow passed the same step in the same run.

**Cause:** the pass's first operating point, with the filter's `.ic` on vctrl and nz, failed gmin
and source stepping under KLU, and ngspice fell into its transient operating point (10 us of
pseudo-transient by default), which the bench sees only as a silent process. The same deck's first
40 ps, cut from that run folder and run alone (2026-12-21): with KLU the same failure and the
transient operating point; with the default solver the operating point converged in 10 s. A plain
`op` (no `.ic`) converged under both in 9-10 s.

**Fix:** the pass runs the default solver first and KLU only where the default one failed
(`PASS_SOLVERS` in benches/pll.py). KLU had been ~15 % faster a step at tt; the pass costs about a
minute more there.
