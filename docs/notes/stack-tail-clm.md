# stack: the tail lost ~11 % of its current at the slow corner

**Seen:** run-folder runs of the stack with i_vco as a stand-in current at the bias block's value for
the corner and capacitor loads (schematic, 2026-12-21), tail 200 × 12/0.75 µm: at ss, 1.71 V, 125 °C
4.88 mA against 200 × 27.4 µA = 5.48 mA, with 0.30 V across the tail. A DC deck of the mirror alone
(run folder, same diode current) gave at Vds 0.31 V: 4.91 mA for 12/0.75, 4.93 for 16/1, 5.12 for 24/1.

**Cause:** the diode sits at Vsd ~0.8 V and the tail at 0.25–0.35 V at 1.71 V: channel-length
modulation at L = 0.75 µm and the unit's saturation voltage (W/L = 16) take the difference.

**Fix:** 24/1 µm units (W/L = 24, L = 1): ~6 % short at the same point. The gate grows to ~47 pF, which
the start-up boost slews (`stack-tail-start.md`) and which lowers the tail filter's noise.
