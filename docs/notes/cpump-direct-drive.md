# cpump: down charge lost with the switches driven straight from the pfd

**Seen:** second cut of `design/cpump.spice` (no switch drivers; gates on up/upb/dn/dnb), first drafts,
`benches/cpump.sp`, schematic: a lone 200 ps down pulse delivered 10.6–12.4 fC (53–62 % of
Icp × 200 ps) at vctrl = 0.85 V, tt, and the residual with both pumps pulsing was +2.5 fC. With the
preset devices settled (below), the down source's drain node still set the result; slow, same run,
by the lvt top device of the down composite (per 6.25 µA unit, regular 8/2 µm bottom):

| top (lvt) | 32/1 µm | 16/1 µm | 8/1 µm | 4/0.5 µm |
|---|---|---|---|---|
| q_dn of a 200 ps pulse, fC | 12.78 | 14.51 | 16.55 | 17.56 |
| residual at 0.35 / 0.85 / 1.35 V, fC | 3.90 / 5.12 / 4.28 | 2.97 / 3.41 / 2.84 | 1.79 / 1.35 / 0.95 | 0.65 / 0.19 / −0.33 |

**Cause:** the complements cross at mid-supply, but a switch conducts only near a rail (NMOS above
~1.4 V with nx at ~0.75 V, PMOS below ~0.3 V with ny at ~1.15 V), so every hand-over breaks before it
makes. During the gap the source keeps drawing on its own drain node; the charge returns through the
switch that opens next, and a pulse then delivers Icp times the width between its two rising (up) or
two falling (dn) input edges — but only if the node recovers within the pulse. The down source's drain
(16 composite units, an estimated 60–80 fF with the 16/1 µm tops) recovered through the switch in
about 80 ps, so
part of the charge parked at turn-on came back through the dump instead of vctrl.

**Fix:** a small top device, 4/0.5 µm per unit in two fingers on one drain (the composite's compliance
falls from ~98.7 % to ~97.7 % of its current at 0.3 V, slow); the switch and series devices list
nx/ny first so the shared middle diffusion sits on the fast node; the up source's 67-finger drain sits
behind its 16 µm series device. Final cell, `benches/cpump.sp`, schematic: q_dn 19.27 fC (tt),
18.07 (slow), 19.72 (fast); residual +0.57 / −0.15 / −0.70 fC (tt), +0.61 / +0.35 / −0.35 (slow),
+0.44 / −0.24 / −0.83 (fast) at 0.35 / 0.85 / 1.35 V.

**Input skew:** the charge follows the complements' timing as in the first cut (same bench, tt,
0.85 V, residual −0.15 fC aligned): upb 10 ps late +0.26 fC, dnb 10 ps late +0.73 fC, both late
+1.08 fC, both early −1.32 fC (first cut, same test: +1.21, +1.67, +2.48, −1.55 against +0.46 fC).
