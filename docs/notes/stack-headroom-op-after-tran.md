# headroom bench: the pump's operating point failed after the transient at ss, -40 C

**Seen:** `signoff sim signoff/ebepll.toml headroom --corner slow --at temp=-40` (schematic,
2026-12-21, with the temperature-rising i_vco): the transient ran and gave its figures (stack 3.84 mA,
tail Vds 0.264 V), then the first `op` for the pump's current failed: gmin, true gmin and source
stepping all failed, "Timestep too small; trouble with xbias.xq1", and the bench exited 1. The same
deck passed at this corner before the bias block's second V/R loop was added.

**Cause:** ngspice starts a later operating point from the previous analysis's state; from the
transient's end (the oscillator mid-swing, the ring latched) the Newton iteration does not find the
bias block's point. From the netlist's own start it converges (true gmin stepping), as the transient's
own operating point did.

**Fix:** `reset` before the pump's operating points, which then start from scratch. A run-folder copy
of the deck with a 2 ns transient then read icp_up 91.0 µA and Icp·R1 2.619 V at this corner.
