# Layout: Magic's full rules flag every varactor gate (licon.16)

**Seen.** `make layout` (layout/stack.tcl, 2026-12-21) and the sign-off's DRC of the drawn stack:
Magic's full rules (style `drc(full)`) report "All taps must be contacted (licon.16)" on the gate
of every cap_var_lvt unit (193 error boxes over the 172 units of XVAP/XVAN/XVBP/XVBN; Magic splits
some gates into two boxes), and nothing else. The kit's KLayout deck reports nothing there. A single
cap_var_lvt unit placed straight from the kit's generator (w 3, l 0.18, nf 1) gives one licon.16
box too, with the generator's own contacts.

**Cause.** The kit's Magic tech file (sky130A.tech 1.0.493) counts the varactor layer among the taps
that must be contacted but leaves it out of the layer it builds for contacted taps, so a varactor's
gate (poly over the n-tap in the n-well, which is how the device is built) is never seen as
contacted. No drawing of the device can pass that rule.

**Fix.** None in the layout. The sign-off item `stack/licon.16` stands in signoff/pending as a
'tool:' row, and the smallest own check stands in for it: layout/stack.tcl runs Magic's full rules on
the finished cell, flattens a copy and requires every licon.16 box to lie on varactor paint and no
box of any other rule (`magic_licon16_boxes ... (off a varactor gate: 0)` and
`magic_other_errors = 0` in build/layout/magic.log); otherwise `make layout` fails.
