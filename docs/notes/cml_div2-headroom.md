# cml_div2: tails squeezed out of saturation in the first draft

**Seen:** first draft of the cell (mirror units nfet_01v8 1/0.5, clock, data and latch pairs in
nfet_01v8, clock gates biased at vddd − 25 µA × 34 kΩ ≈ 0.95 V), in a run-folder deck that chains
hi → lo as `benches/cml_div2.sp` now does, tt, schematic: the operating point put hi's tail nodes at 0.09 V; the two
cells together drew 1.27 mA instead of 1.8 mA, and lo did not divide (its output crossed at no fixed
rate).

**Cause:** a 1 µm wide unit needs Vgs = 0.86 V at 12.5 µA (narrow-width threshold rise), so the tails
wanted a large Vds to copy it, while the regular-threshold clock pair needed ≈ 0.89 V of Vgs at 0.3 mA:
a 0.95 V clock-gate bias left the tails ≈ 0.1 V.

**Fix:** mirror units 4/0.5 (Vgs 0.72 V at 12.5 µA, inside the 0.5–1.0 V ibias compliance); clock,
data and latch pairs in nfet_01v8_lvt; clock-gate bias raised to vddd − 0.65 V (Rcg ≈ 24.9 kΩ at
25 µA). The tails now sit at 0.34 V (operating point, tt); the tail ratio is 47 units (a little above 46)
because the tails still run at a lower Vds than the diode. Bench `benches/cml_div2.sp`, tt, schematic, after the fix:
i_hi_ma = 1.168, i_lo_ma = 0.622, both cells divide by 2.
