# stack: Kvco peaked at 500 MHz/V with one varactor group

**Seen:** `benches/stack.sp` swept over vctrl at tt, code 8 (schematic): Kvco 92, 331, 500, 426, 222,
64 MHz/V from 0.4 to 1.3 V, a 5:1 spread inside the 0.35-1.35 V window.

**Cause:** the kit's cap_var_lvt goes from Cmin to Cmax within ~0.6 V of gate-to-well voltage; the
tank swing smooths that only a little.

**Fix:** two groups of 36 units a side with their C-V steps ~0.65 V apart: group B's gates at vvar
(0.85 V), group A's at va = 0.83 x vdda from a filtered res_high_po divider. The tt sweep of all 16 codes
(0.05 V steps) gives 161-234 MHz/V at every point between 4.8 and 5.0 GHz, and 87 MHz or more either side
of each code's 0.85 V frequency.
