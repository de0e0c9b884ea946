# startup bench: with the start-up boost the ILFD stops dividing until the boost ends (open)

**Seen:** startup bench at tt, 125 C (`signoff sim signoff/ebepll.toml startup --corner tt
--at temp=125`, schematic, merge 1e302b7: the stack's tail that rises with temperature, its filter
bypassed and the bias current boosted while `stup` is high), code 8, supplies, en and vctrl ramped
over 50 ns from 0 with a seeded noise kick: `start_ns` = 1115 against osc_start's 1000 ns. The
tank's swing came up fast (0.93 V differential peak at 256 ns: t90 = 256 ns, against 1782 ns
before the bypass, `startup-tail-filter.md`) and overshot to 1.24 V at 400-600 ns, settling to
1.03 V by ~1.3 us. The ILFD divided 1:2 from 256 to ~380 ns, then not: from ~400 ns to ~1100 ns
its rising edges came 0.6-1.1 tank periods apart (the divided output crossing zero about once a
tank period); from 1115 ns on it divided again (R15 over the last 100 ns: 0.63 degrees). 36 minutes
of one core.

**Cause (to be confirmed by the stack's own benches):** while `stup` is high the bias block sinks
8 x i_vco plus 7 more into the diode, so the tail runs well above its final current and the tank
swings ~20 % above its final amplitude; at that swing the ring no longer divides (the divided output
follows the tank). It locks again once the boost has ended and the swing has come down.

**Fix:** the stack's (the boost's size or length, or the ring's range at large swing). The startup
bench prints t90_ns and t_div_ns beside start_ns, so the two causes of a late start read apart.

**Since the stack's and the bias block's redesign** (merge 977cd1b: the boost at the tail's own
ratio and the diodes' switch at their drains, `stack-boost-diodes.md`, `bias-ctat-loop-start.md`),
the startup bench (`signoff sim signoff/ebepll.toml startup --corner C --at temp=T`, schematic,
2026-12-21, benches of commit d539ba2, a 600 ns record) reads the ILFD dividing 1:2 from t_div to the
record's end, through the boost's overshoot, and R15 over the last 100 ns passing:

| corner, temperature | t_div | swing's peak (differential) | at the record's end | steady (stup low) | R15 pp |
|---|---|---|---|---|---|
| tt, 125 °C | 249.8 ns | 0.955 V at 391 ns | 0.923 V | 0.801 V | 1.06° |
| tt, 27 °C | 222.9 ns | 1.164 V at 289 ns | 1.003 V | 0.930 V | 0.37° |
| tt, −40 °C | 201.2 ns | 1.194 V at 234 ns | 0.992 V | 0.932 V | 1.40° |
| slow, 125 °C | 313.7 ns | 0.822 V at 478 ns | 0.815 V | 0.697 V | 0.79° |
| slow, −40 °C | 253.8 ns | 0.977 V at 335 ns | 0.889 V | 0.785 V | 0.70° |
| fast, −40 °C | 170.2 ns | 1.339 V at 203 ns | 1.048 V | 1.026 V | 0.44° |
| fast, 125 °C (1120 ns record) | 221.3 ns | 1.047 V at 350 ns | 0.897 V | 0.881 V | 0.68° |

(slow, −40 °C and the fast rows: benches of commits 75be935 and 34fb7db.) The overshoot is now
18-31 % over the steady swing (it was ~20 % over a final of 1.03 V, peaking
at 1.24 V, when the ILFD stopped) and the divider holds through it. After the record the swing only
falls toward the steady one, inside the range the record has crossed with the ILFD dividing, and
the steady run (from the operating point, stup low) divides too; the fall of stup itself moves the
tail's current by 0.2-1.3 % (`stack-tail-start.md`). At fast, 125 °C the 1120 ns record shows
that fall to its end: 1.047 V at 350 ns to 0.897 V from 1000 ns on, monotonic, dividing throughout.
Closed by these runs at every corner and both temperature ends, on the schematic; the 600-2100 ns
while stup stays high are seen only at fast, 125 °C.
