# bias: the loop that copies VBE/Ra oscillated

**Seen:** `benches/bias.sp` at tt, 27 °C (schematic, 2026-12-21), first cut of the temperature-rising
i_vco (i_vco = 16 u − 9 c, c a copy of VBE/Ra from a second V/R loop built from the core OTA's devices:
lvt pair w 40 l 2, two-unit tail, 15 × 15 µm MIM on its output pc): pc swung 0.94–1.07 V at ~1 MHz for
the whole 6 µs run, i_vco between 21 and 36 µA (324 µA at 0.25 µs), and i_cp and V(na) moved with it
(±1.5 %), so vvar and va never settled within 1 mV.

**Cause:** the loop pc → PMOS → nc (Ra, 134 kΩ, into the pair's ~0.7 pF of gate: a pole near 1.7 MHz)
→ OTA → pc crossed unity near 30 MHz, with only ~2 pF (mostly mirror gates) on pc.

**Fix:** a small input pair (lvt w 8 l 1, ~0.07 pF: the pole at nc near 10 MHz), one NMOS unit of tail,
and ~10 pF of pfet_01v8 gate (3 × 20 × 20 µm) on pc: crossing near 3 MHz. The same bench then reads
i_vco 26.80 µA at the operating point and at 6 µs, and i_cp back on 25.00 µA.
