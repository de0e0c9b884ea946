# startup bench: the tank reaches 90 % of its swing 1.78 us after en (open until the bypass lands)

**Seen:** startup bench at tt, 125 C (`signoff sim signoff/ebepll.toml startup --corner tt
--at temp=125`, schematic, benches of commit 6e1a6de on the stack and bias of commit f5d19a1,
2026-12-21): supplies, en and vctrl ramped from 0 over 50 ns with every node at 0 (uic), code 8,
seeded noise across the tank (13.4 pA/rtHz at 4.78 GHz from .noise) and the ring (27.0 pA/rtHz).
`start_ns` = 1782 against osc_start's 1000 ns: the tank's differential swing stayed below 1 mV
until ~1.0 us, reached 74 mV at 1.2 us, 0.29 V at 1.4 us, 0.365 V at 1.8 us and 0.403 V at 2.49 us
(still creeping up by ~1 % in the last 150 ns); the ILFD divided 1:2 from 1148 ns on (R15 over the
last 100 ns: 1.05 degrees peak to peak). The transient took 23.5 minutes of one core. At tt,
-40 C (same commit, `--at temp=-40`): `start_ns` = 1334 (the ILFD divided from 679 ns; final
differential swing 0.817 V; 27.7 minutes).

**Cause:** design review R11. The tail's gate filter (28.8 kOhm into 1.27 pF of MIM and the tail's
~13-20 pF of gate) lets the 25 uA diode current build the tail's gate voltage over ~1-2 us after
the bias block is up, so the pair's gm exceeds the tank's loss only after ~1 us and the tail's
current still creeps at 2.5 us.

**Fix:** the stack's tail filter bypass while the bias block's start-up flag `stup` is high (the
stack's `Ports:` change, not yet in this branch's main). The bench runs again when it lands.

**Shown (design review R11), after the fix landed:** the startup bench on the stack and bias of
merge 977cd1b (the tail filter bypassed and the diode's current boosted while `stup` is high),
`signoff sim signoff/ebepll.toml startup --corner C --at temp=T`, schematic, 2026-12-21, benches of
commit d539ba2 (600 ns record at 20 ps with seeded sine-current noise, `startup-bench-cost.md`):

| corner, temperature | start_ns | t90 | t_div | swing at the record's end (stup high) | steady swing (stup low) | R15 over the last 100 ns |
|---|---|---|---|---|---|---|
| tt, 27 °C | 237 | 237 | 222.9 | 1.016 V | 0.930 V | 0.37° |
| tt, −40 °C | 208 | 208 | 201.2 | 1.000 V | 0.932 V | 1.40° |
| slow, 125 °C | 358 | 358 | 313.7 | 0.818 V | 0.697 V | 0.79° |
| tt, 125 °C | 298 | 298 | 249.8 | 0.933 V | 0.801 V | 1.06° |
| slow, −40 °C | 275 | 275 | 253.8 | 0.891 V | 0.785 V | 0.70° |
| fast, −40 °C | 173 | 173 | 170.2 | 1.054 V | 1.026 V | 0.44° |
| fast, 125 °C (second record, 1120 ns) | 243 | 243 | 221.3 | 0.896 V | 0.881 V | 0.68° |

(differential peak swings; start_ns from the start of en's rise, which the supplies share. The
last three rows: benches of commits 34fb7db and 75be935, same design files; fast, 125 °C ran its
second record, `startup-fast-hot-settle.md`.) The
tank stays below 1 mV until the bias block is up (its own start, 171 ns at tt, 27 °C on
`benches/bias.sp`, `bias-ctat-loop-start.md`), then grows to 90 % within 10-15 ns at tt and ~40 ns
at slow, 125 °C: the tail's gate follows the diode through the bypass, so the filter no longer
delays the start (1782 ns before the bypass at tt, 125 °C). At slow, 125 °C the swing reaches 0.59 V
by 330 ns and creeps to 0.82 V by 450 ns on the boosted current: 90 % of the steady swing would be
crossed at ~330 ns, but the bench draws its 90 % line at the larger of the two finals. Every
corner and temperature end of osc_start has run once from this bench (the slowest, 358 ns at slow,
125 °C, leaves 642 ns to the row's 1000 ns); a whole sign-off run has not.
