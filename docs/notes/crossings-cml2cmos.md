# cml2cmos: output rise of 72 ps at ss, 1.71 V, −40 °C

**Seen:** `benches/cml2cmos.sp` in the crossing run (`signoff sim benches/crossings/crossings.toml
cml2cmos --corner slow_cold`, 2026-12-21, design files of commit 7c5a79d, schematic): tr_ps = 72.02
against the 70 ps that the cell's header gives tspc_div2 (10-90 % edges 35-70 ps over corners); the
fall was 47.95 ps and the duty 50.97 %. At the locked slow corner the same bench read 69.83 ps, at
ss_rc_low 69.87 ps: the rise had no margin left on slow devices at 1.71 V.

**Cause:** the output inverter's pfet (2/0.15 µm against the nfet's 0.84/0.15 µm) is the slowest
device of the edge: at ss and −40 °C its threshold is at its highest and the supply at its lowest, and
the rising edge into tspc_div2's clock and its wire is all its own.

**Fix:** the output pfet 2.5/0.15 µm (junctions as the formula gives). Same bench, same day,
schematic, at every corner of the crossings configuration (tr / tf / duty):

| corner | before | after |
|---|---|---|
| tt | 58.64 / 44.74 ps / 50.07 % | 51.00 / 45.32 ps / 50.42 % |
| slow | 69.83 / 63.41 ps / 50.02 % | 61.22 / 65.26 ps / 50.45 % |
| fast | 51.61 / 34.57 ps / 49.86 % | 44.66 / 34.87 ps / 50.15 % |
| slow_cold | 72.02 / 47.95 ps / 50.97 % | 60.74 / 48.37 ps / 51.43 % |
| fast_hot_lv | 59.34 / 47.50 ps / 49.16 % | 52.97 / 48.65 ps / 49.50 % |
| ss_rc_low | 69.87 / 63.73 ps / 50.01 % | 61.30 / 64.78 ps / 50.43 % |
| ff_rc_high | 51.42 / 34.27 ps / 49.87 % | 44.82 / 35.14 ps / 50.16 % |

Nothing is lost at tt, slow or fast: every edge within 70 ps, the duty moved by at most 0.5 point and
stays within 50 ± 1.5 %, the current rose by about 1 µA (0.1996 → 0.2005 mA at tt). A 3 µm pfet
(tried in the same way) gave 53.5 ps at slow_cold but 51.7 % duty there and slower falls; 2.5 µm was
kept.
