# pfd bench: three ngspice traps met in bring-up

**Seen:** `benches/pfd.sp` at tt while it was written.

1. The offsets came out as −600, 0, +10 … ps instead of −500, −100, −50 …: `compose v values -500e-12
   -100e-12 …` reads the bare list as one expression (−500e-12 − 100e-12). **Fix:** negative entries
   in parentheses.
2. Figures computed after one transient were missing when printed after the next: a `let` made
   inside an analysis belongs to that analysis's plot. **Fix:** results that cross analyses are
   one-element vectors made before the first analysis (constants plot) and set by index.
3. The frequency-detection runs with fb periods of 7.143 ns and 5.714 ns aborted with "timestep too
   small" at a source edge, at every corner, and `meas avg` silently shortened its window to the
   abort time. **Fix:** periods on a 0.1 ns grid (7.2 ns, 5.6 ns); after every transient the bench
   checks the last time point reached the stop time, or prints meas_ok = 0 (checked by rerunning
   with 5.714 ns: meas_ok = 0).
