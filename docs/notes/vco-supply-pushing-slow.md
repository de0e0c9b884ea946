# vco bench: at slow, 125 C the supply pushes the frequency by -226 MHz/V through the tail

**Seen:** vco bench at slow, 125 C (`signoff sim signoff/ebepll.toml vco --corner slow
--at temp=125`, schematic, merge 1e302b7, 2026-12-21), at the 5.00 GHz lock point (code 5,
0.876 V): `push_vdda_mhz_per_v` = -226 (vdda +-20 mV for 12 ns each). The stack's supply current
moved with vdda: 5.677 mA at +20 mV, 5.524 mA at -20 mV (3.8 mA/V), and `ktail_mhz_per_ma` = -62.4
at the same point, so the tail's current change alone gives -238 MHz/V. At slow, -40 C the same
bench read -72.5 MHz/V (ktail -38.6 MHz/mA); at tt on the stack before the temperature-rising tail
(stack of commit f5d19a1) -36 MHz/V at 125 C and -75 MHz/V at -40 C.

**Cause (inferred from those figures):** the tail's gate follows vdda at these time scales (its
filter capacitor and its gate capacitance sit to vdda), so the current moves with the tail's
drain-source voltage; with ~5.6 mA at 1.71 V and 125 C the tail sits near the edge of saturation
(the stack's own comment gives ~0.3 V across it), where its output resistance is low
(~260 Ohm from the figures above).

**Not fixed:** a figure for the stack's designer and for the phase-noise bench (design review R13:
supply noise times the pushing); no row reads it.
