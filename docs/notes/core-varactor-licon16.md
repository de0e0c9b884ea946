# Core: every varactor gate fails Magic's licon.16

**Symptom.** The sign-off DRC of the section drawn alone (2026-12-21): 172 marks
"All taps must be contacted (licon.16)", one on the gate of each cap_var_lvt unit (46 + 46 + 40 + 40),
in Magic's full rules only; the kit's KLayout deck finds nothing. LVS matches.

**Cause.** The kit's Magic tech (sky130A.tech 1.0.493, DRC style `drc(full)`) lists the varactor
type `var` in the alias `allnactivetap` (the taps to be checked) but builds `tap_with_licon` by
bloating into `nsd,mvnsd` only, so a varactor's gate (poly over tap in n-well, which is how the
foundry draws it) is never in the contacted layer. A one-unit cell straight from the generator
fails the same way, and so does a hand-drawn varactor whose tap has a contact touching the gate
region. In a private copy of the tech (diagnosis only, not used for sign-off) that leaves
`var,varhvt,mvvar` out of `tap_missing_licon`, the section is clean.

**Fix.** None in the layout: any cap_var_lvt gives these marks. It needs the check to accept
varactor gates (a matter of the kit's tech file or the sign-off), or a waiver; the layout is
otherwise clean in both decks.
