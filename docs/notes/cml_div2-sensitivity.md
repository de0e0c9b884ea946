# cml_div2: too little input margin at the fast corner, hot

**Seen:** input sensitivity sweep of the hi → lo chain (source amplitude per side through 500 Ω, a
grid of frequencies and amplitudes, schematic) with latch pairs 6/0.15 and data pairs 8/0.15: at
ff, 1.89 V, 125 °C, res low, hi needed 0.14–0.16 V peak at 2.3–2.6 GHz, against the 0.15 V floor
that the ILFD may give; tt needed 0.08 V. With no clock the divider ran by itself at 4.3 GHz (tt),
so the band sat far below its sensitivity minimum.

**Cause:** a latch pair weaker than the data pair and a light output node made the divider fast and
eager to free-run; at low input frequency a free-running divider needs a large clock to be held to
f/2, and ff with low res_high_po (shorter RC) and hot devices moved it further away.

**Fix:** latch pairs 16/0.15 (stronger regeneration, more output capacitance), clock pair trimmed to
10/0.15 for less input load, loads 1.28 kΩ. Same sweep after the fix, the committed cell: at
2.3–2.6 GHz hi and lo divide from 0.08 V peak at ff, 125 °C and from 0.03–0.06 V at every other
corner and temperature run (tt, slow, fast at their own temperatures and at the other end of the
range); with no clock the divider free-runs at 2.26 GHz (tt), 1.92 GHz (slow), 2.65 GHz (fast).
