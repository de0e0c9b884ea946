# stack: at the slow corner the tank's swing is too small for the ILFD to lock (open)

**Seen:** loop bench at slow (ss, 1.71 V, 125 C, coil Q 10; schematic, 2026-12-20), tuning point
code 8, vctrl 0.85 V, settled (80 ns run): 4.800 GHz with 0.265 V differential peak swing, and the
ring divides by 2.501, not 2; the bench stops there, so the loop does not run at slow. At tt the same
bench reads 0.71 V peak on code 7 and a division by exactly 2 at every tuning point.

**Cause:** the oscillator's start-up margin at 125 C is thin (gm ~11 mS at 1.9 mA a side against a
tank loss that leaves -gm/2 + gds/2 only ~14 % above it, `stack-hot-startup.md`), so it limits at a
small swing; the ring's injection (tail switches driven by one tank side each) needs more than the
~0.13 V a side it gets. The ring alone, driven by an ideal 0.35 V a side, divided 4.2–5.8 GHz at the
same corner (`stack-ilfd-corners.md`).

The stack's current falls at the same corner: `make headroom`'s bench at slow (`signoff sim
signoff/ebepll.toml headroom --corner slow`, schematic, 2026-12-20) reads 3.36 mA through the stack
against 4.05 mA at tt (4.86 mA at fast), and 84 uA of up current against 100: the V/R reference's
current follows the pnp's Vbe, which falls ~2 mV/K, while res_high_po is at its high end.

**Fix (2026-12-21):** a tail current that rises with temperature, and more of it. The bias block's
i_vco is 16 u − 10 c (u = Ib/3, flat; c = VBE/Ra/2, falling ~1.8 mV/K: a second V/R loop copies
VBE/Ra), about 1.45 × more at 125 °C than at −40 °C, all ratios of like resistors; the stack mirrors it
1:240 with 24/1 µm units (5.6 mA at tt, 27 °C; 3.8 mA at ss, −40 °C, where the swing is set by the
current; 5.6 mA at ss, 125 °C, where the pair's gm falls). The ring's loads went 300 → 245 Ω for the
current at ff, 125 °C (`stack-ilfd-fast-hot-current.md`), the pair 310 → 280 µm and the varactors
36/36 → 46/40 units for the band and the reach (`stack-fast-hot-band-top.md`,
`stack-reach-low-codes.md`, `stack-reach-slow-hot.md`). A resistor-free option, more current at
every corner, would have followed 1/R: −16 % at slow, +19 % at fast.

Run-folder sweep of the final stack (stand-in i_vco at the bias block's value for each corner and
temperature, capacitor loads; codes × vctrl 0.35/0.85/1.35 V; schematic, 2026-12-21), least
single-ended peak swing over the codes whose band reaches into 4.80–5.00 GHz, and the stack's current:

| corner, temperature | least swing (code, vctrl) | stack current |
|---|---|---|
| tt, 27 °C | 0.460 V (8, 0.56 V) | 5.62 mA |
| tt, −40 / 125 °C | 0.444 V (12, 0.73 V) / 0.414 V (4, 0.38 V) | 4.64 / 6.70 mA |
| slow, −40 / 125 °C | 0.352 V (11, 0.35 V) / 0.347 V (6, 0.35 V) | 3.81 / 5.58 mA |
| fast, −40 / 125 °C | 0.510 V (10, 0.84 V) / 0.477 V (2, 0.63 V) | 5.61 / 8.03 mA |

The ILFD divided by 2 at every point (12 ns windows). At slow, 125 °C, code 6, 0.36 V with the real
bias block, output buffer and CML dividers: 0.347 V, the buffer 0.600 Vppd into 200 fF; at slow,
−40 °C, code 11, 0.35 V: 0.351 V and 0.700 Vppd.
