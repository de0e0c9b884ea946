# bank: the smallest bit's switch nodes carried the longest lines

Failure (extracted, `signoff extract` of the section drawn alone, 2026-12-21): with the bits west to
east 3, 2, 1, 0 (the largest nearest the resistors), d0p carried 30.4 fF of wiring: 10.8 fF to vss
and 7.7 fF to d1p from its 96 um d line, which ran under the plates of bits 3, 2 and 1; a bit-3 unit
carried 1.6 fF to vss.

Cause: each bit's d line loads that bit's units alone, so the same length is 8 times worse on bit 0
than on bit 3; with the switch open this capacitance is in series with the bit's MIM and makes the
off capacitance of an LSB unit larger than that of an MSB unit (the code steps lose their binary
ratio).

Fix: bits 0, 1, 2, 3 from west to east, bit 0's resistor eastmost in its block, the d lines 0.2 um
wide, d0 and d1 in the band between the switch strap and the first row (under no plate) and d1 0.95
um from d0 west of the bank: d0p 15.0 fF (vss 3.7, d1p 1.5; extracted, the final section drawn alone). Still open: beyond
the tank and the switch's own drain-source part, a unit carries 7.4 / 6.2 / 4.9 / 3.6 fF for bits 0
/ 1 / 2 / 3 (the section's own extraction); whether the code steps stay monotonic and within the loop's reach is
for the extracted stack benches.
