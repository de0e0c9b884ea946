# bias: the start-up boost of i_vco fell 13 % short

**Seen:** `benches/bias.sp` at tt, 27 °C (schematic, 2026-12-21): while stup was high, i_vco sank
185 µA instead of 8 × 26.7 µA = 214 µA, so the stack's tail (whose 8 diodes share that current) would
have run ~13 % below its final current during the start-up window.

**Cause:** the 56 extra NMOS units were switched at their sources by an nfet_01v8 w 10 l 0.15; its
~25 mV drop came off their Vgs (gm/Id ~ 5/V at l 2).

**Fix:** the switch moved to their drains (nfet_01v8_lvt w 10 l 0.15), where its drop only takes Vds
from units that stay saturated: 215 µA (8.03 × i_vco) in the same run.
