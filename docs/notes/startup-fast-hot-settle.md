# startup bench: at fast, 125 °C the 600 ns record had not settled, and the bench paid for a second

**Seen:** `signoff sim signoff/ebepll.toml startup --corner fast --at temp=125` (schematic,
2026-12-21, bench of commit 34fb7db, design files of merge 977cd1b): the tank reached 90 % at
~250 ns and the ILFD divided from 221 ns, but over the record's last 100 ns (500-600 ns) the swing
fell by 2.6 % from one half to the other, against the 2 % that the bench took as settled. The bench
ran its second record to 1120 ns: start_ns = 243 (t90 243 ns against the long record's final
0.896 V, settled within 0.04 %; t_div 221.3 ns; R15 0.68°), 10.4 minutes in all (89 967 steps)
against 3.7 for a run that stops at 600 ns. The long record's differential peak swing: 0.81 V at
243 ns, 1.047 V at 350 ns (the peak), 0.990 V at 500, 0.949 at 600, 0.917 at 700, 0.899 at 900,
0.897 V from 1000 ns on; the steady run (from the operating point, stup low) 0.881 V.

**Cause:** while the bias block's start-up flag is high the swing overshoots by ~19 % and then falls
toward the steady swing over ~600 ns, monotonically and without undershoot; at fast, 125 °C the fall
is still 2.6 % a 50 ns at 550 ns. The bench asked a record that has a steady run beside it to settle
as if it had none.

**Fix:** a record whose last 100 ns still move is judged when they move toward the steady swing
(above it and falling, or below it and rising), with the 90 % line at the larger of the record's
final and the steady swing, as before: the swing cannot cross the line later on its way to the
steady swing, and the line is no lower than a settled record's would be. A record that moves away
from the steady swing is not judged (second record, or the bench fails). Here the first record's
final is 0.968 V, so the line sits at 0.871 V instead of the long record's 0.806 V: t90 = 252 ns
instead of 243 (9 ns later, on the safe side). The same corner with the fix: see
`startup-bench-cost.md`.
