# vwin: the comparators read late on a ramp

**Seen:** first cut, plain ngspice, tt, 27 °C, 2026-12-21, schematic: on a 0.1 V/µs ramp the vhi rise
read 1.206 V and the vlo fall 0.528 V against taps of 1.188 V and 0.497 V (18 and 31 mV late); a DC
sweep up and down put every threshold within 0.6 mV of its tap.

**Cause:** each first stage runs on one unit current (~0.23 µA a side, gm ~7 µS) and drove a second
stage of w 2 l 2 (4 µm² of gate, and its Miller capacitance at a gain of some hundreds): the first
stage integrates gm·(vctrl - tap) into ~10-40 fF and reaches the second stage's trip point
~sqrt(2·C·ΔV/(gm·rate)) after the crossing.

**Fix:** the second stages are w 0.42 l 0.5 (their trip point off the first stage's balance is divided
by the first stage's gain): 4-7 mV late at 0.1 V/µs. The bench ramps at 10 mV/µs across the windows
where a threshold may lie (0.46-0.54 V, 1.125-1.275 V) and at 0.2 V/µs between them; there the
quiet pass reads each threshold within ~2 mV of its tap, and the printed hysteresis (6.4-9.0 mV over
the corners) includes that lag on both edges (the taps are ~5.8 mV apart). The lag is the bench's, not the
IP's: the loop moves vctrl by millivolts a millisecond when the temperature drifts.
