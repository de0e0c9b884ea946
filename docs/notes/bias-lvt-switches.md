# bias: regular-Vt transmission gates are off at 0.9 V at ss, −40 °C

**Seen:** `benches/bias.sp` at slow (ss, 1.71 V), −40 °C (schematic): vvar's bypass (nfet w 1 and pfet
w 1, l 0.15) left vvar 11 mV below its buffer when the timer opened it, and `vvar_settle_ns` failed to
measure; through the bench's preset-switch stand-in of the same kind, vctrl took 5.25 µs to come within
5 mV of vpreset.

**Cause:** at 0.85–0.9 V with a 1.71 V gate drive the regular pfet has Vsg below its |Vth| (~1 V cold),
and the nfet's Vth rises ~0.2 V with its source at 0.9 V: both halves are nearly off.

**Fix:** lvt halves, w 2 (and 4 for the stand-in's pfet), l 0.35. At slow, −40 °C vvar now settles at
1.7 µs and vctrl at 1.9 µs. The pump's own preset switch meets the same condition.
