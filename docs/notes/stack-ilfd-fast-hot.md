# stack: ring could not divide at ff, 125 C

**Seen:** run-folder ring deck (ideal tank drive) at ff, 125 C: with a 0.15 V clock the outputs
stayed at 0.01 V, and in the whole stack code 8 did not divide. Operating point: each latch device at
0.5 mA had gm = 6.7 mS against 1/215 Ohm + 2 x 0.8 mS of gds at its drain.

**Cause:** at 125 C gm/Id falls (17 to 13.5) and at the ff corner res_high_po is low, so the latch's
loop gain (coupling ratio x gm x R) fell below 1.

**Fix:** loads 300 Ohm (res_high_po 5.73 x 4 um), input pairs 50 um, cross-coupled pairs 60 um. The
ring then divides with a 0.10 V clock at ff, 125 C and still up to 5.8 GHz at ss, 125 C.
