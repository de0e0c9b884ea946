# bank: solid bottom plates added tank capacitance

Failure: with one solid metal3 plate a bit and side (the units' plates and the 1.2 um gaps between
them filled, down over the switch) tank_p carried 77.07 fF of wiring (extracted, `signoff extract`,
2026-12-21, the drawing with the zones swapped), 3.46 fF a bit-3
unit against 2.52 fF for the generator's unit alone.

Cause: metal3 beyond a unit's own 0.2 um margin sits in the fringe field of the top plate's edge and
under the metal4 strip where it crosses the row gap; all of it is tank-to-d capacitance, switched
with the bit.

Fix: a metal3 strap over the switch's half only (0.3-2.0 um off the axis) and one 0.31 um bridge a
column on the units' via3 edge, no fill between units: tank_p 73.34 fF (3.09 fF a bit-3 unit;
extracted); with the column strips then widened to the 3 um of a tank net 73.96 fF, and
73.66 fF in the final drawing (extracted, the final section drawn alone).
