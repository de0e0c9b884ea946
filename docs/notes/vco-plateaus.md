# vco bench: a vctrl step settles over ~20 ns, and each plateau costs simulated time

**Seen:** `benches/stackrun.py` at tt (27 C, schematic, code 7, commit 2b8757d's stackrun with
the stack of commit f5d19a1; run-folder deck `settle1`), vctrl stepped 0.60 -> 0.65 -> 0.70 -> 0.65 V
with 60 ns plateaus. After the 0.65 -> 0.70 V step (a 10.6 MHz step) the tank's frequency was
1.24 MHz short of its final value at 2 ns, 0.83 at 3 ns, 0.62 at 5 ns, 0.30 at 10 ns, 0.16 at 15 ns,
0.09 at 20 ns and 0.03 at 30 ns; the step down mirrored it. The run-in after the operating point
(a 200 fC kick at 0.2 ns) drifted 6 MHz between 3 and 29 ns (0.6 MHz short at 15 ns, 0.2 at 20 ns).
The capacitance on vctrl from the step's charge read 639 fF (0.60 -> 0.65 V) and 628 fF
(0.65 -> 0.70 V), the 22.5 fF wire included. One simulated ns of this bench circuit costs about 1 s
of one core (4 ps steps, 4 ms a step, 280 devices; the stack alone is a quarter of it).

**Cause:** a vctrl step moves the varactor wells; about 15 % of it couples onto the AC-coupled
varactor gates, which recover through their 8 kOhm bias resistors (~9 ns with the ~1 pF on each
gate), so the varactors' bias settles with that time constant. The run-in also waits for the
gates' mean to follow the swing (rectification) and for ctap.

**Fix (bench sizing, not a design change):** staircase plateaus of 6 ns measured over their last
1.5 ns. In a continuous staircase the residuals add up to about 1 MHz, a lag of ~5 mV in vctrl:
the local slope (Kvco) and the overlap do not move; each band's top end reads ~1 MHz low. The vco
bench measures that lag at every run (`staircase_lag_mhz`, a 40 ns hold at the last point of code
8's staircase) instead of assuming it. Run-in 25 ns measured over its last 5 ns, run again twice
as long while its frequency moves by more than 0.5 MHz between the window's halves. The ilfd bench
waits 25 ns after each 0.5 V step before its 100 ns window.
