# Layout: switching Magic to its full DRC style before writing the GDS broke the poly resistors

**Seen.** The first `make layout` with the own DRC check (2026-12-21): `signoff extract` refused the
layout, "res_generic_po: 40 in the layout, 0 in the schematic; res_high_po: 0 in the layout, 40 in
the schematic", on i_vco, va and vvar's resistors. The same sections drawn by a driver without the
check matched.

**Cause.** The driver set `drc style drc(full)` and ran the check before `gds write`; the GDS written
after the style switch lost what marks those res_high_po bodies as high-resistance poly, and the
extraction read them as generic poly.

**Fix.** layout/stack.tcl writes stack.gds first and only then switches to the full rules for its own
check. The LVS matched again (same run date).
