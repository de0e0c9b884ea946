# Tail layout: lib.tcl's fet on the 0.5 um inverter nfet broke metal1 rules

**Symptom.** Magic DRC on the tail section: met1.2 (spacing) around XINS (nfet_01v8 w 0.5 l 0.15), then
met1.6 (minimum area) on its bottom gate pad.

**Cause.** For w < 2 um lib.tcl's `fet` puts its via1 at w/4 from the centre with a 0.36 um tall
metal1 pad: at w = 0.5 that pad ends 0.105 um from the generator's gate-contact pads (0.14
needed). The generator's 0.29 x 0.23 um gate pads are below the 0.083 um^2 metal1 area unless
joined to something.

**Fix.** XINS strapped by hand in layout/stack.tcl (the tail section): via1 with its metals 0.32 um along x and
0.26 um along y (0.28 um from the gate pads); the top gate pad carries the gate, the bottom one
is widened to 0.64 x 0.23 um. XIPS (w 1) keeps `fet`: its pads clear by 0.275 um.
