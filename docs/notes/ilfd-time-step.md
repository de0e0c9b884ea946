# ilfd bench: how the divider's phase read moves with the time step

**Seen:** the ilfd bench cost 54 minutes a run at 4 ps steps (tt, 125 C, 3885 simulated ns, the
real bias block in the deck; 2026-12-21), against a budget of 12. R15's phase bound is 2 degrees of
the divided clock, 2.2 ps at 2.5 GHz: the step must keep the edges' timing well inside that, and no
finer.

**Measured:** one plateau of the bench circuit (`benches/stackrun.py`, the bias block stood in for
from its operating point; schematic, tt, 27 C, code 8, vctrl 0.85 V, 125 ns, R15 over its last
103 ns; stack of commit 2a95016; run-folder decks `ix_step_c8_*`, 2026-12-21), the largest step
swept, the machine shared by five designers:

| step | tank, corrected (raw) GHz | phase deg | phase pp deg | steps | wall s |
|------|---------------------------|-----------|--------------|-------|--------|
| 4 ps | 4.88889 (4.88275) | 47.48 | 0.03 | 31300 | 82.0 |
| 8 ps | 4.88900 (4.86462) | 47.48 | 0.11 | 15682 | 38.0 |
| 12 ps | 4.88925 (4.83498) | 47.46 | 0.19 | 10481 | 30.6 |
| 16 ps | 4.88896 (4.79603) | 47.54 | 0.30 | 8009 (414 rejected) | 27.9 |
| 20 ps | 4.88998 (4.77640) | 47.70 | 0.19 | 7248 | 34.0 |
| 24 ps | 4.89064 (4.77627) | 47.46 | 0.23 | 7235 | 32.2 |

Against 4 ps the phase moves by 0.06 degrees at 16 ps (0.01 at 8 and 12 ps, 0.22 at 20 ps); the
peak-to-peak floor (the edges' timing noise from the linear interpolation of the crossings) grows
from 0.03 degrees at 4 ps to 0.30 at 16 ps, a seventh of the bound. Every step divided. The tank's
frequency, corrected for the trapezoidal rule (`stackrun.trap_frequency`), stays within 0.1 MHz of
4 ps up to 16 ps and 1.8 MHz at 24 ps. Above 16 ps ngspice's own truncation-error control takes
over (about 17 ps on average, with more Newton iterations a step), so 20 and 24 ps cost more than
16 ps.

**Cause:** the cost is one Newton iteration of the whole bench circuit (about 0.5 ms, four to five
a step); a coarser step saves iterations until the truncation error, not the cap, sets the step.

**Fix:** the ilfd bench steps at most 16 ps (the cheapest per simulated ns: 0.22 s/ns here against
0.30 s/ns at 8 ps and 0.66 s/ns at 4 ps) and corrects the tank's frequency; its phase read stays
within 0.1 degree of the 4 ps read and its noise floor at 0.3 degrees peak to peak.
