# Jitter budget: the block-noise decks' two bring-up failures

**Seen (1):** the first hand run of `benches/loop/noise_edges.sp` on the header and cells of run
jit_tt0 (tt, 27 °C; the extracted stack's run, this deck holds no stack) ended with `doAnalyses: Too
many iterations without convergence`, `noise simulation(s) aborted` and no spectrum, although its
`op` had converged (after true gmin stepping) with every output at its crossing.
**Cause:** the `.noise` lines named vddd as their input source, and vddd had no AC value ("Noise
input source vddd has no AC value"): ngspice aborts the analysis.
**Fix:** every noise deck has an input source of its own (`Vnin nin 0 dc 0 ac 1` across 1 kΩ) that
touches nothing else; the decks read only the output noise. The bench reads each spectrum from its
file and raises where one is missing or garbled (`blocknoise.read_spectrum`).

**Seen (2):** the first hand run of `benches/loop/noise_pfd.sp` (same header) put up and dn at
0.900 V but upb and dnb at 0.625 V: the servos on the complements held nothing, and the bench
stopped on its check that each output sits within 5 mV of vdd/2.
**Cause:** the servo drove `xpfd.xru.yb1`, but yb1 is a port of the subcircuit `pfd_reg`: inside
the instance the node is the parent's `yb1_u`, and `xpfd.xru.yb1` named a new node that only the
servo touched.
**Fix:** the servos drive `xpfd.yb1_u` and `xpfd.yb1_d`; the other holds (`xhi.gcp`, `xc2c.y`,
`xt1.nd`, `xpfd.xru.ya`, ...) are inner nodes of their cells. Every deck echoes each held output
in the operating point and the bench refuses one off its crossing, so a hold on a node that is not
connected fails rather than reading the wrong stage's noise.
