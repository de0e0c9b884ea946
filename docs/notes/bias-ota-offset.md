# bias: systematic offset of the core OTA

**Seen:** `benches/bias.sp` at tt, 27 °C (schematic): V(na) − V(nb) = 1.03 mV. Each mV of OTA offset
moves every output current by ~1 % (run-folder check with a source in series with the OTA input:
±10 mV gave +9.6 %/−9.9 % at ff, −40 °C). At 125 °C, with the inputs at VBE ≈ 0.54 V, the tail had only
0.12–0.14 V and the offset was 0.35–0.6 mV.

**Cause:** the OTA's PMOS loads ran at half the current density of the mirror they drive, so the diode
side sat ~0.15 V away from pg and the pair saw unequal drain voltages. At 125 °C the input pair's Vgs
leaves the tail near the edge of saturation.

**Fix:** tail and loads at the mirror's own density (2 units a side), which took the offset at 27 °C to
0.05 mV, and a wider input pair (lvt w 40 l 2), which gave the tail 0.15–0.17 V at 125 °C. The tail
later went to 4 units for the start-up (`bias-startup-overshoot.md`), which brought it back to
0.12–0.14 V: offsets are now 0.06–0.08 mV at −40 °C and at tt, 27 °C, and 0.39–0.55 mV at 125 °C over
tt/slow/fast, all inside the measured Icp·R1 spread of ±0.41 %.
