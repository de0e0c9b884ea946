# Tuning transients at 8 ps: ngspice stops on a stepped source's edge

**Seen:** with the tuning staircases at 8 ps steps (benches/corner.py, commit 149764a and 0d0c013,
schematic, 2026-12-21) ngspice stopped with "Timestep too small ... timestep = 1e-23" on the first
try of steps_fine_c6 at 80 ns (run loop_tt_a), and of steps_search at 69 ns, steps_search_m40c at
100 ns and steps_locks_150_1 at 90 ns (run model_tt_a): each time on a stepped source's edge at a
whole ns. benches/stackrun.py runs such a transient once more with its edges moved by different
fractions of a step, and each retry ran; the stopped tries cost 26-66 s each (loop_tt_a: 60 s of its
161 s tuning sweep).

**Cause:** every plateau length of the staircases is a whole ns, so every edge of the stepped code
and vctrl sources falls on a whole ns; at 8 ps ngspice's step lands within rounding of such a
breakpoint (the same edge moved by a fraction of a ps runs, as stackrun's retry shows).

**Fix:** each plateau is 1.618 ps longer than asked (`BREAK_NUDGE`; the measured window is still the
plateau's last `window`), so that no edge after the first plateau falls on a whole ns. Where a
transient still stops twice (stackrun's one retry included), it runs again at 4 ps
(`T_STEP_SAFE`), where these benches ran before without it, with its frequencies corrected in the
same way (tests/test_corner_model.py: the fallback runs only on that failure).
