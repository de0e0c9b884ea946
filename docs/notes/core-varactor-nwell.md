# Core: varactor n-well too short for the full rules (varac.5)

**Symptom.** First sign-off DRC of the core section (2026-12-21): 344 marks "N-well overlap of varactor
poly < 0.15um (varac.5)", two a unit, at the gate's contact heads.

**Cause.** The kit's cap_var_lvt generator ends each unit's n-well at +-1.955 um while the gate poly
with its contact heads reaches +-1.94 um: 0.015 um, where Magic's full rules want 0.15 um. The
generator's default DRC style does not check it.

**Fix.** Each column of units gets its n-well drawn to the outer rows' +-2.11 um and joined across
the rows (the 5.18 um row pitch would leave 0.98 um between wells, under the 1.27 um spacing);
`dev_sub_dist 0.35` (kit 0.14) moves the substrate ring 0.21 um out so that it stays 0.255 um from
that well; the varactor cells are flattened in place, because the generator fills the space between
its units with p-well, which the n-well must replace rather than overlap; the two cells of group A
sit 1.33 um apart in well (nwell.2a). varac.5 is clean since.
