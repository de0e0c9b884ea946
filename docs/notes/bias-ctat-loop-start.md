# bias: i_vco ran at twice its value for the first microseconds

**Seen:** `benches/stack_powerup.sp` at tt, 27 °C (schematic, 2026-12-21): with the start-up boost on,
the stack's diodes took 405 µA at 0.45–0.5 µs against 8 × 24.2 µA; `benches/bias.sp` then showed
i_vco's boost at 411 µA at 0.35–0.45 µs, settling to 195 µA only by ~1 µs.

**Cause:** the VBE/Ra copy's OTA has one NMOS unit of tail (~3 µA) to slew the ~11 pF on its output pc
(the compensation that keeps it stable, `bias-ctat-loop.md`) down from vdda: ~3 µs. Until then the
c copies are off and i_vco = 16 u, twice its value. A first fix tied pc to pg through an nfet while
the core's start-up pull-down is on; with its source at ~1.2 V the nfet stayed off.

**Fix:** a pfet (gate yb, the inverse of the start-up gate ys) ties pc to pg while the core starts,
so pc is released near its own point; the core's start-up pull-down doubled (w 0.7 → 1.4 µm at l 4)
for the added ~11 pF. Same bench: boost 197 µA at 0.35–0.45 µs and 192 µA at 1 µs (8.0 × 24.2 µA),
start 171 ns (205 ns before), i_cp's start-up peak 37.5 µA (1.5 ×).
