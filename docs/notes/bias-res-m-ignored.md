# bias: the kit's res_high_po ignores `m=`

**Seen:** first run of `benches/bias.sp` at tt, 27 °C (schematic): every output read 19.4 µA instead of
25 µA, with Q1 at ~2 µA instead of ~4 µA. A probe deck (res_high_po_0p69, l = 55, 1 V across it, tt)
read 26.43 kΩ both alone and with `m=2`; in the same deck a pnp_05v5_W3p40L3p40 with `m=8` at 4 µA gave
the same VBE as one device at 0.5 µA, so `m=` does act on the PNP.

**Cause:** `m=` on the kit's resistor subcircuit does not parallel it under ngspice, so Rb = Ru/2 was
in fact Ru, and the PTAT share of the core current was halved.

**Fix:** parallel resistors in `design/bias.spice` are written out as separate instances (XRb1, XRb2).
Every output is now 25.0 µA at tt, 27 °C. This adds to `docs/notes/kit-mult-ignored.md`: `m=` works for
FETs, MIM and the PNP, not for res_high_po.
