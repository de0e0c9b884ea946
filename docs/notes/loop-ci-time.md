# Loop and model benches: the time a corner takes

**Seen:** a clean-clone `.ci/run` took 109 minutes on an 8-core CI machine; the loop bench's main
transistor pass (1.27 us at 4 ps steps, after a 0.2 us hold pass that it simulated again) took 74-76
minutes at 14 ms a step there. Each tuning point was its own ngspice process (a start-up of 40 ns
or more each), and the static-offset deck ran 16 cycles at 1 ps steps.

**Cause:** work simulated twice (the hold), a comparison window (1 us) longer than the step's
response needs, a frequency count (ten reference cycles) taken on transistors after the phase had
settled, and tuning points bought one process at a time.

**Fix:**
- one transistor pass: the hold, the release placed on the feedback's phase and the main stretch
  are one ngspice transient (stop, measure, alter, resume: `release_control` in benches/pll.py,
  docs/notes/loop-hold-phase.md); the hold is 80 ns at least (the oscillator is kicked with 200 fC,
  as benches/stackrun.py does, and runs within a few ns; the feedback's period is read over the
  hold's last 60 ns);
- the comparison window is set before the run from the model: until the model's phase error stays
  within 10 % of the step of its final value (371 ns at tt against the old 1 us); the transistors run
  to that window and four cycles, and the window's last ten cycles give the count, the power and the
  frequency on transistors; the settled frequency error is the settling run's (behavioural
  oscillator and dividers, transistor detector, pump, filter and bias), from the release to the full
  form's end, at 50 ps steps at most (it had 20 ps);
- the choice of the form is made before the run from a lower bound of the pass's cost: its 4 ps
  steps at the tuning transient's cost a step, measured in the same run (the stack's bench circuit
  is a part of the loop deck);
- tuning is one transient a code staircase (benches/stackrun.py): the loop bench steps codes 4-11 at
  vpreset in one run and then the lock code's vctrl in 50 mV steps in another, its point nearest the
  lock held 100 ns for R15's check; the static offset runs 8 cycles at 2 ps steps and gives the reset
  overlap and the pump's turn-on too (the reset deck is gone).

**What it costs now** (this machine, shared with four other designers' runs, 8-10 ngspice processes
on 8 cores, 2026-12-21, schematic; one ngspice process at a time in each bench):

| step | loop bench, tt (run loop_tt4, commit 88cbe03) | steps | wall |
|---|---|---|---|
| codes 4-11 at vpreset, one transient | 143 ns | 35 842 | 164 s |
| code 7 in 50 mV steps, R15 plateau 100 ns | 230 ns | 57 574 | 235 s |
| pump, filter | operating point, ac | - | 1 s |
| static offset, reset, turn-on (8 cycles, 2 ps) | 53 ns | - | 131 s |
| transistor pass: hold to 94 ns, release at 98 ns, window 371 ns | 495 ns | 124 682 | 2011 s (16.1 ms a step) |
| settling run (behavioural oscillator and dividers), release to 1.95 us | 1.86 us | 42 572 | 320 s |
| whole bench | | | 48.0 min |

The loop bench at slow (run loop_slow2, commit 1680866, the stack of 56030be): codes 4-11 179 s and
two bank steps measured again 165 s, the lock code's sweep 257 s, two static-offset runs 294 s (the
first started 70 ps off at slow), the transistor pass 2458 s (147 692 steps to 586 ns: the window is
461 ns there, 16.6 ms a step), the settling run 291 s (46 684 steps): 61.1 min. At fast (run
loop_fast1, commit c578c63): the transistor pass 2030 s (115 052 steps to 457 ns, window 333 ns, 17.6
ms a step), the settling run 293 s: 51.5 min.

| step | model bench, tt (run model_tt4, commit 1513fdb) | steps | wall |
|---|---|---|---|
| 16 codes at vpreset and code 8 across the window, at 27 C | 431 ns | 107 914 | 464 s |
| four lock codes in 50 mV steps, one transient | 415 ns | 103 884 | 470 s |
| static offset; chain delay | | | 157 s; 114 s |
| the same search-and-curve at -40 C; at 125 C (run twice whole: one unsettled bank step) | 431 ns; 431 + 478 ns | | 492 s; 430 + 440 s |
| the controller's RTL around the plant: 2 cold starts, 4 temperature sweeps | | | ~3 min |
| whole bench | | | 44.4 min |

The transistor pass's steps are set by the design (4 ps at most, trap): 124 682 steps where the old
bench ran 0.2 us + 1.27 us (~368 000 steps); its cost a step here was 16 ms with the machine full
(5.2 ms in run A of the README, 27.5 min for 318 785 steps with few runs beside it; about 14 ms
in the clean-clone CI run of commit 2391017). At 5 ms a step the loop bench would
take about 21 minutes at tt and the model bench about 30 (its stack transients run at ~3-4 ms a
step): both above the 15 minutes aimed at. What would cut further, not done: a shorter comparison
window (10 % of the step is the least that separates a 20 % gap from the response's tail), the
search at the range's ends from fewer codes (every code at vpreset is asked of the plant), and the
chain and offset decks folded into the tuning transient. Since this table, a plateau found unsettled
is measured again in a short transient of its own (commit 1680866), not the whole staircase (the
125 C search above ran twice, 440 s more).
