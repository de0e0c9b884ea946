# vco bench: its cost a run

**Seen:** the vco bench took 28-35 minutes a run (1600-1830 simulated ns at 4 ps steps with the real
bias block, tt and slow at both temperature ends, 2026-12-21), against a budget of 6 minutes a run:
CI runs it six times at once with the ilfd and startup benches, and the last CI run hit its limit.

**Cause:** one transient a code and a control voltage (each with its own operating point and
run-in), 4 ps steps (50 a cycle) to keep the frequency within a few MHz, and the bias block's 79
transistors in every deck.

**Fix:** one transient a group of four codes sharing b3 b2 at one window end (`stackrun.group_steps`,
shared with the ilfd bench), 8 ps steps with the trapezoidal rule's frequency corrected
(docs/notes/vco-trap-step.md), peaks refined by a parabola, the bias block stood in for by DC sources
from its own operating point in the run, and the edges shifted from the first attempt on
(docs/notes/vco-edge-on-step.md).

**Measured** (this machine, shared by five designers, one ngspice process at a time):

| run | commit | corner, temp | simulated ns | ngspice runs | wall |
|-----|--------|--------------|--------------|--------------|------|
| `build/vco_tt27_new` | 2a95016 | tt, 27 C | 645 | 13 transients, bias op, 6 AC | 5.94 min |
| `build/vco_tt27_b` | f7efeda | tt, 27 C | 645 | the same, edges shifted from the start | 3.81 min |

The two runs print the same figures but for the lock staircase's (the shifted edges): vctrl_5g
0.821815 / 0.821811 V, Kvco 214.71 / 214.44 MHz/V, C(vctrl) 0.7213 / 0.7215 pF. The eight group
runs went from 26.6-36.5 s each (a stop at 28 ns and a second attempt) to about 20 s. Only tt,
27 C was run; slow and fast, and both temperature ends, were not.
