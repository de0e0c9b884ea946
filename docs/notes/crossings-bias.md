# bias: vvar not settled when the start-up timer opens its filter, at ff, 1.89 V, −40 °C, res and cap high

**Seen:** `benches/bias.sp` in the crossing run (`python3 benches/crossings/run.py --benches
bias,outbuf,stack --keep`, commit e68e7ef, 2026-12-21 09:53 UTC, schematic; the same figures again in the run of commit be75876, 10:06 UTC, that docs/crossings.md shows) at ff_rc_high (ff,
1.89 V, −40 °C, res and cap high): the bench's measure `vvar_s` (the last time vvar leaves ±1 mV of
its operating point within the 6 µs transient) found nothing, and signoff voided the run: no row of
the bias block has a figure at that corner. Every other figure of the same run, printed before the
measure failed (its run.log), is inside its row: icp_r1_v 2.626 V, vpreset 0.8463 V, vvar 0.8456 V,
va 1.4554 V, va's noise 2.41 nV/√Hz at 1 MHz, i_off_max 1.4e-5 µA, the start-up flag up at 38.6 ns
and down at 1652 ns, i_cp settled at 282 ns, vctrl through the preset switch at 1624 ns, va at
1552 ns. The bias block met every row at tt and at the other three crossing corners.

A probe with the transient run to 20 µs (a copy of that signoff run's own deck, run by hand in the
run folder, one ngspice thread, 2026-12-21, schematic) reads, at ff_rc_high against tt:

| | ff_rc_high | tt |
|---|---|---|
| vvar at its operating point | 0.8452 V | 0.8490 V |
| vvar at 1 µs | 0.6527 V | 0.7443 V |
| start-up flag down (the filter's bypass opens) | 1.652 µs | 2.132 µs |
| vvar there | 0.8421 V (3.1 mV short) | 0.8489 V |
| vvar at 3.58 µs (the controller's first search window) | 0.8425 V (2.8 mV short) | 0.8489 V |
| vvar at 6 µs | 0.8429 V (2.4 mV short) | 0.8490 V |
| last leaves ±5 / ±2 / ±1 mV | 1.55 / 8.35 / 18.54 µs | 1.39 / 1.50 / 1.59 µs |

**Cause:** the crossing pairs the shortest start-up timer with the slowest vvar. The timer is a
weak PMOS into a MIM plate: at ff and −40 °C its current is at its largest, and the bypass opens at
1.65 µs (2.13 µs at tt, 1.98–2.99 µs at the other crossings). vvar's buffer slews the filter's 7.2 pF
through the bypass with a tail that is a mirror of V/R: at res high its current is ~12 % lower (i_cp
22.1 µA), and at cap high the plate is larger, so vvar is still 3.1 mV short when the bypass opens.
The rest then creeps in through 1.25 MΩ into 7.2 pF (~10 µs at res and cap high). At the locked fast
corner (ff, −40 °C, but res and cap low) the faster slew hides it.

What it costs: at the first search window vvar is 2.8 mV off, a fraction of a MHz on group B's
varactors, far below the search's count resolution; the creep afterwards is a drift of ~2.4 mV over
~15 µs that the loop follows. The bench's 1 mV band is stricter than the search needs, but with the
measure failing the bench gives no figure at this corner, and signoff counts none of its rows.

**What would fix it (not mended here; design/bias.spice):** more tail current in vvar's buffer, so
that vvar is within 1 mV by ~1.3 µs at every corner; or a timer whose length tracks vvar's slew (its
charging current a mirror of the V/R reference into its MIM, so that both follow the same res and cap
corner). A longer timer alone does not fit: 30 % longer would move its latest fall (2.99 µs at
slow_cold) to ~3.9 µs, past the controller's first search window at 3.58 µs.
