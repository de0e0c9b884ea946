Design review cases
===================

Cases from a second reading of the plan against the specification, each checked against what is
built. The findings R1-R10 of the first review, and the test or run that closes each, are in the
review table ``docs/design-review.md`` (rows S1 and S2 there are these two cases).

S1. A railed loop read as locked
--------------------------------

*Held for the plan.* The planned lock detector sampled the pump's up and down outputs at the
reference edge only. A feedback edge that leads the reference raises down, and the reset that follows
the reference clears it before the sample, so every leading edge reads clean. With a reference too
low to reach (about 140 MHz, control voltage at its low rail, oscillator 0.3 % fast) most of each beat
reads clean, long enough for 64 clean cycles to assert lock on a loop that can never lock.

*Fixed.* ``lockdet`` takes ``fb`` as a port: up is sampled at the delayed reference, down at the
delayed feedback, and lk is high only when both samples are low (``design/lockdet.spice``).
``benches/lockdet.sp`` drives a feedback edge 1.5 ns early and 1.5 ns late; the project's own rows
``lockdet_fb_leads``, ``lockdet_ref_leads`` (both at most 0.1 of cycles clean) and
``lockdet_aligned`` (at least 0.9) are met at tt, slow and fast in the sign-off run of commit 2391017
(README). The logic bench's plant models the two samples as ``lockdet`` takes them (``model/plant.py``).

S2. Lock raised again when a lost reference returns
---------------------------------------------------

*Held for the plan.* With the reference gone the sequencer's clock stops in LOCKED; the watchdog in
the feedback domain forces lock low. When the reference returns, the first synchronised clock clears
the watchdog and lifts the force while the sequencer is still in LOCKED, so lock rises with the
oscillator far off, until the lock detector or a count window reports the loss.

*Fixed.* ``rtl/pll_ctrl.sv``: the watchdog in the feedback clock's domain clears the lock flag and the
lock qualification asynchronously, and their release is synchronised to the logic's clock, so a
returning reference finds the sequencer in acquisition. The logic bench's case ``ref_returns`` (cocotb
around the plant model, synthetic typical tables, commit 9f8aaba) lets the control voltage fall while
the reference is gone, restarts it, and sees lock rise 1.15 µs after the return, after 64 new clean
cycles.
