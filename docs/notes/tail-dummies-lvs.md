# Tail layout: a dummy finger is dropped by the LVS only with source, drain and gate on one net

**Symptom.** Scratch two-finger test cell (pfet_01v8_lvt 24/1 um, one dummy with source and drain
on net a and its gate on the working gate g): `signoff run --only lvs` failed with
"pfet_01v8_lvt: 2 in the layout, 1 in the schematic" and extra source/drain pins on a.

**Cause.** The sign-off drops only fully shorted dummies; a device with source = drain but its
gate elsewhere is compared as a device.

**Fix.** Every dummy in the tail section has its gate strapped on metal1 to its own end strip: the row
ends on vdda; in the diode cell one on dbd (west end) and one on i_vco (east end, next to XPD,
whose drain strip it shares). Same test with the gate on a: "1 devices and 4 ports match".
In the same change, the metal1 strap from the dummy's gate pad to the strip left a 0.07 um notch
against the strip's top via pad (met1.2): the strap now starts 0.08 um below the pad's top.
