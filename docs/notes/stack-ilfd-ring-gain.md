# stack: first ring ILFD did not oscillate

**Seen:** run-folder deck with the stack's ring driven by ideal tank sources (tt, ctap held at 0.73 V):
a 1 fC kick decayed at 2.2-2.5 GHz for every size tried with 12 x 12 um coupling capacitors. An AC
loop-gain run (ring broken at the Q-to-I coupling) gave |L| = 0.85 where the phase crosses zero.

**Cause:** the stage-to-stage MIM (0.29 pF) into ~0.15 pF of gates kept only ~63 % of the swing, so the
cross-coupled pair's effective gm stayed below the load conductance (1/250 Ohm + gds).

**Fix:** 20 x 20 um coupling (0.81 pF, ~85 % kept); the loop gain at the zero-phase frequency rose to
1.4-1.5 and the ring oscillated at 2.8-3.0 GHz. (The ring was later rebuilt as clocked latches:
`stack-ilfd-corners.md`.)
