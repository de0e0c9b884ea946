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
on 8 cores, 2026-12-21, schematic): see the table in the final lines of this note, filled from the
runs named there.
