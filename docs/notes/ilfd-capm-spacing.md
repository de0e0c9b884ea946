# ilfd: coupling MIMs too close to the div trunk's via pads

Symptom: first Magic DRC of the ilfd section (2026-12-21): 198 errors, of three kinds:
capm.11 (MiM cap to unrelated metal3 < 1.34 um), met3.3d (metal3 wider than 3 um to unrelated
metal3 < 0.4 um), met3.6 (metal3 area < 0.24 um2).

Cause: the 20 x 20 um coupling MIMs (XCC1-4, bottom plate on metal3) were placed 0.6 um from the
m3 pads of the via2/via3 stacks that join the pairs' drains to the div trunk (m4); the rule for a
MIM is 1.34 um to any other metal3, 0.4 um for a plate wider than 3 um. The lone via stacks (ring
ties to the vss trunk) had 0.44 um square m3 pads, under the 0.24 um2 minimum area.

Fix: the coupling MIMs moved 0.82 um outward (centre 20.35 um from the stage axis, cap edge 1.4 um
from the pads); ilfd_v3 pads are 0.5 um square. Zero errors in both decks since. The same 1.34 um
sets the stage pitch (the two stages' facing MIMs), the bb risers east of the bank copy and the
place of every m3 wire near the bank copy's 1.5 um units.
