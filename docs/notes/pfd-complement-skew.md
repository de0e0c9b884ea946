# pfd: up rose ahead of upb

**Seen:** `benches/pfd.sp`, schematic: with the complement path's first inverter at 2/1 µm,
skew_up_rise_ps = −19.0 and skew_dn_rise_ps = −19.3 at tt (an earlier draft at 1.5/0.75 µm:
−17.8 tt, −19.1 slow, −16.6 fast): `up` crossed mid-supply 17–19 ps before `upb` did, at the edge
of the ~20 ps the pump's switch pairs allow. The falling edge was within 4 ps.

**Cause:** `up` leaves through a pass gate and one inverter, `upb` through two inverters. On the
setting edge the second path waits on the first inverter's pfet, which drove the 4/2 µm output
inverter and the reset NAND.

**Fix:** that pfet widened to 3 µm (nfet 1 µm), which speeds only the rising `yb1`.

**Now:** all four skews within 10 ps at tt, slow, fast and at ss −40 °C, ff 125 °C (worst
−9.8 ps, ff 125 °C, up falling before upb rises); `benches/pfd.sp`, schematic.
