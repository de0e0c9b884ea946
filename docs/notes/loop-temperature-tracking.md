# Loop: the lock point drifts out of its code's reach as the die warms (design review R12)

**Seen:** the stack bench at 27 °C and at 60 °C (typical process, code 7, vctrl 0.85 V, schematic,
the first stack of commit e7411c4) ran 5.0215 and 4.9445 GHz: −2.3 MHz/K, −465 ppm/K. A code lands
within ~31 MHz of its target at vpreset and reaches ~87 MHz either side, so after a calibration at
27 °C vctrl rails after some 25–40 K of warming, and the converter's clock is lost or searched again
(~30 µs). No row sees it: every row calibrates at its own temperature.

**Cause:** the 2 × 310 µm PMOS pair's bias-dependent capacitance is ~45 % of the tank's; it moves
with temperature, and over −40 to 125 °C the band moves by ~380 MHz, some six codes.

**Fix (chosen):** the controller tracks the drift while locked. A window comparator on vctrl
(`vwin`: `vhi` above 1.20 V, `vlo` below 0.50 V, docs/blocks.md) tells `pll_ctrl` when vctrl nears an
end of its window; held for some clock cycles, it steps the band code by one toward the drift (a
higher band on `vhi`), and waits for the loop to settle before another step. The loop takes a code
step (~60 MHz) as a frequency step and moves vctrl 0.2–0.43 V; 0.70 V between the thresholds leaves
it inside the window, with no step back. Each step's phase hit is measured in the model, and the
project row `temp_hold` (model bench) holds the span of temperature over which lock is held after a
calibration at either end; the stack's own drift is cut where that costs nothing else, and the vco
bench prints it at every corner.

Why not the other ways: cutting the drift at its source to what one code can hold over 165 K
(≈ 0.5 MHz/K, a fifth of today's) would take the pair's share of the tank to a few per cent, and with
it the gm that the slow corner lacks already (`stack-slow-swing.md`); a slow second tuning path that
re-centres vctrl through the group-A varactors' gate bias spans at most the varactors' own ±~100 MHz,
a quarter of the drift. The controller already owns the code; two comparators cost a few µA.
