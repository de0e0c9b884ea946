# Loop bench: the hold pass stopped on a loop that runs ("the feedback stopped during the hold")

**Seen:** a loop-bench run (`benches/pll.py loop`, schematic) stopped with "the feedback stopped
during the hold": the feedback was running, its last edge at 203.9 ns. The hold pass ran pfd_en low
to 0.2 us + 8 ns and needed two feedback edges after 0.199 us (the first to place the release on, the
second for the next).

**Cause:** 8 ns past 0.2 us holds only one feedback edge after 0.199 us whenever the feedback's
phase puts its first edge after 0.199 us in the last ~3.6 ns of its 6.4 ns period (first edge later
than 201.6 ns, the next one beyond 208 ns). The check read a missing second edge as a stopped
feedback. The release itself needed only the last edge and the period: the second edge was never
needed.

**Fix:** the hold, the release and the main stretch are one transient (`benches/loop/loop.sp`, with
`release_control` in `benches/pll.py`): the run stops at the hold's end (where the hold's reference is
low), measures the feedback's last edge and its period from the edges of the last 60 ns, places the
release 1 ns after the first feedback edge, extrapolated by whole periods, that leaves it after the
stop, re-times the reference source so that its next buffered edge leads the feedback's next edge by
the step, and resumes. Any phase of the feedback gives a release; a feedback with fewer than three
periods in the last 60 ns is the one that stops the bench. `tests/test_corner_release.py` runs these
control lines on a stand-in deck (pulse sources for the feedback and the reference buffer) with the
feedback's last edge before the stop at 203.9 ns and four other phases of its period, and checks the
release, the step and the end of the run (2026-12-21, ngspice 45: all pass).
