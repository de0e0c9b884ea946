# Tail layout: vt carried 1.4 pF of wiring to vdda

**Symptom.** First passing layout of the tail section (array strapped by 29 metal3 straps, 1.2 um wide
at 2.4 um, vdda and vt alternating, under two metal4 plates: vdda over the north half, vt over
the south half). Its extraction, the section drawn alone: vt 1400 fF to vdda, 1.88 pF of
wiring on vt in all (extracted, 2026-12-21).

**Cause.** Magic extraction of the same cell without straps and plates (nets split per row, same
date): ~0.51 pF of vt-vdda coupling is inside the rows (the generator's strips and the metal2
bars). The straps added ~0.5 pF (each strap crossing 13 bars of the other net per row, and
strap-to-strap sidewall at 1.2 um), the plates ~0.4 pF (each plate over the other net's straps).
vt is the oscillator's common-source node: its capacitance is seen at 2f.

**Fix.** 15 straps, 0.8 um wide at 4.8 um (7 vt, ~0.8 mA each, 8 vdda); vt combed into a metal3
bus along the south edge, over row 1's lower (vt) half, so no plate of vt; vdda from one metal4
plate over the array (kept: it holds the rows' sources within ~0.25 mV, a hand estimate).
Result: vt 923 fF to vdda, 1.37 pF of wiring in all (extracted, same run folder, same date).
