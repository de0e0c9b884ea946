# stack: frequency drifted for 50 ns after start-up

**Seen:** `benches/stack.sp` at tt (schematic): after the tank reached full swing the frequency kept
falling, 5.8131 to 5.8076 GHz between 8 and 56 ns (0.09 %), which would bias a short tuning sweep.

**Cause:** the varactor gates' bias network (29 kOhm into ~1.5 pF) let their mean voltage move as the
swing grew, with a ~45 ns time constant.

**Fix:** gate bias resistors of 8 kOhm (also on the ring's and the tail switches' gates), with the
extra tank loss kept below 1 %. The frequency is now within 0.1 % of its final value ~3 ns after a
1 fC kick.
