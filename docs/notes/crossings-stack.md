# stack: the ILFD's outputs sit below 0.4 V DC at the crossing corners with fast devices

**Seen:** `benches/stack.sp` in the crossing run (`python3 benches/crossings/run.py --benches
bias,outbuf,stack --keep`, commit e68e7ef, 2026-12-21 09:53 UTC, schematic; code 6, vctrl 0.85 V; the same figures again in the run of commit be75876, 10:06 UTC, that docs/crossings.md shows):
at ff_rc_high (ff, 1.89 V, −40 °C, res and cap high) div_ip sits at 0.328 V DC, against the
0.4–0.7 V that docs/blocks.md gives for div_ip/in; ctap there is 0.713 V and the stack draws
5.71 mA. The ILFD still divides by exactly 2 over its 40 cycles, with 1.02 Vppd on div_ip/in, and
the tank swings 0.499 V a side. Every other row of the stack is met at tt and the four crossings;
the closest is the tank's swing at fast_hot_lv, 0.308 V against 0.3 V.

The bench sinks a fixed 24 µA from the stack's i_vco diode at every corner (the bias block's value
at tt, 27 °C) and feeds vvar and va from fixed sources, but the bias block's i_vco moves with the
corner by design (it rises with temperature and goes as 1/R). So the same rows were run with the
stack fed by design/bias.spice itself, enabled at its operating point (`benches/crossings/stack_bias.sp`,
the stack's deck with the bias block in place of its stand-ins; crossing runs of commits b2ee719
(10:17 UTC) and 452120e (10:20 UTC, the one docs/crossings.md shows), 2026-12-21, schematic, the same
figures in both, 50–72 s a corner two at a time):

| corner | i_vco (bias) | i_stack | ctap | div_ip DC | tank swing | ILFD swing | ratio | f_osc (code 6) |
|---|---|---|---|---|---|---|---|---|
| tt | 24.19 µA | 5.62 mA | 0.753 V | 0.413 V | 0.482 V | 1.015 Vppd | 2.000 | 4.985 GHz |
| slow_cold | 17.72 µA | 3.85 mA | 0.773 V | 0.515 V | 0.418 V | 0.849 Vppd | 2.000 | 5.353 GHz |
| fast_hot_lv | 33.53 µA | 7.54 mA | 0.802 V | **0.393 V** | 0.425 V | 0.700 Vppd | 2.000 | 4.703 GHz |
| ss_rc_low | 34.20 µA | 6.51 mA | 0.837 V | 0.485 V | 0.484 V | 0.979 Vppd | 2.000 | 5.001 GHz |
| ff_rc_high | 17.73 µA | 4.31 mA | 0.675 V | **0.386 V** | 0.411 V | 0.913 Vppd | 2.000 | 4.979 GHz |

Fed by the bias block, the tank swings at least 0.411 V a side at every crossing (the 0.308 V of
the bench at fast_hot_lv came from its 24 µA, 28 % under the bias block's 33.5 µA), and div_ip is
below 0.4 V at fast_hot_lv and ff_rc_high. (vvar, loaded by the stack's group-B gates, reads
0.835–0.845 V, 4–8 mV under the bias bench's figures at the same corners; inside its ±5 %.)

**Cause:** div_ip's DC is ctap less one load's drop, I_side × R_load (res_high_po 5.73 × 3 µm,
~245 Ω at tt). ctap settles where the ring, its gates biased from ctap, sinks the oscillator's
current: with fast devices (lower Vt) it settles low, 0.675–0.713 V at ff, −40 °C. At ff_rc_high the
loads are also at res high; at fast_hot_lv the bias block's current is at its largest (7.5 mA in the
stack), so the drop is ~0.41 V. The ILFD's input pairs then keep 0.23 V (fast_hot_lv) and 0.27 V
(ff_rc_high) of Vds (div DC less the ring's source node, 0.16 and 0.12 V fed by the bias block), still above the ~0.16 V at which the ring stopped dividing in
docs/notes/stack-ilfd-fast-hot-current.md; cml_div2 takes div_ip/in through its own coupling
capacitors, so no neighbour was seen to fail at code 6. The miss is against the promised level.

**What would fix it (not mended here; design/stack.spice or docs/blocks.md):** a smaller drop in
the ring's loads at the largest current (e.g. shorter loads: 5.73 × 2.5 µm is ~17 % less drop,
~0.07 V at 7.5 mA, at a matching loss of the ILFD's swing, which has 0.70–1.02 Vppd against the
0.32 Vppd that cml_div2 needs), then the ILFD's range checked again at every corner; or, if nothing
downstream rests on 0.4 V, the promised range in docs/blocks.md widened to what the ring's own
headroom needs, with that headroom as the row.
