# Loop bench: the settling run started 50 ps off the transistor pass's phase step, 1.4 MHz slow

**Seen:** run loop_tt_a (tt, 27 C, commit 149764a, schematic). The settling run of the two-run form,
started from the transistor pass's state at the release, saw the feedback 153.8 ps late at the first
reference edge after the release; the transistor pass saw 103.1 ps. The model (started from the same
state) matched the transistors within 5.7 % over the ten cycles after the release and missed the
settling run by 55.9 % over the 346 ns comparison window (replayed on loop_tt_a's waveforms).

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

**Seen next:** run loop_tt_b (commit db5a2e7): the settling run's edges before the release lay
within 1.9 ps of the pass's (the feedback's delay 29.9 ps and the reference's 0.9 ps taken out),
its first phase error 100.7 ps against 103.1 ps on transistors, and still the model missed it by
58.8 % over the window; its phase error fell more slowly than both the model's and the
transistors' over the first ten cycles.

**Cause:** the behavioural oscillator's divided phase, a quadrature pair integrated by the
trapezoidal rule at up to 50 ps steps, runs slow: free-running for 40 ns at the release's vctrl it
ran 5.002047 GHz where its fit asked 5.003431 GHz (-277 ppm; run loop_tt_c, commit 9c7cc70), so the
free-running frequency that the pass and the model start from (5.00377 GHz, 755 ppm above lock)
was short by a third in the settling run.

**Fix:** the calibration run runs free (pfd_en low) for 40 ns; the line through its feedback
edges' offsets from the pass's grid gives the delay at t = 0 and the train's own period
(`grid_drift`), and the settling run starts with f0 raised by the shortfall (1.383 MHz at tt,
printed as `settle_f0_cal_mhz`). Run loop_tt_c (commit 9c7cc70): edges within 2.8 ps of the pass's,
the model against the settling run 36.0 % (58.8 % before), against the transistors 5.67 %; what
remains is docs/notes/loop-settle-model-gap.md.

**At fast (added):** the loop bench at fast (`signoff sim ... loop --corner fast`, run loop_fast,
2026-12-21, schematic) stopped after its transistor pass: "edge offsets [164.6 167.5 172.7 162.4
174.2 166.3] ps do not lie on a line" in the settling run's calibration. The behavioural feedback's
periods alternate with the state of the logic-clock divider it drives, and its offsets left a
plain line by 5.8 ps there, over the 5 ps bound. The fit now carries the alternation (+a, -a on
every other edge) beside the line (`grid_drift`): those offsets leave it by 4.2 ps, inside the same
5 ps bound, and an edge displaced by 12 ps is still refused (tests/test_corner_model.py); the
delay is the line's, between the two alternating sets.
