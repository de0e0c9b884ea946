# bank: metal3 within 1.34 um of a cap (capm.11)

Failure 1 (Magic DRC of the first drawing, 2026-12-21): Magic errors
"MiM cap spacing to unrelated metal3 < 1.34um (capm.11)" between XCI1/XCI2 and the bb stubs, which
then left on metal3 between the injection caps; the caps sat 12.7 um off the axis, their caps 0.7 um
from the outer stubs. Fix: the caps moved to 13.4 um off the axis (their top plates still overlap
the tank buses); later the stubs moved to metal4 west of the resistors.

Failure 2 (Magic DRC, a later drawing): 16 errors (the whole count) of the same rule
when the solid bottom plates were replaced by a strap and 1 um bridges: the strap's edge (2.6 um off
the axis) was 0.8 um from the first row's caps, and the bridges' inner edges 0.66 um from the caps.
Magic accepts metal3 near a cap only where it surrounds the cap; a notch of the same net's metal3
facing the cap counts as unrelated. Fix: the strap ends 2.0 um off the axis (1.4 um from the caps)
and the bridges are 0.31 um wide on the units' via3 edge (1.34-1.35 um from the caps). Magic and
KLayout: 0 errors.
