# stack: at ss, 125 C the codes reached only ~69 MHz above their vpreset frequency

**Seen:** run-folder sweep (stand-in i_vco at the bias block's value for the corner, capacitor loads;
schematic, 2026-12-21; codes 0–15 at vctrl 0.35/0.85/1.35 V), with 36 group-A varactors a side and the
1:240 tail: at ss, 1.71 V, 125 °C the usable codes 4–8 reached 69–70 MHz above their 0.85 V frequency
(upper chord 137–139 MHz/V) and 88–95 MHz below it; design review R4 asks ≥ 80 MHz either side. The same
code at the same corner reached 81 MHz above with the first 1:200 tail (4.9 mA), 72 MHz with 5.4 mA.

**Cause:** the swing grows toward high vctrl (the varactors lose less there), and the pair's
capacitance grows with the swing, so part of group A's range is taken back; the more current, the
more swing. Raising va by 60 mV (group A's step further into the window) gave only +2 MHz.

**Fix:** group A 36 → 46 units a side, and the pair 290 → 280 µm to hand the band back the
capacitance: at ss, 125 °C code 7 reaches 85 MHz above and 96 MHz below 0.85 V, the band's top at ff,
125 °C is 5.049 GHz (code 0, 1.35 V), and the steepest point found at ff, −40 °C (code 8, 0.95–1.1 V)
is 260 MHz/V, under R1's 290 (same kind of runs).
