# stack: tail-injected ring locked at typical only

**Seen:** run-folder deck of the ring with ideal tank drive (0.35 V a side), code 8: free-running at
2.15 GHz (ss, 125 C), 2.19 GHz (ss, -40 C), 2.72 GHz (tt), 3.78 GHz (ff, -40 C). With one tail per stage
it locked from far below its free-running frequency to only 7-14 % above it, so at ss (both
temperatures) 5.0-5.4 GHz was not divided; in the whole stack at ss, 125 C no code divided.

**Cause:** a ring whose stages are switched off for half the cycle keeps no state when off; its
locking range is narrow on the high side, while the ring's centre moves by -21 % to +39 % over corners
(gm/Id falls with temperature, res_high_po moves with process).

**Fix:** each stage made a clocked latch: input pair on a tail switch driven by one tank side, the
cross-coupled pair on a second switch driven by the other side (stage 1 tracks on tank_p, stage 2 on
tank_n). One stage tracks while the other holds, as in a static divider, so the range has no low-side
limit: the same deck divided 4.2-5.8 GHz at ss, 125 C and 4.2-7.4 GHz at tt and ff, -40 C.
