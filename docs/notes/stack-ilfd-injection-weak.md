# stack: with 12 x 12 um injection capacitors the ring stayed in its symmetric state at ff, 125 C

**Seen:** `signoff sim signoff/ebepll.toml ilfd --corner fast --at temp=125 --out build/ilfd_fast_125`
(commit 9cc27aa, injection MIM 20 x 20 -> 12 x 12 um; schematic, 2026-12-21): 32 points, 2 failed,
codes 8 and 9 at vctrl 0.35 V (4.583 and 4.545 GHz), also after the rerun with twice the settling.
The divider's differential output stayed at ~10 mV peak to peak (the tank's feedthrough) for the
whole 217 ns record: the 2 fC kicks into the ring at 0.2, 4.2 and 8.2 ns decayed. `f_high_ghz`
read 5.1517 and `f_low_ghz` 4.6237 (both rows met), since the failing points lie below 4.7 GHz.
A run-folder deck of the vco bench's circuit (real bias block, 8 ps, 30 ns) at the same points did
divide, with 0.43 Vppd out of the ring against 0.59 Vppd with 20 x 20 um: there the state that
divides exists, but the symmetric state no longer grows away from a small kick.

**Cause:** the injection capacitor and the two tail gates behind it (~0.2 pF, read from the band's
shift) form a divider: the gates saw ~78 % of the tank's swing with 20 x 20 um and ~55 % with
12 x 12 um at ff, 125 C, codes 8-9 (run-folder decks, same date). With the tail switches driven
that little, on the codes where the ring's bank copy loads it most, the clocked latches no longer
regenerate out of their balanced state.

**Fix:** 14 x 14 um. The ilfd bench's own deck of that transient (`ilfd_g2_v0.35.sp` from the run
above, the cells with the stack changed, schematic, same date): the ring left its symmetric state
within ~3 ns and divided with 0.51 Vppd at both points, also with the ring's kick cut to 0.2 fC;
with 13 x 13 um it left it more slowly (~4.5 ns) at 0.47 Vppd, with 16 x 16 um at 0.55 Vppd. The
whole bench at 14 x 14 um: `docs/notes/ilfd-high-fast-hot.md`, attempt 3.
