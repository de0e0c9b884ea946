# pfd: gain bump through zero offset

**Seen:** `benches/pfd.sp`, schematic, draft with rst = NOR of the registers' `yb` nodes:
up minus dn was monotonic with no dead zone, but its slope through zero (±10 ps) was
gain_zero = 1.115 (tt), 1.139 (slow), 1.112 (fast), transfer_dev_ps = 6.9 / 11.2 / 5.4; the
pulse was 220 ps at zero offset and 201–213 ps at ±500 ps.

**Cause:** the NOR's two series pfets were driven by the slow falling `yb` nodes. When both edges
arrive together both pfets turn on partly at once and the gate is slower than when one input has
long settled, so the pulse widens near zero offset. The stack also charged its middle node only
when the up edge came first, so the pulse was longer for fb-first than for ref-first.

**Fix:** the reset is a NAND (series nfets, 2 µm) on `yb1`, the inverter outputs inside each
register, whose edges are sharp, then an inverter to rst.

**Now:** gain_zero = 1.055 (tt), 1.067 (slow), 1.051 (fast); gain_wide (±500 ps) 1.003–1.007;
transfer_dev_ps ≤ 3.7; `benches/pfd.sp`, schematic.
