# ilfd bench: 6 ns after b1 closes is too short at slow, 125 C

**Seen:** `signoff sim signoff/ebepll.toml ilfd --corner slow --at temp=125` (schematic, commit
798a58e, 2026-12-21, run folder `build/ilfd_slow_125`): every point divided, but the two points
reached by closing b1 at 1.35 V read a phase excursion close to R15's bound: code 6 (4 -> 6) 1.94
degrees peak to peak with the tank moving -3.77 MHz between its window's halves, code 10 (8 -> 10)
1.62 degrees and -2.28 MHz, against 0.2-0.7 degrees and under 0.4 MHz on the other 25 points. The
settling check passed them: their phase moved only -0.33 and -0.28 degrees between the window's
first and last tenth (bound 0.5).

**Measured:** the bench circuit at slow, 125 C (16 ps, bias stood in for; run-folder deck
`ix_settle`, same commit), the tank's frequency over 3 ns and the divider's phase (1 ns) against
their final values: after b1 closes at 1.35 V (code 8 -> 10) the tank read +122 MHz at 3 ns, +30 at
6 ns, +3.0 at 10 ns, +0.86 at 15 ns and +0.37 at 20 ns, the phase 1.68 degrees at 5 ns, 0.27 at
8 ns and 0.14 at 12-15 ns; at 0.35 V +116, +10, -1.3 and -0.2 MHz at 3, 6, 10 and 15 ns. After b1
opens -5.4, -2.3, -0.9 and -0.3 MHz at 3, 6, 10 and 15 ns; after a 0.5 V step of vctrl 5.6, 3.8,
2.4, 1.25 and 0.78 MHz at 3, 6, 10, 15 and 20 ns with the phase within 0.1 degree from 3 ns.

**Cause:** an open bank switch's drains sit high on their 28.8 kOhm bias; when its gate rises it
stays off until they fall through those resistors (docs/notes/vco-code-steps.md), slower at slow
(res high) and hot. The tank's frequency then sweeps by tens of MHz over the first 10 ns and the
divider's phase, set by the detuning between the tank and the ring's bank copy, follows it.
The check of the phase's drift saw the tail only weakly because most of the move lay before and
early in the window.

**Fix:** 15 ns after b1 closes and 10 ns after it opens (b0 and vctrl steps keep 6 ns); the
settled judgement also bounds the tank's drift between the window's halves (1 MHz), so that a
point whose window began on a moving tank is run again with twice the settling. Rerun:
`build/ilfd_slow_125b` (see docs/notes/ilfd-ci-time.md).
