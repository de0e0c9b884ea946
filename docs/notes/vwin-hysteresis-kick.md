# vwin: the hysteresis switches kicked the comparator back

**Seen:** `benches/vwin.sp`-style ramp at 10 mV/µs, tt, 27 °C, first cut (schematic, plain ngspice,
2026-12-21): vlo rose, fell for 8 ns and rose again at the 0.49 V crossing (chatter_edges = 2 with no
ripple). Just before, o2l falling through 0.96 V moved gl (the lo pair's tap-side gate) down by
1.4 mV, against the switching, and pg by -0.9 mV; at the hi switching the taps jumped by -8 mV and
recovered over ~1 µs.

**Cause:** two effects. The tap switches' gate edges couple ~0.15 fC through their overlap into the
gate node, which has only the pair's gate (~4 fF) while the switch that is turning off lets go of
the tap. And the lo second stage's PMOS source and the lo tail sat on pg, the string's mirror gate:
each 1.8 V edge at o2l reached pg through the drain overlap and moved every tap for the OTA's
settling time.

**Fix:** 0.2 pF (10 x 10 µm MIM) on gh and on gl, so a kick is < 1 mV against ~5.8 mV of hysteresis;
the lo comparator's tail and second-stage source moved to their own bias pb (one more NMOS unit into
a PMOS diode, ~0.47 µA); 0.2 pF MIM on nd and on pb. After the fix the bench reads
chatter_edges = 0 at tt, slow and fast, -40 and 125 °C, with the ripple (`signoff sim`, commit
e88f611's design, 2026-12-21).
