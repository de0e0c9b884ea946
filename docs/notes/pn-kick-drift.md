# pn bench: a kick's phase shift read against a drifting, alternating oscillation

**Seen:** a test transient of five kicks 16 ns apart (run folder pn_scratch/kick1, slow, 125 C,
code 6, vctrl 0.85 V, 1 ps steps, extracted stack): after the 20 ns run-in the frequency still
rose by ~3 kHz/ns, and alternate periods differ (a saw-tooth of ~0.01 mrad on the crossings,
the divider below the tank loading odd and even periods unequally). Reading each shift from lines
fitted to the crossings just before and just after, the small kicks' shifts moved with the
choice of windows: ctap's read +0.15 to +0.24 mrad, vt's -0.85 to -0.93 mrad, and with one
record-wide quadratic drift the fit left 3.6 fs rms of residual.

**Cause:** the drift is still settling (the varactor gates' and ctap's slow nodes), and a line
extrapolated 2-3 ns across the relaxation carries its curvature into the step; the alternation
biases any window with an odd count of crossings.

**Fix:** one least-squares model of the whole record (measure.isf.kick_response): a degree-5
Legendre polynomial in the crossing's index for the drift, a term for the alternation, and a
step at each kick, the crossings within 2 ns after a kick left out. Residual 0.23-0.30 fs rms
over 286 crossings (runs pn_a1, pn_a2); the last kick of each transient read 8 ns after it
instead of 2 ns moves its shift by 0.02 % (tank_p) and 0.9 % (tank_n); the amplitude 2 ns after a
kick is within 0.1 % of its value before.
