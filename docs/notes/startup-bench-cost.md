# startup bench: 24-36 minutes a run against a budget of 3

**Seen:** the startup bench at tt, 125 °C (`signoff sim signoff/ebepll.toml startup --corner tt
--at temp=125`, schematic, 2026-12-21, the benches of the stack's first landing): 36 minutes of one
core, 2155 s of it in one transient of 450 126 accepted time points for 2.5 simulated µs (8 ps at
most: 312 500 if every step had been 8 ps), 4.8 ms a step. At tt, −40 °C 27.7 minutes. CI runs it at
three corners and both temperature ends with every other bench at once; the last whole run hit its
120-minute limit.

**Cause:** three, in this order of weight.
1. The stretch: 2.5 µs were simulated to see a start that takes ~240 ns (tt, 27 °C, below) and to
   wait for a final swing while the bias block's start-up flag `stup` is high (its timer runs
   2.1-3.5 µs), where the swing creeps down by ~1 % every 50 ns from 500 ns to 800 ns.
2. The noise source: ngspice's trrandom puts a breakpoint at every new sample (every 50 ps), and
   after each breakpoint the step restarts at a tenth of its size and at first order. At 8 ps that
   added 44 % of steps (450 126 against 312 500); at 16 ps it doubles them (62 604 against ~31 900
   for 500 ns, runs below).
3. The step: 8 ps was chosen for frequency (25 a cycle); the bench reads an amplitude and a count.

**Fix:** (benches/startup.py)
- The record is 600 ns. A start counts only if it comes at least 100 ns (the final window, which
  is also R15's window for the divider) before the record's end; if it does not, or the record's
  swing has not settled, the same deck runs once more to 1120 ns (the row's 1000 ns plus the final
  window), and a start not seen there prints start_ns = 1120, a failing figure. Only a failing or
  late start pays for the second record.
- The final amplitude is judged twice: the record's last 100 ns (halves within 2 %, or moving
  toward the steady swing: `startup-fast-hot-settle.md`), and a steady run from the operating
  point (stup low, the tail filter in place, every bias at its DC value: the state after the
  start-up flag has fallen), 60 ns at the same step with the stack's 200 fC kick, whose last 30
  ns's halves must agree within 2 % and where the ILFD must divide (a count), or the bench fails.
  The 90 % line is drawn at the larger of the two, so a record that ends high on the boost cannot
  lower the line, and a record that never reaches 90 % of the steady swing shows no start.
- The noise: the same densities from the same two .noise runs (tank at f0, ring at f0 / 2), as 96
  seeded sine currents a source over ±25 % of f0 (and of f0 / 2), one in each of 96 equal slots at
  a seeded place and phase, each of amplitude S·sqrt(2B/96): the same density over the band where
  the tank and the ring can start, and no breakpoints. Out of that band the trrandom source's
  white noise is left out; the tank filters it.
- Steps of at most 20 ps.

**Step and noise comparison** (tt, 27 °C, code 8, supplies, en and vctrl ramped over 50 ns from
0, uic; schematic; the bench's own measurements on 500 ns records; run folder build/exp of
2026-12-21, the design files of commit 977cd1b; the final amplitude from the record alone):

| max step | noise | accepted steps | transient (min) | t90 (ns) | t_div (ns) | swing 450-500 ns (V) | divider phase (deg) | R15 pp over 395-495 ns (deg) |
|---|---|---|---|---|---|---|---|---|
| 8 ps | tones | 62 519 | 4.92 | 238 | 222.8 | 1.0319 | 47.78 | 2.06 |
| 12 ps | tones | 41 700 | 3.56 | 238 | 222.9 | 1.0331 | 47.78 | 2.13 |
| 16 ps | tones (800 ns record) | 51 038 | 5.48 | 235 | 222.9 | 1.0330 | 47.86 | 2.17 |
| 20 ps | tones | 27 852 | 2.52 | 238 | 222.8 | 1.0313 | 47.65 | 2.03 |
| 24 ps | tones | 26 077 | 2.82 | 238 | 222.9 | 1.0300 | 47.64 | 1.90 |
| 16 ps | trrandom, 50 ps | 62 604 | 4.49 | 238 | 223.7 | 1.0259 | 47.73 | 2.90 |

