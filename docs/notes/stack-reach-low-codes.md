# stack: the low-frequency codes reached under 80 MHz below their vpreset frequency at ff

**Seen:** run-folder sweep (stand-in i_vco at the bias block's value for the corner, capacitor loads;
schematic, 2026-12-21; codes 0–15 at vctrl 0.35/0.85/1.35 V) with 36 varactor units a group and side:
at ff, −40 °C code 13 (usable: 4.64–4.81 GHz) reached 78 MHz under its 0.85 V frequency, and at ff,
125 °C code 5 79 MHz; design review R4 asks ≥ 80 MHz either side.

**Cause:** the reach in MHz is the varactors' share of the tank's capacitance, which is smallest on
the codes with most of the bank switched in; below 0.85 V it comes from group B (gates at vvar).

**Fix:** group B 36 → 40 units a side: 81 MHz (ff, −40 °C, code 13) and 82 MHz (ff, 125 °C, code 5)
in the same runs; the band's top at ff, 125 °C moved 5.060 → 5.030 GHz (code 0, 1.35 V) with the
larger tail of the same change.
