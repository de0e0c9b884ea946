# logic: register writes lost right after reset (bench)

**Seen:** `python3 benches/logic/run.py` on commit d21fe92 (pll_ctrl in Icarus around the plant,
synthetic tt tables; model): the case `registers` read CTRL as 0x00 instead of its reset value
0x13, and in `railed_fast` and `railed_slow` the band override never took effect (the search ran and
the loop locked on code 8, so both cases failed with "lock rose").

**Cause:** the bench wrote and read the registers on the first clk cycles after rst_n rose. The
controller's clk-domain reset is released through a two-flop synchroniser, so its registers (and
reg_rdata) are held in reset for two clk edges after rst_n; a write in that time is not taken, as
in any such block. The bench's fault, not the design's.

**Fix:** the bench runs 0.1 us (about eight clk cycles) after releasing rst_n before its first bus
access (`start()` in `benches/logic/cases.py`). After the fix the three cases pass
(`benches/logic/run.py`, commit db4cc71).
