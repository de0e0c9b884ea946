# outbuf: pre-driver too slow once its wire was counted

**Seen:** with the pre-driver at 0.75 mA into ~1.47 kΩ loads and an output pair of 24 µm, adding the
~3 fF a side of wire between the stages (20 µm) lowered the output swing at slow (ss, 1.71 V, 125 °C)
from 0.640 to 0.624 Vppd, 4 % over the 0.6 Vppd aim (run: `benches/outbuf.sp`, slow, schematic).

**Cause:** the pre-driver's pole (1.7 kΩ at slow with ~35 fF) sat near 2.7 GHz: its edges, and so the
output stage's switching, were slow; every femtofarad on that node cost output swing.

**Fix:** loads ~1.09 kΩ (res_high_po_0p69, l = 1.2 µm), pre-driver tail ×36 (0.9 mA), output pair
32 µm lvt. Output swing at slow is now 0.656 Vppd at 4.19 mA (run: `benches/outbuf.sp`, slow,
schematic).
