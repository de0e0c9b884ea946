# cml_div2: the bench's fixed bias current read lo's swing high at res high

**Seen:** `benches/cml_div2.sp` as it stood on commit 7c5a79d, run from the crossings configuration
(`signoff sim benches/crossings/crossings.toml cml_div2 --corner C`, 2026-12-21, schematic):
swing_lo_v = 0.422 (tt), 0.474 (slow), 0.367 (fast), 0.467 (slow_cold), 0.358 (fast_hot_lv), 0.338
(ss_rc_low), 0.498 V (ff_rc_high), against the 0.30-0.45 V a side that cml2cmos takes (its header).
Both dividers divided by exactly 2 at every corner. The swing followed the corner's resistors, not
its transistors: high at every res-high corner (slow, slow_cold, ff_rc_high), low at every res-low one.

**Cause:** a bench fault, not the cell's. The cell's swing is I_tail × R_load with R_load in
res_high_po, and it holds over corners only because the bias block's currents are V/R on the same
resistor (design/bias.spice: i_cp 21.0 µA at slow against R1 31.40 kΩ, Icp·R1 within 1 %, README).
The bench fed a fixed 25 µA (12.5 µA to lo), so at res high the tails kept their tt current while the
loads grew by ~19 %.

**Fix:** the bench's bias stand-in follows the resistors as the bias block does: 1 V across a
res_high_po of R1's geometry (w 0.69 l 55), its current copied ×0.66075 into hi and ×0.330375 into lo
(25 and 12.5 µA at tt, as before). The cell is unchanged. Same runs, same day, after the fix:

| corner | swing_lo_v | swing_hi_v | i_hi_ma / i_lo_ma | ratio hi / lo |
|---|---|---|---|---|
| tt | 0.422 | 0.628 | 1.168 / 0.622 | 2 / 2 |
| slow | 0.397 | 0.572 | 0.976 / 0.519 | 2 / 2 |
| fast | 0.436 | 0.662 | 1.396 / 0.747 | 2 / 2 |
| slow_cold | 0.430 | 0.650 | 1.037 / 0.557 | 2 / 2 |
| fast_hot_lv | 0.392 | 0.566 | 1.276 / 0.680 | 2 / 2 |
| ss_rc_low | 0.385 | 0.551 | 1.286 / 0.688 | 2 / 2 |
| ff_rc_high | 0.446 | 0.653 | 1.052 / 0.564 | 2 / 2 |

Every swing now lies in 0.30-0.45 V; ff_rc_high (ff, 1.89 V, −40 °C, res and cap high) is the
closest, 4 mV under the top. The stand-in takes the bias block's output as exactly V/R at a constant
V; the bias bench's own Icp·R1 spread over tt, slow and fast (2.623-2.644 V, README) is under 1 %.
