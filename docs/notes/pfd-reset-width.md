# pfd: reset pulse too long

**Seen:** `benches/pfd.sp` at tt, schematic, first draft of `design/pfd.spice`: reset_ps = 336.6
(limit 150–300 ps at every corner). Internal crossings at tt showed where the time went: output
rise to NAND 44 ps, three delay inverters 108 ps, rst to x 31 ps, x to yb 52 ps, yb to output fall
103 ps.

**Cause:** the reset was taken from the loaded outputs (≈ 17 fF each) through a NAND and a
three-inverter delay chain, so the loop that sets the pulse held two slow output stages and the
chain. The logic in the loop alone was already near the limit; the chain was not needed.

**Fix:** the reset is sensed on the registers' internal `yb1` nodes (the sharp copy of each output
before its output inverter) by a NAND and one inverter; no delay chain. The rst driver's size trims
the pulse. An RC delay (res_high_po, MIM) was not used: in a kit corner probe (schematic, run folder)
R and C both moved +15 % at slow and −13…−15 % at fast, a spread of 1.8:1, wider than the gates'.

**Now:** reset_ps = 165.5 (fast), 208.0 (tt), 263.0 (slow), 278.2 (ss 1.71 V at −40 °C), 176.0
(ff 1.89 V at 125 °C); `benches/pfd.sp`, schematic.
