# cml2cmos: the pull path's extra mirror put the duty at 53–54 %

**Seen:** after the input was AC-coupled (pair 2/0.15, first inverter pfet 1/0.15, nfet 0.84/0.15),
`benches/cml2cmos.sp` (schematic) read 53.4 % at tt, 54.3 % slow, 52.7 % fast.

**Cause:** node x is pushed up through one mirror (pfet from side A) and pulled down through two
(pfet from side B, then the NMOS mirror). At tt, x crossed mid-rail 97 ps after the input's
differential crossing on the rising edge and 123 ps after it on the falling edge, and the small
first-inverter pfet slowed its rising output further.

**Fix:** first inverter pfet 4/0.15 against nfet 0.84/0.15: a higher trip point sees the rising
x later and the falling x earlier. Duty 50.07 % at tt, 50.02 % slow, 49.86 % fast (same bench).
