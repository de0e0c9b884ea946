# vco and ilfd benches: the bias block stood in for by its own operating point

**Seen:** the bias block's 79 transistors (its reference, CTAT loop, OTAs and mirrors) sat in every
transient of the vco and ilfd benches, though on a plateau it only holds DC outputs: about half of
each simulated ns went to it.

**Cause:** the benches need the stack's supplies and bias as the real block gives them at the
corner and temperature, not its dynamics: on a plateau its outputs are constant.

**Fix:** `StackRun.bias_op` runs the whole bench circuit with the real block to its operating point
once a run (same corner and temperature) and `standin_lines` puts DC sources at those values in its
place: i_vco sunk from the stack's diode, i_buf and i_div_hi sourced into their diodes, stup held,
vvar and va through the block's own filter elements copied from the cell.

**Checked** (one plateau, 17 ns, measured over its last 4 ns, real block against stand-in in the
same run; run-folder script `standin_x`, commit f7efeda, 2026-12-21, schematic):

| corner, temp | code, vctrl | step | tank GHz | swing V pk | out Vppd | stack / div_hi / outbuf mA | wall |
|--------------|-------------|------|----------|------------|----------|-----------------------------|------|
| tt, 27 C | 6, 0.82 V | 8 ps | 5.00207 / 5.00207 | 0.4798 / 0.4798 | 0.7605 / 0.7606 | 5.6216 / 1.1538 / 4.3859 both | 13.0 / 6.1 s |
| slow, 125 C | 8, 0.85 V | 16 ps | 4.79389 / 4.79388 | 0.3486 / 0.3486 | 0.6061 / 0.6061 | 5.5829 / 0.9630 / 3.6371 both | 7.7 / 4.3 s |

**Limit:** the stand-in holds the bias outputs at their operating point, so a bench that steps
vdda (the vco bench's pushing, push_vdda_mhz_per_v) sees the stack's own pushing without the bias
block's supply rejection, and the start-up bench, which needs the block's dynamics, keeps the real
block. Only these two points were compared; fast and the temperature ends were not.
