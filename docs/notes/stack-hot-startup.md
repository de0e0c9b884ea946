# stack: the lowest codes did not start at 125 C

**Seen:** run-folder sweep of `benches/stack.sp` (16 codes x vctrl 0.35/0.6/0.85/1.1/1.35 V, 40 ns,
schematic): at ss, 125 C (coil Q = 10) codes 11-15 do not oscillate at the low end of vctrl
(4.3-4.5 GHz), code 15 nowhere below 1.35 V; at ff, 125 C (Q = 12) codes 12-15 fail at 0.35-0.6 V.
Every code and vctrl oscillates at tt, ss -40 C and ff -40 C. An AC run at ss, 125 C, code 8 gave a
tank loss of 4.3 mS (3.1 mS of it the coil at 4.6 GHz) against -gm/2 + gds/2 = 4.9 mS.

**Cause:** the coil's series loss grows as 1/f^2 below 5 GHz, the closed bank switches lose Q when hot,
and the varactors are lossiest mid-step; the PMOS pair gives only gm ~11 mS at 1.9 mA a side at
125 C (gm/Id ~5.5 at L = 0.35 um). Widening it buys little: 400 um gave 11.9 mS and takes the
capacitance of ~0.2 pF a side from the band.

**Fix:** the tail that rises with temperature (`stack-slow-swing.md`). Run-folder sweep with the 1:240
tail, before the last varactor and pair change (stand-in i_vco at the bias block's value, capacitor
loads; schematic, 2026-12-21): at ss,
125 °C every code oscillates and divides at 0.35, 0.85 and 1.35 V, code 15 at 0.35 V (4.29 GHz)
with 0.25 V a side; at ff, 125 °C code 15 at 0.35 V (4.27 GHz) swings 0.39 V. Start-up margin
of the final stack (−gm/2 over the tank's loss at the operating point, `benches/stack_margin.sp` at
vctrl 1.35 V):
1.23 on code 15 and 1.40 on code 8 at ss, 125 °C; 1.49 on code 15 at ff, 125 °C.
