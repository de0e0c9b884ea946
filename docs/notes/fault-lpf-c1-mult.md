# Planted fault: the filter's C1 written with mult= (a fault that moves a row of the model)

**The fault** (`tests/faults/lpf_c1_mult.patch`, a deliberate test bug): in `design/lpf.spice` C1
is written `mult=6` where `m=6` was meant. The kit's MIM subcircuit takes `mult` only into its
mismatch term, and ngspice builds a single copy (docs/notes/kit-mult-ignored.md). C1 is then one
31.95 um square, not six (28.65 um before the filter's 1.25x impedance level:
docs/notes/pn-slow-r1-scaling.md). Its row is phase_margin_typ (model bench, tt).

**Re-cut for the scaled filter** (2026-12-23): the sign-off run of a948bbe (run AD) reported the
patch as not applying (its context was the 28.65 um line), an error and no catch. The patch was cut
again against the 31.95 um line; on a patched copy of that commit (run fault_model_tt2, `signoff sim
signoff/ebepll.toml model --corner tt`, 10.9 min wall) lpf_ac.sp read C1 2.073 pF (12.38 pF clean)
and the margin fell to 16.6 deg (53.5 clean, run AD): phase_margin_typ missed. The runs below are
the first cut's.

**Seen** (run fault_model_tt: `signoff sim signoff/ebepll.toml model --corner tt` on a patched copy,
tt, 27 C, extracted stack, other cells schematic, commit 5616617 patched): the bench ran to its end
in 6.3 min wall. lpf_ac.sp read C1 1.672 pF (9.966 pF clean, sign-off run Y); R1 26.43 kOhm and C2
0.052 pF as before. With the zero at 1/(2 pi R1 C1) = 3.6 MHz, above the crossover, the sampled
loop's margin at the four lock points was 15.7-17.4 deg (52.3-53.9 deg clean, run Y), and bw 2.11-2.31 MHz
(1.72-1.94 MHz clean). Rows at tt: phase_margin missed (15.7 deg, at least 50); bw_low, bw_high,
cold_lock (26.9 us) and temp_hold (165 K) still met.

**The waveform behind it:** the model's phase error after a 200 ps step at code 8, 5.00 GHz, with
this run's tables (replayed through benches/pll.py's step_response). It rings at ~2.3 MHz: down to
-161 ps, back up to +64 ps, and within 20 ppm only after 1.93 us (settle_200ps_us). With C1 at
9.97 pF it undershoots once to -68 ps and settles in 0.76 us (0.763 us in run Y).

**Why phase_margin_typ, not phase_margin:** a fault reruns its row at every corner the row holds.
At slow and fast the model bench stops before its loop figures, patched or not (signoff/pending:
phase_margin has no value there). In the faults check of 2026-12-22 (`signoff run
signoff/ebepll.toml --only faults`) the patched copy's phase_margin item read "error: 2 of 3 runs
gave no value" (the bench's BenchError at slow), the 15.7 deg at tt not shown; the clean item is
open for the same reason, and a crash is no catch. phase_margin_typ holds the same 50 deg at tt
alone, as lock_typ does the loop's lock: met at 52.3 deg clean, missed at 15.7 deg under the fault.
It costs one model bench at tt instead of three.
