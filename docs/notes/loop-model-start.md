# Loop bench: the model's start state and the loop's static phase error

model_match compares the transistor loop's phase-error track with the model's over the first
microsecond after the release (R10). Attempts at tt, schematic, bench `loop`:

| run | model_error_pct | what changed |
|---|---|---|
| 1 (first cut pump, 2026-12-19) | 46 | — |
| 2 (`signoff sim … loop --corner tt`, 2026-12-20 20:40) | 13.8 | second-cut pump, C2 sized for the wells, reference buffer delay in the step placement |
| 2 re-read offline (same waveform, `loop_main.txt`) | 19.7 | the start state as filter means (below) |
| 2 re-read offline (same waveform) | 4.3 | and the static offset from `pfd_offset.sp` (below) |
| 3 (`make lock`, 2026-12-20 21:50, commit 7ea6911) | 4.2 | both fixes; t_offset −15.2 ps |
| fast, run 2's script (`--corner fast`, 2026-12-20 20:42) | 38.3 | — |
| fast, re-read offline (same waveform) | 6.9 | both fixes (offset −11.3 ps at fast) |

**Seen (run 2):** the transistors' mean vctrl settled at 0.691 V, the model's at 0.681 V; and the
transistors' phase error settled at about −13 ps while the model's went to 0, which alone is 13 % of
the 97 ps step.

**Causes:** (1) the start state read vctrl at the release instant. vctrl carries the tank's 5 GHz
through the varactor wells (~25 mV peak to peak at tt), so the sample was 12.5 mV below the mean, and
the model's tuning offset (free-running frequency minus the table at that vctrl) came out 2.6 MHz
high. The low start happened to lower the model's lock point toward the transistors', which hid part
of (2): the detector and pump deliver no net charge at a feedback edge about 15 ps ahead of the
reference, not at zero (the pump's charge each cycle is +1.6 fC with the edges aligned, tt). A
loop model without that offset settles to zero phase error.

**Fixes:** `benches/pll.py` reads vctrl and the filter's inner node as their means over the last
feedback period before the release (`state_at`). A new block deck, `benches/loop/pfd_offset.sp`,
holds vctrl at the lock point and steps the feedback edge 10 ps a cycle against the reference, with
the feedback from a tspc_div2 as in `pll_top` (a kit buffer in its place gave −22.7 ps: the edge's
shape matters); the zero of the charge per cycle is the model's `t_offset` (−15.2 ps at tt, slope
106.6 µA against Icp ≈ 100 µA). The model's detector acts on each reference edge `t_offset` after
it (`model/loop.py`; `tests/test_model.py` checks that a model with an offset locks at it, both
signs). With 2 ps steps that deck stopped on a clock edge ("timestep too small"); it runs at 1 ps.

The offline figures above re-read run 2's waveform with the same script functions; run 3 is a full
run of the bench with both fixes.
