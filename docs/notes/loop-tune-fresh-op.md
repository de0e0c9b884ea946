# Loop bench: a second operating point in one ngspice session landed elsewhere

**Seen:** the loop script's first tuning sweep (`benches/loop/tune.sp`, tt, schematic) ran its
control voltages in one ngspice session with `alter`. The first point agreed with fresh runs; every
later one read ~9 MHz (0.2 %) low, and the curve was not monotonic (0.70 V: 5.0005 GHz, 0.75 V:
5.0005 GHz), so the lock point could not be found. The same point run twice in one session gave
5.02965 and 5.02029 GHz.

**Cause:** each `tran` recomputes the operating point from the previous transient's last state. The
second search converged to another solution: the stack's tail node at 0.965 V instead of 1.369 V (the
pair's source-gate voltage 0.2 V instead of 0.6 V) with 0.2 mA more supply current. A fresh process
starts from ngspice's own initial guess and lands on the physical point, as the loop deck does.

**Fix:** the script runs every tuning point in a fresh ngspice process (`benches/pll.py`, `tune`).
