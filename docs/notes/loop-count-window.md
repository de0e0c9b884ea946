# Loop bench: eleven feedback edges counted in ten cycles, and a model track one edge short

**Seen:** run loop_tt_a (tt, 27 C, commit 149764a, schematic; the two-run form's transistor pass of ten
reference cycles after the release) printed `fb_edges_last10 = 11` and stopped with "the transistor
track pairs only 8.0 reference cycles after the release". The feedback was 103 ps late at the first
reference edge after the release (58.500 ns) and 7 ps early at the eleventh (122.500 ns against
122.493 ns).

**Cause:** the count's window ran from one reference edge to the one ten cycles later. In the old
form the phase had settled at the static offset (-17 ps, feedback early) throughout its window, so a
window bounded on reference edges held ten feedback edges; right after the step the phase error
crosses zero inside the window, and a window bounded on reference edges then holds the late
feedback edge at its start and the early one at its end. Separately, the model's feedback train
starts at the release, so the model's first reference edge after the release (the feedback 103 ps
late) had no feedback edge before it and measure.clock.edge_offsets left it out: the model's track
started a cycle late.

**Fix:** the count, the power and lk are taken over ten reference cycles bounded half a cycle
before the first and after the last reference edge (`count_window`, `fb_count` in benches/pll.py),
where no feedback edge lies near lock whatever the phase error's sign: the same waveform counts 10
(replayed on loop_tt_a's waveform, no new run). The model's track pairs the first reference edge with
the free-running feedback edge before the release (the edge the model was started from), so that the
model and the transistors are compared at the same ten reference edges.
