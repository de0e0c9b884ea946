# outbuf: one stage loaded the tank and followed its amplitude

**Seen:** the first design was one CML stage (nfet_01v8 pair 48/0.15, 3.5 mA, 314 Ω loads) AC-coupled
straight from the tank. With the source and load of `benches/outbuf.sp` (schematic) it gave
0.66 Vppd at slow (ss, 1.71 V, 125 °C), but it presented ~50 fF and ~3.7 kΩ a side to the tank, and its
swing followed the tank's: 0.62 Vppd at slow with 0.30 V peak a side (the interface floor),
0.56 with 0.25 V.

**Cause:** a pair wide enough to steer 3.5 mA has ~45 fF of gate (with Miller) a side; a sinusoidal
drive of ~0.6 V peak differential does not switch it fully, so the output current's fundamental, and
the swing into the capacitance-limited load, fall with the drive.

**Fix:** a pre-driver (lvt pair 8/0.15, 0.9 mA, ~1.09 kΩ loads) between the tank and the output stage,
DC-coupled to it. Tank load: ~10.6 fF and ~15 kΩ a side (small-signal), ~10.0 fF and ~19 kΩ
(large-signal fundamental) at tt; slow with 0.30 V peak now gives 0.63 Vppd (runs: `benches/outbuf.sp`,
tt and slow, schematic; the 0.30 V case with the source amplitude edited). Cost: ~0.9 mA.
