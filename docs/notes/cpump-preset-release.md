# cpump: where the preset devices go without drivers

With the switches driven straight from the pfd, preset can no longer force the switch gates; it needs
devices of its own in the pump's current path. Three placements failed before the present one
(`benches/cpump.sp`, tt, schematic, second-cut drafts):

**Series PMOS in the up vctrl path (on with preset low).** Seen: a 1 ns up pulse reached only 85 µA
(turn-on 964 ps). Cause: at vctrl = 0.85 V the series device saturates with its source near 1.16 V and
the switch above it needs more: the switch node rose to 1.25 V, past the compliance of the up source
of that draft (a dual-Vt self-cascode, ~0.6 V below vdda).

**One transmission gate between both switch pairs and vctrl.** Seen: a lone 200 ps down pulse gave
12.4 fC (62 %). Cause: the gate is weakest at mid-window (~1 kΩ); the node between gate and switches
moved 0.1 V on every pulse, which put the vctrl switches in triode and moved the sources' drain nodes
between rest and pulse.

**Series devices between each source and its switch pair, blocking the source.** Seen: residual
+5.3 / +2.2 / +3.7 fC at 0.35 / 0.85 / 1.35 V (+1.5 / +0.7 / +0.1 fC with those devices shorted);
after preset fell at 5 ns (0.35 V) the PMOS gate line nbp
was 46 mV low and still 11 mV low 40 ns later, the i_cp line 45 mV high. Cause: with the series device
open each source's drain went to its rail, and its gate–drain overlap pulled the gate line; the diodes
(gm ~0.25 mS against ~5 pF) restore the lines in tens of ns.

**Fix:** the same series devices, plus a bypass from each source's drain to the dump while preset is
high, so the sources stay saturated and keep their current: at release nbp moves < 1 mV (slow, 0.35 V),
and the residual is as with the preset devices shorted.

**Preset switch:** an NMOS alone (12/0.5 µm) settled fast but its channel charge left vctrl 1.2 mV low
after release from 0.85 V (tt; 0.9–1.6 mV over the corners, a 24 mV dip on the filter's C2 at 0.35 V,
slow). The first cut's transmission gate (nfet 2/0.15, pfet 4/0.15 µm) leaves 0.02–0.06 mV and settles
in 1.20 / 1.31 µs from 0.35 / 1.35 V (tt), 1.68 / 1.73 µs (slow).
