# bias: mirror mismatch in the kit's tt_mm runs

**Seen:** `benches/bias.sp` on the kit's `tt_mm` models, 1.8 V, 27 °C, operating point, seeds 1–8
(schematic): icp_r1_v from 2.50 to 2.74 V, standard deviation 3.5 % (tt nominal 2.64 V). Three standard
deviations would exceed the ±8 % that Icp·R1 has for corners and mismatch together.

**Cause:** the lvt PMOS unit (w 4 l 2) ran at low overdrive, so its threshold mismatch turned into
~2 % current mismatch per device, between the 3-unit core branch and the 8-unit outputs. Note that the
kit draws one random value per instance: a device with `m=8` is simulated as eight identical copies, so
these runs overstate the mismatch of multi-unit devices by up to √m.

**Fix:** PMOS unit w 4 l 4 (twice the area and a higher overdrive). Seeds 1–8 now give 2.57–2.69 V,
standard deviation 1.56 %; PNP and resistor mismatch are small beside it. The corner spread of Icp·R1
moved from ±0.26 % to ±0.41 %.
