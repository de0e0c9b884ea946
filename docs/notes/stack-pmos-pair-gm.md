# stack: oscillator barely started with a 100 um PMOS pair

**Seen:** `benches/stack.sp` at tt (schematic), first sizing (pair 100 um, tail 3.25 mA): the tank grew
with a ~10 ns time constant and reached only 0.13 V at 56 ns. An AC run of the same operating point
gave a net tank conductance of only -0.13 mS at 5.84 GHz.

**Cause:** pfet_01v8_lvt at L = 0.35 um is in strong inversion at 16 uA/um: gm = 7.0 mS at 1.6 mA
(gm/Id = 4.3), so -gm/2 hardly exceeded the tank's loss (coil Q = 11 plus varactor and switch losses).

**Fix:** pair widened to 310 um (6 uA/um, gm 12.5 mS at 1.9 mA, tt) and the capacitance it adds
taken from the budget of fixed tank capacitance; tail current restored to ~3.9 mA
(`stack-tail-mirror.md`). Start-up from a 1 fC kick: within 0.1 % of the final frequency 3 ns later (tt).
