# Stack: where its current is defined (design review R17), first trial

**Seen.** At ss, 1.71 V the drawn stack has no headroom (R17): the PMOS tail on top, the pair, the
ring's gate-source drop and its tail switches need about 1.85 V at 6.9 mA.

**What was tried, and why not the review's first form.** The review proposes that the ring's tail
switches become the current sources: their gates biased from a filtered nfet mirror, the tank's
injection AC-coupled onto them. That merges two drops, but it also makes the gate-bias resistors set
the stack's current. Each tail gate sits on its 8.1 kΩ bias resistor (the injection's 0.4 pF MIM is
open at 1 MHz), so it carries √(4kTR) ≈ 11.6 nV/√Hz. The 4 tails have about 19 mS each, which gives
≈ 0.6 nA/√Hz of stack current near DC. The vco bench's sensitivity to the stack's current,
ktail = −22 to −61 MHz/mA (run Z), turns that into roughly −92 dBc/Hz at 1 MHz. Today's tail share
is −127 dBc/Hz. This is arithmetic, not a simulation. Making the resistor smaller loads the tank
(it looks like R a side once R is well above the MIM's 80 Ω); making it larger does not help at
1 MHz. So that form was set aside.

**Trial B (run in a scratch folder outside the project; schematic stack, operating point without
oscillation, the stack's bench circuit of run Z, 2026-12-22):**
- The pair's sources go straight to vdda; a switch there cost 48 mV at ss, 125 °C (pfet_01v8 w 400).
- The current is defined at the bottom by one nfet_01v8 source under the four tail switches: 200
  units of 20/1 µm, mirrored 1:200 from i_vco through a pfet copy and an nfet diode. Its gate is
  filtered by about 7 MΩ of res_xhigh_po_0p35 (5 × 250 µm, from the sheet resistance: an estimate)
  into a 1.27 pF MIM plus the source's own gate (~34 pF, estimated from its area, not
  simulated), with the bypass and boost while stup is high, as today.
- The ring's gates and the tail switches' gates are biased at ctap + Δ from a divider between vdda
  and ctap (~45 k / 8.1 k of res_high_po_0p69, Δ ≈ 0.16 of the pair's Vsg, more at −40 °C where it is needed), in place
  of ctap itself.
- Ring loads are 196 Ω (R16).

Figures (V; spare = Vds − Vdsat):

| corner | i_stack mA | source Vds / Vdsat | tail switch Vds | ring pair Vds / Vdsat | pair Vsg |
|---|---|---|---|---|---|
| ss 1.71 V, 125 °C | 5.86 | 0.282 / 0.141 | 0.102 | 0.299 / 0.177 | 0.658 |
| ss 1.71 V, −40 °C | 5.39 | 0.145 / 0.087 | 0.068 | 0.355 / 0.093 | 0.823 |
| ff 1.89 V, 125 °C | 6.43 | 0.651 / 0.142 | 0.109 | 0.305 / 0.181 | 0.515 |
| ff 1.89 V, −40 °C | 6.10 | 0.522 / 0.088 | 0.077 | 0.347 / 0.096 | 0.668 |

The least spare is 58 mV, on the current source at ss, −40 °C. Without the ctap + Δ bias it was
−19 mV there: the source sat in triode and carried 4.45 mA. Any form that uses only ctap loses at
the cold end, where the pair's and the ring's thresholds are highest.

**Transients.** Two 25 ns transients of the trial (schematic, no wiring loads, so their frequencies
are not the drawn stack's; each line below is from the last 10 ns; the swing's envelope over the
2 ns windows ending at 8, 16 and 24 ns agrees within 2 mV, with no step):
- ff, 1.89 V, 125 °C, code 8, vctrl 0.35 V (R16's failing case): 5.17 GHz, 0.303 V peak a side,
  6.37 mA, the ring dividing 52:26 with 0.57 Vppd; the source's drain stays at 0.63 V or above.
- ss, 1.71 V, −40 °C, code 12: 0.53 V peak, 6.26 mA, 0.94 Vppd on the ring. Its count was 53:27 in
  the last 10 ns, which was not looked into; the source's drain's least value is 0.208 V.

The ss, 125 °C transient did not run.

**Not yet done.** None of this is in `design/stack.spice` or the drawing. The scratch deck and
netlist that made these figures are not in the project; the figures are to be made again by the
project's benches once the schematic holds the trial. Also open: the new current
source's noise (its gm is ~0.1 S by hand, about 3.6 dB more drain noise than today's PMOS tail: an estimate), supply
pushing with the pair on vdda, and the bench changes the new node needs (the tail-current step and
the pn bench's tail node move from vt to the source's drain). The three recorded attempts that the
stack rows need start from this trial.
