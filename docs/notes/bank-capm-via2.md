# bank: d-line via2 under the unit caps (capm.8)

Failure: the first drawing of the bank section (Magic DRC of the section drawn alone,
2026-12-21) had 74 Magic DRC errors of four kinds; one was "MiM cap spacing to via2 < 0.1um
(capm.8 - via2.4)": the via2 that takes each bit's d line (metal2, under the first row) up into its
bottom plate sat under the first column's cap.

Cause: the d lines run 2-6 um off the axis, which is under the first row's caps (3.4-8.3 um); the
via2 was placed 1 um inside the bit's west edge, under the cap.

Fix: the via2 sits between the first column's cap and its bottom-plate via3 column (unit centre +
2.2 um: 0.34 um from the cap, inside the unit's metal3); bits 0 and 1 later moved their d lines into
the band below the first row and drop into the switch strap instead. Magic and KLayout: 0 errors.
