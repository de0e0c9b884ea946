# Loop decks: a convergence aid that changed the oscillator

**Seen:** timing probes of the loop deck at tt (`benches/loop/loop.sp`, 10 ns, schematic) with one
block left out (the lock detector, the cml2cmos or the logic-clock dividers) stopped at the operating
point: "Transient op failed, timestep too small", after many "out of range for cosh" lines from the
kit varactor's behavioural charge source. `.options rshunt=1e9` (a 1 GOhm conductance from every node
to ground) made all of them converge, and was put in the loop decks. The next tuning sweep then read
the stack 8 % fast: code 4 at 0.75 V gave 5.628 GHz with it and 5.206 GHz without it
(`benches/loop/tune.sp`, tt), while the operating points differed by no more than 12 mV (vvar, fed
through 1.25 MOhm).

**Cause:** not traced to a device. The operating point is the same, so the shunt acts in the
transient, most likely on the internal nodes of the varactor model's charge-defined element.

**Fix:** no deck uses rshunt. The whole loop deck and every deck of the loop script converge without
it at tt; a corner whose operating point fails is a failed run, named as such.
