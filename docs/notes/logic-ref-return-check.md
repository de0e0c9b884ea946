# logic: case S2's first frequency check asked more than the lock rule measures (bench)

**Seen:** `python3 benches/logic/run.py` on commit d21fe92 (synthetic tt tables, model): the case
`ref_returns` (lock, reference stopped 5 us with vctrl falling to 0.35 V, reference back) failed
its check "oscillator within 100 ppm of 32 x reference over the 64 clk cycles before lock": 936 ppm.
Lock rose 1.15 us after the return, 64 clk cycles of clean lk after the loop caught the phase,
and stayed high; the design behaved as its rule says.

**Cause:** the 100 ppm figure was the bench's own, not the rule's. Lock qualifies on phase (R5): 64
consecutive clean clk cycles, i.e. the feedback edge within about +-0.9 ns of the reference for 128
reference cycles, which bounds the mean frequency error over them to about 0.2 %; the loop, pulling
vctrl back from its rail, is still settling its frequency then. The cold starts show the same at a
smaller scale: 169 ppm (150 MHz) and 298 ppm (156.25 MHz) over the 64 qualifying cycles
(`lock_ppm_150`, `lock_ppm_156`, commit 3acb105).

**Fix:** the case now checks what case S2 is about: lock low for at least 64 clk cycles after the
return, no unclean lk sample in the 64 cycles before the rise, the oscillator within 0.3 % of 32 x
reference over them (case S1's railed loop, which must never read locked, is 0.3 % off), lock high
afterwards, and REF_LOST set. It reads 836 ppm (`ref_return_lock_ppm`) and passes. Whether the lock
flag should also wait for the frequency to settle (a longer clean run, or a count window with
|error| <= 1 before lock) is a question for the specification's lock rule, which sets 64 cycles.
