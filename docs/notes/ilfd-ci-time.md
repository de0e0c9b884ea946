# ilfd bench: its cost a run

**Seen:** the ilfd bench took 54 minutes a run (tt, 125 C: 3885 simulated ns, 10 codes of 381 ns
and probes, 4 ps steps, the real bias block in the deck; 2026-12-21) against a budget of 12 minutes:
CI runs it six times at once with the vco and startup benches, and the last CI run hit its limit.

**Cause:** the cost is the simulated time at one to five Newton iterations of the whole bench
circuit a step. R15's 100 ns at some 30 points is 3 us that no design of the bench removes; the
rest was the bench's: 4 ps steps where 16 ps read the divider's phase within 0.1 degree
(docs/notes/ilfd-time-step.md), 25 ns of settling before each window where the divider's phase
settles within 5 ns (docs/notes/ilfd-settling.md), one transient and operating point a code, a
probe of 25 ns run again in full for every code it found inside, and the bias block's transistors.

**Fix:** one transient a group of four codes at one or two control voltages (`stackrun.group_steps`,
shared with the vco bench), 16 ps steps, 10 ns from the operating point and 6-15 ns after a step
by the bit that moves, each code decided at its deciding end (a point it needs anyway) before its
other points are run, every point simulated once, the bias block stood in for from its own
operating point in the run, and each point judged settled by its divider's phase and its tank's
frequency across the window.

**Measured** (this machine, shared by five designers, one ngspice process at a time, schematic):

| run | commit | corner, temp | points | simulated ns | transients | wall |
|-----|--------|--------------|--------|--------------|------------|------|
| before (the bench as of 2a95016, its own figure) | before 2a95016 | tt, 125 C | 30 | 3885 | 10 codes and probes | 54 min |
| `build/ilfd_tt_125` | 798a58e | tt, 125 C | 34 | 3645 | 6 | 10.15 min |
| `build/ilfd_slow_125c` | ef80a18 | slow, 125 C | 26 | 2826 | 7 | 6.53 min |
| `build/ilfd_tt_m40` | ef80a18 | tt, -40 C | 28 | 3039 | 7 | 11.12 min |
| `build/ilfd_tt_125b` | ef80a18 | tt, 125 C | 34 | 3695 | 7 | 9.87 min |
| `build/ilfd_tt_27` | ef80a18 | tt, 27 C | 34 | 3690 | 9 | 11.54 min |

Every point divided in the five new runs: tt, 27 C 4.544-5.317 GHz, worst phase excursion 0.91
degrees; tt, 125 C 4.488-5.275 GHz (798a58e) and 4.532-5.275 GHz
(ef80a18), worst phase excursion 0.68 degrees; slow, 125 C 4.576-5.244 GHz, 0.58 degrees; tt,
-40 C 4.607-5.287 GHz, 0.76 degrees. A run's cost follows the codes whose band touches 4.70-5.10
GHz (11 at tt, 125 C with ef80a18, where code 10's top read 4.7001 GHz settled and 4.6953 GHz at
798a58e, 6 ns after b1 closed; 8 at slow, 125 C; 9 at tt, -40 C; 11 at tt, 27 C by the vco bench)
and the machine's load: 0.12-0.22 s a simulated ns here (2.5-3.6 ms a step). In the runs of
ef80a18, 1 or 2 points lay on codes found outside the band by that very point (the code one step
past each side, or the start group's).

**Margin:** no run exceeded 12 minutes, but tt, 27 C (11 codes, 2.2-3.3 ms a step) took 11.5 and
tt, -40 C (9 codes, 3.3-3.6 ms a step) 11.1, while tt, 125 C with 11 codes took 9.9 minutes at
2.1-2.5 ms a step: the machine's load moves a run by 15-20 %. R15's 100 ns windows alone are 3.3 us
at 33 points, 7-12 minutes at these loads: the budget holds with the machine as loaded as today and
has no room for more points or a busier machine. Not run: fast (both ends), slow at -40 C.