t90 moves by one 1 ns bin or less (the tank grows from ~0.5 mV to 0.77 V between 222 and 230 ns:
its start is set by the tail's current reaching the tank's loss, not by the noise's level or the
step), t_div by 0.1 ns, the swing by 0.3 % from 8 to 24 ps. The divider's phase to the tank moves by
0.14° of its 180°: the trapezoidal rule slows the tank by ~3 % at 20 ps ((ωh)²/12) and the ring
with it, so the injection's detuning is kept. At 24 ps the step control holds the step near 19 ps
(26 077 steps for 500 ns), so 20 ps is where the step stops paying. The sine noise reads the same
t90 as the trrandom source at the same step, with half its steps; the trrandom's white noise, on
all the record, moves the divider's phase more (2.90° peak to peak against 2.17°).

R15 over 395-495 ns reads ~2° at every step: the divider is locked (no divided period outside
1.5-2.5 tank periods after 223 ns) but its phase still follows the tank's frequency, which settles
by +50 MHz from 250 to 450 ns (ring phase 6.9° peak to peak over 250-350 ns, 1.96° over 400-500,
0.63° over 500-600: e1_tones16 in the same folder). That is why the record is 600 ns and not 500.

**The bench as committed** (`signoff sim signoff/ebepll.toml startup --corner C --at temp=T`,
schematic, 2026-12-21, the design files of merge 977cd1b, bench of commit d539ba2; every run alone
from this bench, the machine shared with other work):

| corner, temperature | start_ns | accepted steps (rejected) | Newton iterations | transient (min) | bench wall (min) |
|---|---|---|---|---|---|
| tt, 27 °C | 237 | 33 724 (7 084) | 145 501 | 3.73 | 4.31 |
| tt, −40 °C | 208 | 34 977 (7 817) | 163 973 | 3.94 | 4.37 (beside tt, 125 °C's first try) |
| tt, 125 °C | 298 | 31 643 (4 437) | 125 961 | 3.34 | 3.74 |
| slow, 125 °C | 358 | 30 336 (939) | 101 905 | 2.30 | 2.72 |
| slow, −40 °C (commit 75be935) | 275 | 32 532 (4 207) | 135 074 | 3.25 | 3.80 |
| fast, −40 °C (commit 34fb7db) | 173 | 37 271 (8 952) | 182 395 | 3.13 | 3.64 |
| fast, 125 °C (commit 34fb7db: second record) | 243 | 31 581 + 58 386 | — | 10.14 | 10.45 |
| fast, 125 °C (commit 75be935) | 252 | 31 581 (3 181) | 126 177 | 3.00 | 3.43 |

tt, 27 °C and slow, 125 °C ran again on commit 9c12e71 (the bench of 75be935) with the same
figures to the last digit: 4.13 and 2.39 minutes. With the bench as it stands (commit 75be935) every corner and temperature end saw its start in
the first record; before it, fast, 125 °C paid for the second (`startup-fast-hot-settle.md`). The
six runs of CI (three corners, both temperature ends) cost 3.4-4.4 minutes each here, ~23 minutes
of one core in all, against ~3 hours before. The cost is the Newton
iterations (1.3-1.6 ms each here): the large swings at tt reject ~17 % of the time points at 20 ps,
so the tt runs cost ~40 % more than slow, 125 °C. Against the budget of 3 minutes a run the tt runs
are still over by up to 1.4 minutes on this shared machine. Left as they are: a shorter record (550
ns) would leave R15's 2° bound within ~0.5° at tt, −40 °C (1.40° over 500-600 ns) and, once missed,
costs the second record; a coarser step saves nothing past 20 ps (above).

Each run's wall time depends on the machine's load (4.3-6.5 ms a step above, with four to six other
ngspice runs on the eight cores).
