# Model bench: what makes the plant's tuning tables, and why so little is swept

**Seen:** the controller's plant (model/plant.py) needs, at each temperature it is run at, every
code's frequency at vpreset (the search may visit any code) and, for every code the loop may close
on, a curve across the whole 0.35-1.35 V window (vctrl is clamped there and the plant never
extrapolates). The temperature hold (R12) closes the loop on every code the tracking walks through
between -40 and 125 C: at tt some eight codes of 16, at three temperatures. Swept in 50 mV steps
as one transient a code, that is ~20 plateaus of ~25 ns a code and temperature: about 12 us of stack
transient, some four hours a corner at the ~1.2 s a simulated ns the stack bench took on this
machine (benches/stackrun.py, tt, 2026-12-21, schematic, the machine shared).

**Cause:** a 50 mV step settles through the varactor gates' bias resistors in ~15 ns, a bank step
through the bank switches' ~29 kOhm drain bias in 3-25 ns; the cost is the number of plateaus, not
the number of processes.

**Fix (what the model bench measures, `benches/pll.py model`):**
- at each temperature (the corner's, and each end of -40..125 C that is not the corner's, the deck
  setting its own temperature): one transient with every code at vpreset in Gray order (one band
  bit changes a step), then its last code (8) across the window at 1.20, 1.35, 0.50 and 0.35 V;
- at the corner's temperature: each lock point of both references (a code whose curve reaches the
  target with vctrl inside 0.50-1.20 V, chosen from code 8's curve scaled by (f / f_8)^3, then
  measured) swept over the three 50 mV points around it, all lock points in one transient;
- the walked codes (between the codes nearest each target at vpreset at the two ends, one more each
  side) get a curve at every temperature: their measured points, and at code 8's window points their
  vpreset frequency plus code 8's curve scaled by (f / f_8)^3 (a varactor's capacitance step moves an
  LC tank's frequency by f^3 L dC / 2). The scaling's error against the measured points of the lock
  codes at the corner's temperature is printed as `shape_err_mhz`; `sources` in the tables
  (plant_tables.json in the run folder) says which points are measured and which scaled.
Codes the loop cannot close on keep their single vpreset point, so a controller that closes on one
of them stops the plant (PlantError) rather than run on a made-up curve.
