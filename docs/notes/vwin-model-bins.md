# vwin: no valid model for w 0.42 l 20 at ss

**Seen:** operating point at the slow corner (ss, 1.71 V, res and cap high), 2026-12-21: ngspice stopped
with `Fatal: Pclm = -0.0043 is not positive` for the start-up pull-down (nfet_01v8 w 0.42 l 20), and
then `Pclm = -0.0010` for the timer's pfet_01v8 w 0.42 l 20. A probe of single devices at tt, ss
and ff, -40 and 125 °C gave the fatal error for both types at w 0.42 l 20 at ss (both temperatures),
and none at w 0.42 l 8, l 10, l 12, nor for any other size used in vwin.

**Cause:** the kit's ss parameters for that bin give a negative Pclm.

**Fix:** the pull-down is l 8, the timer's PMOS l 12. `design/bias.spice` uses pfet_01v8 w 0.42 l 20
for its timer and its start-up pull-up (XPt, XPw); this probe did not run the bias bench, so
whether its slow-corner run meets the same error is not checked here.
