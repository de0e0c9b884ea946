# pn bench: a kick's phase shift read against a drifting, alternating oscillation

**Seen:** a test transient of five kicks 16 ns apart (run folder pn_scratch/kick1, slow, 125 C,
code 6, vctrl 0.85 V, 1 ps steps, extracted stack): after the 20 ns run-in the frequency still
rose by ~3 kHz/ns, and alternate periods differ (a saw-tooth of ~0.01 mrad on the crossings,
the divider below the tank loading odd and even periods unequally). Reading each shift from lines
fitted to the crossings just before and just after, the small kicks' shifts moved with the
choice of windows: ctap's read +0.15 to +0.24 mrad, vt's -0.85 to -0.93 mrad, and with one
record-wide quadratic drift the fit left 3.6 fs rms of residual. Then, with one model of degree 5
and 2 ns of relaxation (below), the first run at tt (run pn_tt, commit a537624, 27 C, code 8)
stopped on its own linearity check: tank_p's 20 fC kick at 68 deg read 1.128 times the shift its
10 fC kicks predict; the fit left 1.06-1.09 fs rms (0.23-0.30 at slow), and its residual showed
each kick still moving 2-3 ns after it (vt's shift grew 1-2 % from 2 to 3 ns after the kick).

**Cause:** the drift is still settling (the varactor gates' and ctap's slow nodes), and a line
extrapolated 2-3 ns across the relaxation carries its curvature into the step; the alternation
biases any window with an odd count of crossings. At tt the run-in drifts more and the kicks
relax more slowly than at slow (vt's ISF is two and a half times slow's, nearly all mean).

**Fix:** one least-squares model of the whole record (measure.isf.kick_response): a Legendre
polynomial in the crossing's index for the drift, a term for the alternation, and a step at each
kick, the crossings within the relaxation after a kick left out; degree 7, 3 ns of relaxation,
kicks 5 ns apart and a 25 ns run-in (oscnoise.FIT_DEGREE, RELAX, GAP, T_RUNIN). On run pn_tt's
record, degree 7 leaves 0.3-0.4 fs and the linearity pairs read 0.97-1.04; on pn_slow's,
0.99-1.01 either way.
