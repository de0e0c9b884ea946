# cpump: random up/down mismatch beyond the trim range; replica loop margin after the fix

**Seen:** `benches/cpump.sp` static sections with the kit's mismatch switch on (MC_MM_SWITCH = 1),
seeds 1-12, tt, schematic, PMOS unit 2.4/1 um and NMOS unit 4/1 um: up/down at 0.85 V spread
-6.9 ... +7.1 % (one seed 9.9 %), against a trim reach of -6.25 ... +4.7 %.

**Cause:** the up source (60 units) against its replica (16 units), and the down source against its
replica, on small PMOS units (2.4 um^2); the PMOS side dominated (scaling only the NMOS units left the
spread unchanged).

**Fix:** PMOS unit 4.8/2 um and NMOS unit 8/2 um (same W/L, four times the area). Final cell, seeds
1-20: signed up/down at 0.85 V mean +0.2 %, sigma 2.95 %, -5.5 ... +5.1 %; 19 of 20 trim to within
half a step. Down current 100.6 uA mean, sigma 1.55 % (i_cp mirror).

**Side effect seen:** the larger gates put ~6 pF on nbp and the replica loop's phase margin fell to
32 deg (fast, vctrl 0.85 V; loop opened at the error amplifier's rx inputs on a copy of the cell, ac
run, schematic). **Fix:** rx compensation raised to ~4-7 pF (MIM over lvt NMOS and PMOS MOS capacitors)
and the error amplifier's tails halved to 12.5 uA: phase margin 64-80 deg at tt, slow and fast over
0.35-1.35 V; dump buffer 76-93 deg (same method, loop opened at the OTAs' inverting inputs).

**Still open:** the residual charge with mismatch, 200 ps pulses at 0.85 V, seeds 1-10, tt: -0.9 ...
+3.3 fC (nominal +0.46 fC); one trim step is 0.31 fC, so the trim cannot null all of it.
