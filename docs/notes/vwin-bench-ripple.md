# vwin: a slow ramp with 5 GHz on it is too dear to simulate whole

**Seen:** 2026-12-21, schematic, plain ngspice at tt: the vwin bench costs ~2.2 ms of wall time a time
point (~0.7 ms an iteration, ~130 kit devices with the output flip-flops). Resolving the tank's 5 GHz
takes ~10 points a cycle, ~110 s of wall time a microsecond, while the comparators need a ramp of
~10 mV/µs to read their thresholds within ~2 mV (docs/notes/vwin-comparator-lag.md): the 0.3-1.4-0.3 V
ramp with the ripple throughout would run for hours. Four ngspice facts met on the way:
- a ripple from a SIN or a B-source into a small node is not resolved by the step control: with a
  20 ns maximum step it was sampled 5 times in 100 ns; the step only follows it when the ripple moves
  a charge well above chgtol, as it does through the wells' coupling into the 0.77 pF on vctrl;
- `alter @v[pwl] = [ ... ]` kept at most ~800 numbers of a longer list (silently), and `$&vec[i]`
  is not substituted on a command line (`&w[0]: no such variable`);
- a `let` made after the first transient belongs to its plot and is gone after the second;
- `stop when` / `resume` in a batch control section re-ran analyses instead of continuing.

**Fix:** `benches/vwin.sp` runs the same ramp twice: a quiet pass (20 ns maximum step) finds the four
switching instants, then the ripple pass switches the tank stand-in on from 150 ns before to 80 ns
after each of them (an envelope PWL of 18 corners, set by `alter` from scalar vectors of the first
plot and checked before the pass). The ripple reaches vctrl as it does in the IP, from a 0.4 V tank
stand-in through 25 fF into the wells' 0.77 pF: 24.5 mV pp, printed as ripple_mvpp. The step control
then takes ~6 points a cycle inside the windows. A probe of one crossing (vlo falling, tt, 27 °C,
75 mV/µs, ripple throughout, with the signoff start-up file) read 0.50907 V with that step control and
0.50903 V with a 10 ps maximum step (20 points a cycle); 0.50851 V without the ripple. Every
switching of the ripple pass must fall inside its window, or the bench prints no figure.
Wall time: 87-97 s a run (`signoff sim ... vwin`, tt, slow, fast, -40 and 125 °C, 2026-12-21, with
other designers' runs sharing the machine), most of it the ripple pass.
