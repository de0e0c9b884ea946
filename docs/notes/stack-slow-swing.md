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

**Not fixed yet:** comes with the corner work (the vco and ilfd benches over corners, R8, R9). Rows
lock_all and model_match stand in `signoff/pending` with this figure. Directions measured before: a
5 mA tail (1:200) made the lowest codes start at ss, 125 C for 1.8 mW more (`stack-hot-startup.md`).
