# stack: the band's top barely reached 5.0 GHz at ff, 125 C

**Seen:** `benches/stack.sp` at code 0, vctrl 1.35 V (schematic): 5.43 GHz at tt but 5.07 GHz at
ff, 125 C, while at ss, -40 C code 0 ran at 5.88 GHz: the band moved by about -8 % from -40 to 125 C.

**Cause:** the bias-dependent capacitance of the 2 x 310 um PMOS pair is ~45 % of the tank's; with a
smaller pair (100 um) the same sweep moved by less than 0.1 %. Its gate capacitance grows with
temperature at a fixed current, and the tank swing (hence the average capacitance) changes too.

**Fix:** the band was moved up ~3 % (tail switches 100 to 70 um, bank switches 24 to 20 um, pair 330 to
310 um): 4.48-5.64 GHz at tt, code 0 tops 5.24 GHz at ff, 125 C and code 15 reaches 4.57 GHz at ss,
-40 C. The temperature shift itself remains; the bank's width covers it.
