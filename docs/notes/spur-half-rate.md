# spur: a tone at half the reference rate, larger than the reference spur

**Seen:** every steady run of the spur bench (runs spur_final_tt, tt, 27 C; spur_final_slow, slow,
125 C; spur_final_fast, fast, -40 C; schematic cells, the stack as its capacitance): the feedback's offset to the reference alternates
by 0.5 ps from cycle to cycle (code 3 at tt: -12.10, -12.62, -12.10, -12.62 ps) and the pump's net
charge with it (+0.038, -0.061 fC), so vctrl carries a tone at f_ref / 2 of ~30 uV peak: -89.5 dBc
at tt, -89.7 dBc at slow and fast (`half_rate_spur_dbc`), against -107.1, -103.6 and -111.5 dBc
for the largest of n = 1..3 (`ref_spur_dbc`).

**Cause:** the logic-clock dividers (tspc_div2 making clk_ref2 from ref_in and fb_div2 from fb, as in
design/pll_top.spice) load ref_in and fb differently in their two states, so the edges that the
detector sees move by a fraction of a ps on alternate cycles. With both dividers taken out of a hand
copy of the bench's circuit (tt, code 4, 5 ps steps) the offset read -12.91 ps on every cycle and
the charge a cycle fell smoothly (+0.583, +0.569, +0.559 fC), with no alternation.

**Fix:** none needed for the specification (-40 dBc); the bench prints the tone beside
`ref_spur_dbc` and leaves it out of it, as the row reads the reference's harmonics. Where a
datasheet quotes spurs, it names this one. A dummy tspc_div2 in the opposite state on each net, or
the logic clocks taken from buffered copies of ref_in and fb, would remove it.
