# cml2cmos bench: measuring before the input coupling had settled

**Seen:** with 24 input cycles and output cycles 8–18 measured, `benches/cml2cmos.sp` (schematic)
read f_out 624.14 MHz instead of 625 at slow and a duty 1.1 points high (50.9 % against 49.7 %
once settled).

**Cause:** the operating point charges the coupling capacitors to the input's low level; the gates'
common mode then settles with a time constant of ~5 ns (61 kΩ bias resistors, ~80 fF), and the
edges were still drifting through the window.

**Fix:** 40 input cycles, output cycles 28–38 measured. Cycle by cycle from the operating point the
duty is within 0.3 % of its final value after 20 ns and within 0.1 % after 30 ns (tt);
f_out now reads 625.00 MHz at tt and fast and 624.99 at slow.
