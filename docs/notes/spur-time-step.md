# spur: 20 ps steps read the ripple 5 dB high

**Seen:** `benches/spur/steady.sp` by hand (tt, 27 C, code 4, vctrl 0.85 V, fb 15 ps early, the stack
as 0.7 pF, schematic cells; 20 cycles), vctrl's ripple at f_ref against the largest step:

| largest step | options | steps | A1, uV | A2, uV | A0.5, uV |
|---|---|---|---|---|---|
| 20 ps | default | 7 239 | 126.2 | 79.3 | 52.6 |
| 20 ps | reltol 1e-4 | 7 903 | 75.2 | 56.3 | 15.4 |
| 20 ps | trtol 1 | 7 641 | 86.2 | 59.8 | 63.0 |
| 20 ps | trtol 0.1 | 10 751 | 78.4 | 61.1 | 41.2 |
| 50 ps | trtol 0.1 | 8 217 | 70.0 | 158.8 | 37.7 |
| 5 ps | default | 26 737 | 71.6 | 49.1 | 38.0 |
| 5 ps | reltol 1e-4 | 26 737 | 71.7 | 49.1 | 37.8 |
| 2 ps | default | 65 735 | 69.2 | 47.8 | 37.9 |
| 2 ps | reltol 1e-4 | 65 735 | 69.3 | 47.9 | 37.8 |

At zero net charge (the bench's reading: tt, code 4 at vctrl 0.9732 V, the stack as 1.003 pF, two
30-cycle runs 1 ps either side of zero charge), the figure of the code (the largest spur over
n = 1..3, Kvco 175 MHz/V) and A1: 10 ps -105.7 dBc, 9.30 uV; 5 ps -106.15 dBc, 8.80 uV; 2 ps
-106.19 dBc, 8.76 uV. With 5 ps the figure read from a window that starts one cycle after the
release is within 0.06 dB of one that starts 23 cycles after it.

**Cause:** the pump's pulses are ~300 ps of switching current (+25, -25, +60 uA) whose charge
moments set the ripple; at 20 ps a pulse has a dozen points, and the truncation-error control
does not refine them reliably (the rows at 20 and 50 ps move both ways with the options).

**Fix:** the steady runs at 5 ps largest step (`T_MAX` in benches/spur.py), the window one cycle
after the release (`N_SKIP`): ~10 300 steps a run, 26-31 s each at tt, slow and fast with the
machine lightly loaded (runs spur_final_tt, spur_final_slow, spur_final_fast).
