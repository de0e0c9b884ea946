# vwin: thresholds low and tilted on the first cut

**Seen:** operating points (en high, vctrl 0.85 V) at tt, slow and fast, -40, 27 and 125 °C,
2026-12-21, schematic, with Rb 120 µm and the string as first sized: thia (vhi's rising threshold)
1.1815-1.1890 V and tloa 0.4938-0.4972 V, about 1.3 % low, and at tt the 125 °C value 6.4 mV above
the -40 °C one.

**Cause:** the string was sized from estimates of the PNPs' VBE and the resistors' heads; Ra/Rb a
little high for the VBE slope at 0.45 µA.

**Fix:** Rb 122.5 µm (balances -40 and 125 °C; 27 °C stays ~4.5 mV higher, the bandgap's
curvature), every string piece 2.5 % longer. After it the same probes give thia 1.1999-1.2053 V,
thib 1.1940-1.1994 V, tloa 0.5018-0.5040 V, tlob 0.4959-0.4982 V over all nine points: the
hysteresis bands straddle 1.20 V and 0.50 V, within 0.5 % against the 5 % tolerance.

**Second trim:** after the mirror units went to l 16 (docs/notes/vwin-mismatch.md) the taps rose by
~10 mV; the string pieces were shortened by 0.4 %. Start-up transients at tt, slow, fast, -40, 27 and
125 °C then put thia at 1.1969-1.2109 V and tloa at 0.5006-0.5064 V (tt, 27 °C: thia 1.2109, thib
1.2050, tloa 0.5064, tlob 0.5005 V).
