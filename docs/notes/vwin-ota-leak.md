# vwin: reference offset from a leaking switch at ff, 125 °C

**Seen:** operating point at the fast corner (ff, 1.89 V, res and cap low), 2026-12-21, schematic:
V(na) - V(nb) = 1.57 mV at 125 °C (0.05 mV at 27 °C) and the top tap thia 1.1709 V against 1.1877 V
at 27 °C: -17 mV, the OTA offset times Ra/Rb. od sat 39 mV above pg (the OTA's load diode against
its output).

**Cause:** the en switch on pg (pfet w 0.42 l 0.15, off with en high) leaked a few nA into pg at
ff, 125 °C; the OTA can only sink it with an input offset. Its lvt pair (w 4) also left its tail
node at 0.12 V at 125 °C, near the tail's saturation edge.

**Fix:** the pg switch is l 2, the nd and pb switches l 1; the OTA pair is w 16 (nf 4), tail node
0.18 V at ff, 125 °C. After the fix: V(na) - V(nb) = 0.21 mV and thia 1.1872 V at ff, 125 °C
(same probe), 1.1815-1.1890 V over tt, slow and fast at -40, 27 and 125 °C before the final trim
(docs/notes/vwin-trim.md).
