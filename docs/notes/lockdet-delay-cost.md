# The loop's transient was too slow for a corner in CI

**Seen:** the loop bench's first transistor pass at tt (`benches/loop/loop.sp` through
`benches/pll.py`, schematic) held 0.2 µs in 449 s: 50,903 steps of ≤ 4 ps at 8.8 ms a step,
3.4 Newton iterations each. The main pass (release plus the first microsecond that model_match
compares) would have taken about 45 minutes a corner, over the 30 minutes a corner of the
specification. Runs of 10 ns of the same deck with one block removed at a time (a timing probe, not a
design): 16.9 s whole; without the pump 11.5 s; without the lock detector 13.3 s; without the ten
control-input buffers 16.0 s; without the bias block 17.7 s (its devices sit still and are bypassed).

**Cause:** every device whose terminals move is evaluated at every 4 ps step. The lock detector's
two kit delay chains (three sky130_fd_sc_hd__dlygate4sd3_1 a path, 24 transistors) toggle every
reference cycle; the pump's ~89 devices all see the control voltage's ripple from the varactor wells.

**Fix:** the lock detector's delay is an inverter, an RC of res_high_po and MIM, and an inverter, 4
transistors a path (1.12 / 1.16 / 0.97 ns at tt / slow / fast, `benches/lockdet.sp`); the static control
inputs go through sky130_fd_sc_hd__buf_1 (4 transistors) instead of buf_2 (6). KLU
(`.options klu`) was ~20 % faster but failed the first time step of the tuning deck ("timestep too
small" at the varactor's internal node, where the default solver goes on), so the decks keep the
default solver. The pump's second cut, 37 MOSFETs against the first cut's ~89, replaced the
first (notes `cpump-*`).
