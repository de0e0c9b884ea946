# stack: at ss, 125 C the swing fell to 0.29 V at the bottom of the window

**Seen:** run-folder sweep (stand-in i_vco at the bias block's value for the corner, capacitor loads;
schematic, 2026-12-21; codes 5–10 at vctrl 0.35/0.85/1.35 V), first cut of the temperature-rising
tail (1:200 of 16 u − 9 c, 12/0.75 µm units, 4.88 mA): at ss, 1.71 V, 125 °C the least swing over the
usable codes was 0.296 V (code 7, where it crosses 4.80 GHz near 0.44 V), 0.290 V at 0.35 V, while the
same code reached 0.357 V at 1.35 V.

**Cause:** at the bottom of the window both varactor groups are in accumulation, their largest
capacitance with the kit model's highest series resistance, and the coil's loss grows as 1/f² at the
low end of each code; the oscillator, still short of gm at 125 °C, limits at a smaller swing there.

**Fix:** more current where it is short: i_vco = 16 u − 10 c (a steeper rise with temperature, ~7 %
more at 125 °C than at 27 °C for the same tt current), 24/1 µm tail units (`stack-tail-clm.md`) and
1:240 (5.6 mA at tt). Final sweep of the same kind (codes × 0.35/0.85/1.35 V, 2026-12-21): least swing
0.347 V at ss, 125 °C (code 6, 0.35 V; 0.355 V inside the 0.5–1.2 V that vwin keeps), 0.352 V at ss,
−40 °C; at ss, 125 °C code 6, 0.36 V, with the real bias block, output buffer and CML dividers: 0.347 V.
