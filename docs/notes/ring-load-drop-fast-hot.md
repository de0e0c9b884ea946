# Ring divider: no feedback clock at ff, 1.89 V, 125 °C (the ring's load drop)

**Seen.** The chain bench (`benches/chain.py`: the extracted stack with its bias block, coil and next
stages, the lo CML divider, cml2cmos and the TSPC stages loaded as in `pll_top`; 4 ps trap, counted
over the whole feedback periods after 50 ns) at fast, 125 °C on the stack of commit eb92e94 (run
`h_chain/fast125`, 2026-12-23):

| point | tank | ring swing | ring / first CML / fb, in tank periods | fb_period_tanks |
|---|---|---|---|---|
| lock point, code 2, vctrl 0.999 V | 5.008 GHz | 0.191 Vppd | 2.000 / 2.911 / 23.32 | 22.63 |
| code 8 at 0.85 V (START) | 4.776 GHz | 0.007 Vppd | 1.000 / 2.035 / 16.28 | 16.15 |

At the lock point the ring divides but its output is too small to clock the first CML divider, which
runs at its own rate; on code 8 the ring does not divide at all (its 7 mV is the tank's feedthrough).
The loop has nothing to lock to there, and START would count about 480 against the 192–320 it needs.
At tt, −40 and 125 °C every feedback period held 32 tank periods (run `h_chain/tt`).

**Cause.** The ring's load drop at the stack's largest current (design review R16). Operating points
of the extracted stack on the chain bench's circuit (code 8, 0.85 V, no oscillation; scratch decks of
that circuit, 2026-12-23): the stack carries 9.0 mA at ff, 1.89 V, 125 °C (8.5 mA at 1.71 V; 3.5 mA
at ss, 1.71 V, −40 °C; 6.1 mA at tt). Each of the four loads carries about a quarter of it. With
245 Ω (217 Ω at the fast corner's low resistance) the drop was 0.49 V, so the ring's outputs sat at
0.32 V over sources at 0.12 V: 0.21 V of Vds against a Vdsat of about 0.19 V. The pairs were at the
edge of triode and the latches lost their gain. The ring's Vds is its pairs' Vgs less the load drop,
so nothing but the drop (or the current) moves it.

**Attempt 1 (kept): loads 5.73 × 3 → 5.73 × 1.8 µm of res_high_po, 245 → ~173 Ω.** Drawn in
`layout/stack.tcl` (the resistors' contacts, straps and guard-ring ties follow the length: `lLd`),
extracted again; LVS matches and the DRC is as before (only the licon.16 'tool:' row). Operating
points at ff, 1.89 V, 125 °C: the drop 0.35 V, the ring's outputs at 0.45 V, Vds 0.32 V. A 5.73 ×
2.2 µm load (~199 Ω) also divided at the two points in a scratch transient but left a 0.40 V drop,
above the review's 0.39 V budget, so the shorter one was drawn. The shorter load also raises the
ring's outputs' DC (0.54 V at tt, 0.64 V at ss, −40 °C) and its self-oscillation frequency, which
the drawing had lowered.

Runs on the drawn stack (extracted, the other cells schematic; 2026-12-23):

- chain bench, `signoff sim ... chain`: at fast, 125 °C (run `r_chain_f125`) fb_period_tanks
  31.991 at the lock point (code 2, 0.997 V, ring 0.656 Vppd, 8.76 mA) and 32.009 on code 8 (ring
  0.628 Vppd); at fast, 125 °C and 1.71 V (run `r_chain_f125lv`) 32.009 and 32.009 (ring 0.649 and
  0.622 Vppd, 8.15 mA); at slow, −40 °C (run `r_chain_sm40`) 32.011 and 32.011 (ring 0.640 and
  0.647 Vppd, 4.22 mA).
- every code at 0.85 V, the codes START and the search visit (scratch decks of the chain bench's
  circuit, 130 ns each, counted after 50 ns): at ff, 1.89 V, 125 °C the ring swings 0.598–0.659 Vppd
  and fb runs at tank/32.000 on all 16 codes; at ss, 1.71 V, −40 °C 0.622–0.672 Vppd and tank/32.000
  on all 16.
- ilfd bench (every code whose band touches 4.70–5.10 GHz at 0.35, 0.85 and 1.35 V; R15's check):
  every tested point divides at every corner and both temperature ends. f_low / f_high in GHz, runs
  `r_ilfd_*` on the drawing and `ilfd_l18_*` on the first extraction with the loads' length edited
  (its nets' capacitances within 0.4 fF of the drawing's) (before the fix, run Z): tt −40 °C 4.762 / 5.231 (4.761 / 5.230); tt
  125 °C 4.589 / 5.231 (4.590 / 5.234); slow −40 °C 4.728 / 5.308 (4.727 / 5.307); slow 125 °C
  4.569 / 5.257 (4.568 / 5.195); fast −40 °C 4.717 / 5.280 (4.717 / 5.279); fast 125 °C 4.595 /
  5.149 (4.889 / 4.9, 28 of 41 points failing). At −40 °C f_low is still the band's bottom, not the
  divider's (`signoff/pending`, ilfd_low).

The whole sign-off run after the drawing is in the README.
