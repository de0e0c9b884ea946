# Loop and model benches: the time a corner takes

**Seen:** the last CI run hit its 120-minute limit. On this machine (shared by 8-10 ngspice runs,
2026-12-21, schematic) the loop bench took 48-61 min a corner, 33-41 min of it its transistor pass
(hold, release and a 333-461 ns comparison window: ~120 000 steps of 4 ps at 16-18 ms a step; runs
loop_tt4, loop_slow2, loop_fast1), and the model bench 44 min at tt (run model_tt4) and hit its
time-out at slow. The budget is 22 core-minutes a corner for each bench (two processes at once
count twice) and pytest under 60 s.

**Cause:** the transistor pass carried the whole comparison window (the full form's choice was
made from seconds a step); every stack transient ran at 4 ps; vctrl plateaus were 25 ns (40 ns for
large steps) where the settling they wait for is mostly done in 15 ns (docs/notes/vco-plateaus.md);
and at 8 ps ngspice stopped on whole-ns edges, each stopped try a partial run thrown away
(docs/notes/model-step-8ps.md).

**Fix:**
- the loop bench in the two-run form that the specification's check allows: the transistor pass
  is the hold (45 ns, as short as the feedback's period reading needs: four periods after 20 ns),
  the release with its phase step and eleven reference cycles (the ten after the release and the
  one that the last paired feedback edge needs): 31 200-31 600 steps of 4 ps. The count, the
  correction's sign, power and lk come from those ten cycles on transistors
  (docs/notes/loop-count-window.md); freq_err_ppm from the settling run (behavioural oscillator and
  dividers fitted at the corner, transistor detector, pump, filter, bias and vwin, placed on the
  pass's edges by a calibration run: docs/notes/loop-settle-alignment.md); model_error_pct the
  larger of the model against the transistors over the ten cycles and against the settling run
  over the window. The full form is chosen only if its pass fits PASS_STEPS (50 000) steps: a
  count, never seconds (it would need ~458 000);
- every tuning transient of both benches at 8 ps steps with the frequency of each window corrected
  for the trapezoidal rule (benches/stackrun.py, trap_frequency); the loop bench's lock point is
  placed where the 4 ps pass shows 5.00 GHz (0.13 % above it in continuous time, `trap_needed`);
- vctrl plateaus of 15 ns measured over their last 5 ns (30 ns for a step of more than 0.1 V):
  on code 6 at tt the sweep's points read 0.13-0.21 MHz below the 25 ns plateaus' (runs loop_tt_a
  and loop_tt_b), the same on each point, Kvco 224.3 against 225.0 MHz/V and the step
  capacitances within 1 %;
- plateaus nudged off whole ns (1.618 ps each), and a transient that stops twice run again at 4 ps.

**What it costs now** (this machine, shared by 8-10 ngspice processes, 2026-12-21, schematic; at
most two ngspice processes at once in each bench; "ngspice" is the sum over processes, the
core-minutes):

| step | loop bench, tt (run loop_tt_c, commit 9c7cc70) | steps | wall |
|---|---|---|---|
| codes 6, 7 at vpreset, one transient (8 ps) | 42 ns | 5 315 | 27 s |
| code 6 in 50 mV steps, five points (8 ps) | 90 ns | 11 333 | 68 s |
| pump, filter | operating point, ac | - | 2 s |
| static offset, reset, turn-on (beside the pass's hold) | | - | 155 s |
| transistor pass: hold to 49.6 ns, release at 53.2 ns, ten cycles (KLU) | 123.6 ns | 31 179 | 396 s (12.7 ms a step) |
| settling run's calibration, free-running | 40 ns | - | 11 s |
| settling run, release to 1.83 us (beside the pass) | 1.78 us | 40 734 | 315 s |
| whole bench | | | 10.3 min wall, 16.2 min ngspice |

The last run at tt (run loop_tt, commit 204bdc0, the settling deck's kit buffer on fb): tuning
29 + 63 s, static offset 161 s, the pass 445 s (31 179 steps, 14.3 ms a step), calibration 10 s,
settling run 406 s (40 238 steps): 12.0 min wall, 18.6 min ngspice.

The loop bench at slow (run loop_slow, 125 C; started at commit 9c7cc70 with the settling deck of
commit 49a0c9b, the same code throughout): codes 6, 7 and then 5 (two transients, 51 s), code 5's
sweep 65 s, static offset 174 s, the pass 470 s (31 633 steps, 14.9 ms a step), calibration 14 s,
settling run 426 s: 12.9 min wall, 20.0 min ngspice.

| step | model bench, tt (run model_tt_a, commit 0d0c013) | steps | wall |
|---|---|---|---|
| 16 codes at vpreset and code 8 across the window, 27 C (8 ps) | 391 ns | 49 035 | 240 s (+33 s stopped try) |
| codes 14, 12, 8, 4, 2 at vpreset and code 8 across the window, -40 C | 250 ns | 31 353 | 175 s (+49 s) |
| the same at 125 C | 250 ns | 31 351 | 133 s (+68 s) |
| codes 5, 6, 7 around 5.00 GHz, one transient | 180 ns | 22 601 | 94 s (+68 s) |
| codes 9, 10, 11 around 4.80 GHz, one transient | 180 ns | 22 601 | 128 s (+66 s) |
| pump at each lock point (5); filter | | | 7 s |
| static offset; chain delay | | | 175 s; 87 s |
| the controller's RTL around the plant: 2 cold starts, 4 temperature sweeps (two at once) | | | 69 s of processes |
| whole bench | | | 12.4 min wall, 22.1 min ngspice (4.7 min of it stopped tries) |

The stopped tries were at whole-ns edges. With the plateaus nudged off them (run model_tt, tt,
commit 902b263, the same model path as 0d0c013 otherwise) the model bench ran without a stopped
try: the 27 C search 274 s (49 048 steps), -40 C 175 s, 125 C 168 s (31 357 steps each), the lock
sweeps 123 s and 116 s (22 607 steps each), pumps 6 s, static offset 152 s, chain 69 s, the RTL's
six runs 65 s of processes: 9.8 min wall, 18.0 min ngspice, ~19.2 core-minutes with the RTL. Its
figures: bw 2.220-2.605 MHz over the five lock points (codes 5, 6, 7 at 5.00 GHz, 9, 10 at
4.80 GHz), pm_min 55.88 deg, lock_time 27.17 us, temp_hold 165 K (model, schematic tables). The
loop bench took 16.2-18.6 core-minutes at tt and 20.0 at slow.

The model bench at slow (run model_slow, 125 C, commit 4d73615): the 125 C search 220 s and four
unsettled code steps measured again 110 s, -40 C 156 s and one plateau again 64 s, the lock sweeps
118 s and 105 s with one plateau again 34 s, static offset 167 s, chain 75 s, the RTL 60 s of
processes: 10.9 min wall, 18.6 min ngspice (~19.6 core-minutes with the RTL); the re-runs were of
code steps at 125 C, not of the shortened vctrl plateaus. Its figures: bw 1.919-2.412 MHz, pm_min
57.86 deg, lock_time 26.61 us, temp_hold 112.95 K, not met (docs/notes/model-temp-hold-slow.md).

**Not done / open:** the model and loop benches at fast were not run in this form. model_match at tt is not met: 21.6 % (docs/notes/loop-settle-model-gap.md). pytest: 244 cases
in 24-29 s here.
