# cpump: lost up charge from switches that conduct only near a rail

**Seen:** `benches/cpump.sp`, residual run (up and dn 200 ps at 156.25 MHz into the lpf), tt,
schematic: -2.84 fC a cycle at vctrl = 0.85 V (-14 % of Icp x 200 ps); the up switch passed 16.9 fC
against 19.8 fC for down, and the up source node ny jumped 50 mV at each hand-over. A first fix with
cross-coupled NOR/NAND gates (make-before-break at the logic threshold) was slower and gave -4.3 fC.

**Cause:** with body effect the switches' sources sit at ~1.1 V (PMOS, ny) and ~0.75 V (NMOS, nx), so
a PMOS switch conducts only for a gate below ~0.2 V and an NMOS switch only above ~1.45 V.
Complementary rail-to-rail gates crossing at mid-supply leave both switches off, the source node
floats, and its charge returns to whichever side opens next.

**Fix:** two stages per switch gate. Stage 1 is a gated inverter whose strong stack turns its switch on
and whose weak stack turns it off, so each pair hands over make-before-break at the switch level; the
vctrl-gate and dump-gate paths of a pair are identical in both edges (matching stacks, force device
plus a dummy of the other type), so their delays cancel in the delivered width. Same run, final cell:
+0.46 fC (tt), +0.85 fC (slow), +0.41 fC (fast) at 0.85 V; turn-on 91/97 ps (tt), 134/128 ps (slow).
The remaining residual moves with small changes in the weak stacks (3 -> 2.8 um in one PMOS stack
moved it by -0.4 fC at tt), so device mismatch spreads it (see `cpump-mismatch.md`).

**Input skew:** the delivered charge still follows the complement's timing: the same residual run with
upb 10 ps late gave +1.21 fC, dnb 10 ps late +1.67 fC, both 10 ps late +2.48 fC, both 10 ps early
-1.55 fC (tt, 0.85 V, against +0.46 fC aligned): about 0.1 fC per ps of up/upb or dn/dnb skew.
