# bias: start-up release lagged the core current

**Seen:** power-up in `benches/bias.sp` at tt, 27 °C (schematic): i_cp peaked at 47.9 µA (1.9×) before
settling to 25 µA; start to 90 % took 185 ns.

**Cause:** the comparator that releases the start-up pull-down watches the string top ns. The string
also fed three large OTA pairs (w 20 l 2, ~1 pF of gate together) and, then, the vvar filter capacitor,
so ns lagged the core current by tens of ns while the pull-down kept lowering pg.

**Fix:** vvar's filter moved behind its own buffer, the comparator pair shrank to w 4 l 1 and the buffer
pairs to w 8 l 1. Peak at tt, 27 °C 36 µA (1.44×). After the mirror went to l 4 (see
`bias-mirror-mismatch.md`) the pull-down is w 0.7 l 4 and the OTA tail 4 units; over tt/slow/fast at
−40, 27, 125 °C start is 127–265 ns, settling (±5 %) 221–355 ns, peak up to 1.75× at ff, −40 °C for
~30 ns. A weaker pull-down lowers the peak and lengthens the start at ss, 125 °C; the start-up time was
kept.
