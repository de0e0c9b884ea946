# Loop bench: the settling run started 50 ps off the transistor pass's phase step

**Seen:** run loop_tt (tt, 27 C, commit 149764a, schematic). The settling run of the two-run form,
started from the transistor pass's state at the release, saw the feedback 153.8 ps late at the first
reference edge after the release; the transistor pass saw 103.1 ps. The model (started from the same
state) matched the transistors within 5.7 % over the ten cycles after the release and missed the
settling run by 55.9 % over the 346 ns comparison window (replayed on loop_tt's waveforms).

**Cause:** the settling run placed the behavioural divided oscillator's zero crossing on the pass's
feedback edge, but its output reaches the fb net through 1 kOhm into the fb wire and the detector's,
lock detector's and divider's inputs: its fb edge came 27 ps late. Its reference buffer drove less
than pll_top's (no ref_in wire, no logic-clock wires, no vwin), so the reference edge came 24 ps
early (58.476 ns against 58.500 ns on transistors).

**Fix:** benches/loop/settle.sp carries pll_top's loads (ref_in's wire, the logic clocks' wires and
inputs, lk's wire, vwin with its output wires). The settling run now starts 8 ns before the release;
a first run of the same deck to the release measures where its feedback and reference edges fall
against the pass's (`grid_offset`), and the settling run starts with those offsets taken out of its
oscillator's phase and its reference source's delay (`settle_run` in benches/pll.py). The residual
offset is printed (`settle_align_ps`), and the model against the settling run is printed
(`model_error_settle_pct`) beside the model against the transistors (`model_error_tran_pct`);
model_error_pct is the larger.
