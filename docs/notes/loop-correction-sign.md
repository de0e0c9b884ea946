# loop bench: correction_sign_ok read 0 at fast on a loop that corrected the right way

**Seen:** the sign-off run of commit 7c3863f (clean clone, 2026-12-21, schematic; run T of the
README): the loop bench at fast printed `correction_sign_ok` = 0 (1 at tt and slow), while the same
run's settling run locked there to 11.2 ppm and the transistor pass counted ten feedback edges in ten
cycles. The figure was 1 at every corner in the earlier sign-off runs.

**Cause:** the figure compared vctrl at one instant, five reference cycles after the release, with
its mean before the release. That instant falls on a reference edge, and vctrl carries tens of mV of
ripple within each cycle (the pump's pulses through R1 onto C2, and the tank's coupling through the
varactor wells): the pass's vctrl track, decimated to 0.2 ns, moves between 0.81 and 0.87 V at fast
after the release. With the new lock point at fast (code 7, 0.82 V) the sample fell low on that
ripple, below the mean before the release. From run T's saved tracks (tracks.npz, 0.2 ns points), vctrl's
mean over the fifth cycle after the release less its mean over the cycle before was +50, +18 and
+14 mV at tt, slow and fast, the step +103 ps at each: the right sign everywhere.

**Fix:** the figure takes vctrl's mean over the fifth cycle after the release (benches/pll.py,
pass_figures), not a point; it is judged again in the next sign-off run.
