# The stack from schematic to extracted: what moved, and the re-centring

All runs 2026-12-21, `signoff sim` of one bench at one corner on this machine; "extracted" is the
drawn stack (layout/stack.tcl) through `make layout` (Magic's capacitance extraction, fingers merged),
"schematic" is design/stack.spice without its old estimated wire loads (`--schematic`).

## What the drawing moved (coil 1.2 nH, the tail current of the schematic)

| at tt | schematic | extracted | bench, run |
|---|---|---|---|
| code 6 at vctrl 0.85 V, 27 C | 5.033 GHz | 4.583 GHz (-8.9 %) | stack (benches/stack.sp), st_s / st_x |
| tank swing there | 0.485 V | 0.470 V | same |
| ring output swing there | 1.006 Vppd | 0.958 Vppd | same |
| the ILFD running free (tank-referred, code 6, 27 C) | 5.825 GHz | 4.437 GHz (0.76x) | ilfd_free, ifree_tt / ifree_x_tt |
| band top / bottom at -40 C | 5.893 / 4.633 GHz | 5.163 / 4.315 GHz | vco, run V / vco_x_tt |
| Kvco at the 5.00 GHz lock point, -40 C | 220.8 MHz/V (code 10) | 188.3 MHz/V (code 1) | same |
| least tank swing of the codes in use, -40 C | 0.425 V | 0.465 V (other codes) | same |

Cause: each tank node carries ~266-271 fF of extracted capacitance (docs/blocks.md, "The drawn
stack"): the pair's own drain strips to vt (68 fF a side), the coupling MIMs' plate overlap, the pair's
gate bars to the other tank node, the bank's drain lines, the injection caps' plates; the varactor
gate nodes gain ~50 fF each, in series with their couplings. That is ~19 % more tank capacitance at
the band's top and less at its bottom (the fixed part grew, the switched part did not): the band fell
and its span shrank (5.893/4.633 = 1.272 became 1.197 at tt, -40 C). The ring ILFD's outputs carry
~89 fF each (4.5 fF estimated before), so its free-running centre fell 24 %. At 125 C, tt, no code
reached 4.80-5.00 GHz any more, and the vco bench stopped ("no adjacent pair among codes").

## Re-centring: the attempts (vco bench, extracted, both temperature ends at each corner)

f_top / f_bottom in GHz; the rows need f_top >= 5.0 (5.1 for ilfd_high) at 125 C and f_bottom <= 4.8
(4.7 for ilfd_low) at -40 C, at every corner; tank_swing >= 0.3 V.

1. **Coil 1.2 -> 1.05 nH** (vco_L105_*): tt -40 C 5.532/4.617, tt 125 C 5.125/4.376, slow -40 C
   5.746/4.567 with tank_swing 0.2975 V, fast -40 C 5.320/4.580; fast 125 C: no code spans 5.00 GHz
   (top under 5.0); slow 125 C: the bench stopped (codes 12-15 at 0.35 V still moving after twice
   the settling). Short of span at fast and of swing at slow, -40 C.
2. **Coil 0.98 nH, i_vco x 1.125** (vco_a2_*): tt 5.675/4.760 and 5.281/4.520, slow -40 C
   5.897/4.726 (swing 0.317 V), fast 5.465/4.714 and 5.146/4.510; slow 125 C: the bench stopped at its
   tail-current sensitivity (the stack's current moved 0.196 mA for the 0.2 mA the check needs: the
   tail squeezed). Every band row met where measured; the bottom at -40 C (4.71-4.76 GHz) misses
   ilfd_low's 4.7 GHz.
3. **As 2, with the bank's unit MIM 4.9 -> 5.3 um** (a redrawn bank section; vco_a3_*): tt 5.658/4.629
   and 5.266/4.408, slow -40 C 5.878/4.563 (swing 0.2998 V), fast 5.449/4.607 and 5.132/4.419: the
   span is back (the bottom 2-3 % lower) but the swing at slow, -40 C falls under 0.3 V, and at slow,
   125 C the low codes at 0.35 V barely oscillate (0.02-0.09 V) and the bench stops. With i_vco x 1.09
   instead (vco_a4_*): the same frequencies within 10 MHz, slow -40 C swing 0.293 V, slow 125 C still
   stopping. The ilfd bench at fast (ilfd_a4_fast) found the ring no longer divides below ~4.72 GHz
   at 125 C (codes 10-11: its bank copy, not grown with the bank, leaves the ring too fast there).
   Not adopted.

4. **Coil 0.98 nH, the 4.9 um bank, i_vco x 1.09** (a smaller squeeze of the tail than x 1.125):
   slow -40 C 5.906/4.726 with tank_swing 0.310 V (vco_a5_slow); at slow, 125 C the low codes at
   0.35 V barely oscillate again and the vco bench stops, and the model bench stops there too
   ("code 12, vctrl 0.850 V: the tank does not oscillate", model_a5_slow). At tt everything else
   holds (model_a5_tt, loop_a5_tt: bw 1.77-1.91 MHz, phase margin 52.3 deg, cold lock 26.7 us,
   temp_hold 165 K, model_match 12.0 %, the loop locked at -0.11 ppm, 23.55 mW), and the ilfd bench at tt
   (ilfd_a5_tt) divides 4.765-5.238 GHz at -40 C and 4.592-5.239 GHz at 125 C: ilfd_low misses at
   -40 C, where the band's bottom (4.73-4.76 GHz) lies above 4.70 GHz. The stack bench at slow
   (sw_a5_slow): 0.328 V at -40 C, 0.274 V at 125 C (code 11 at 4.74 GHz; codes 9-11, under 4.85 GHz,
   all under 0.3 V).
5. **As 4 with i_vco x 1.11** (vco_a6_slow125): at slow, 125 C every code oscillates again, but the
   vco bench stops at its tail-current check (the stack's current moved 0.200 mA of the 0.4 mA put
   into the tail's output: the tail at the edge of saturation).

Adopted: 5 (coil 0.98 nH, i_vco x 1.11, the 4.9 um bank, whose copy in the divider stays matched).
Its sign-off run (run X, a clean clone of 385436c, 2026-12-21, 54.1 min) confirmed the above and
found more: the model bench stops at slow (code 12 at vpreset does not start at 125 C) and at fast
(the divider does not divide on code 14 at -40 C); at fast, 125 C the ring divides only above ~4.89
GHz (ilfd_low 4.889, ilfd_high 4.9 GHz there), the startup bench's steady run finds it not dividing
on code 8 (osc_start), and the stack bench reads 0 there (a judged code that does not divide). At
tt every row holds but ilfd_low at -40 C (4.761 GHz); the loop locks on transistors at every corner
(-3.89 / -1.30 / -2.27 ppm), model_match 15.1 / 9.9 / 11.6 %.
What stays open and why: the rows listed in signoff/pending against this note. The margin the
schematic had at slow, 125 C (tank swing, the tail's headroom) and the span the band had over
temperature are both gone after extraction: the tank's fixed capacitance (the pair's strips, the
MIMs' plates) needs a smaller inductor, whose lower tank resistance needs more current than the
tail's headroom at ss, 1.71 V, 125 C gives. A next step is the layout's fixed capacitance itself
(the pair's drain strips next to its sources, the coupling MIMs' overlapping plates) or a pair and
tail sized for the lower tank resistance.
