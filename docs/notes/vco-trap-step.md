# vco bench: the trapezoidal rule reads the tank slow by (w h)^2 / 12

**Seen:** the bench circuit (`benches/stackrun.py`, schematic, tt, 27 C, code 8, vctrl 0.85 V,
2026-12-21, run-folder decks of the step sweep) read the tank at 4.89599, 4.89133, 4.87308 and
4.85963 GHz with largest steps of 2, 4, 8 and 10 ps: 6 MHz low at 4 ps against 2 ps and 37 MHz low
at 10 ps. Halving the step halves nothing in the cost that matters: one simulated ns costs about
one ms of one core a step, so the bench's 8 transients of 55 ns at 4 ps cost twice those at 8 ps.

**Cause:** an undamped oscillation integrated by the trapezoidal rule keeps its amplitude but
advances its phase by 2 atan(w h / 2) a step instead of w h (the bilinear map), so the record runs
slow by about (w h)^2 / 12: 0.13 % at 4 ps and 0.53 % at 8 ps at 5 GHz. The error is systematic,
not noise: it is a property of the integrator, not of the circuit.

**Fix:** `stackrun.trap_frequency` maps the record's frequency back through the bilinear map on
the window's own steps; the vco bench steps at most 8 ps (25 steps a cycle) and corrects every
frequency (`trap_correct=True`). Corrected, the same four runs read 4.89753, 4.89750, 4.89760 and
4.89775 GHz: 8 ps corrected lies within 0.1 MHz of 2 ps corrected. The correction is exact for a
linear tank and leaves the tank's own non-linearity (a fraction of an MHz here) in the figure.
