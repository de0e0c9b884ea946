# Loop bench: the tuning window ended before the slow corner's oscillator had settled

**Seen:** loop bench at slow (`signoff sim signoff/ebepll.toml loop --corner slow`, schematic,
2026-12-20): the first tuning point (code 8, vctrl 0.85 V, window 28–40 ns) read 4.785 GHz and a
division by 2.681, and the bench stopped. The tank's differential swing was 0.116 V peak in the first
quarter of the window and 0.232 V in the last: still growing.

**Cause:** at 125 C and coil Q 10 the pair's gm barely exceeds the tank's loss
(`stack-hot-startup.md`), so the oscillator grows slowly from its 1 fC kick; at tt it has settled
long before 28 ns. A frequency and a division ratio read while the swing grows are not the point's.

**Fix:** `benches/pll.py` (`tune`) compares the swing in the first and last quarter of the 12 ns
window; a point still growing by more than 2 % is run again twice as long (40, 80, 160 ns, three runs
at most), and a point still growing after the third fails the bench. The same slow run then read code
8 at 0.85 V settled at 80 ns: 4.800 GHz, 0.265 V peak, and a division by 2.501: the ILFD does not
lock at that swing (`stack-slow-swing.md`, open).
