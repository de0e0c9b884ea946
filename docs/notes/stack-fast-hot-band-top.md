# stack: the band's top fell under 5.0 GHz at ff, 125 C with the larger tail

**Seen:** run-folder runs (stand-in i_vco at the bias block's value, capacitor loads; schematic,
2026-12-21), code 0 at vctrl 1.35 V, ff, 1.89 V, 125 °C: 4.975 GHz with the first 1:200 tail (7.1 mA),
4.964 GHz at 7.3 mA; bank_top asks ≥ 5.0 GHz.

**Cause:** the temperature-rising tail gives ~1.4× tt's current at ff, 125 °C, and the pair's
capacitance grows with current and swing: −50 to −75 MHz/mA at 125 °C on this stack.

**Fix:** pair 310 → 290 µm: 5.077 GHz in the same run, the bottom at ss, −40 °C (code 15, 0.35 V)
4.589 GHz (4.559 before), and the swing at ss, 125 °C, code 8, 1.35 V unchanged (0.343 V against
0.341 V): a smaller share of the tank for the pair, whose gm the current makes up.
