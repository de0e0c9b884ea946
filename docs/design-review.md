# Design review: findings and what closes them

The plan of ebepll was reviewed before any circuit was drawn (findings R1–R10), and read a second
time against the specification (cases S1–S2, also told at more length in `doc/design_review.rst`). Each row gives the finding in a line and the test, bench
or run that shows it closed, or the part it comes with. A row closed here was closed by the named run
at the named corner only; "to come" means nothing has been run for it yet.

| | finding | closed by |
|---|---|---|
| R1 | The loop-gain spread (Kvco ±50 %, Icp·R1 ±10 %) did not fit the 1.5–4 MHz bandwidth window. Fix: Kvco 140–290 MHz/V at every lock point, Icp·R1 ±8 %. | Partly: the loop bench prints Kvco as the local slope at the 5.00 GHz lock point (`kvco_mhz_per_v`), Icp·R1 (`icp_r1_v`), and the bandwidth and margin there (`bw_5g_mhz`, `pm_5g_deg`), at tt, slow and fast (README). The rows over every lock point and both references come with the model over corners. |
| R2 | A β-multiplier's current goes as 1/(μCox·R²): currents and Icp·R1 would swing with the corner. Fix: a self-biased V/R reference on pnp_05v5 across res_high_po of R1's width. | `design/bias.spice` is that reference; `benches/bias.sp` prints every current and Icp·R1 at tt, slow and fast (README, bias table); `make headroom` prints the mirrored block currents and Icp·R1 at tt. Both temperature ends at every corner come with the corner work. |
| R3 | Varactors biased from ctap, and Kvco read as a three-point chord. Fix: varactors AC-coupled with gates on `vvar`, wells on vctrl; Kvco as the local slope of a ≤ 50 mV sweep. | `design/stack.spice` (AC-coupled varactors, gates from `vvar`); the loop bench's tuning sweep in 50 mV steps and `measure.tuning.local_slope`, tested on a known cubic and refusing a 60 mV grid (`tests/test_measure_tuning.py`). |
| R4 | The band search could land outside the code's reach; end codes were judged from one count. Fix: a fifth window on the neighbour, a ≥ 12-bit Gray counter, ≥ 80 MHz reach either side of the vpreset frequency, closed-loop decision at the end codes. | `rtl/pll_ctrl.sv` (fifth window, 12-bit Gray count, closed-loop decision at codes 0 and 15); the logic bench's cases `boundary_*` and `end_code_*` around the plant (model, synthetic typical tables; `signoff sim … logic`, commit 9f8aaba); the planted fault `tests/faults/logic_search_wrong_neighbour.patch` fails the bench. The reach of every code at every corner comes with the vco bench. |
| R5 | A frequency-count lock detector cannot see a loop railed 15 MHz off. Fix: lock on phase, from `lockdet`'s samples of the pump's outputs. | `design/lockdet.spice`; `benches/lockdet.sp` (aligned and ±300 ps read clean, ±1.5 ns unclean, at tt, slow and fast). The logic bench's cases `railed_fast` and `railed_slow` never lock (longest clean run 26.5 and 27 clock cycles of the 64 needed; model, commit 9f8aaba). |
| R6 | A lost reference freezes the controller with lock high. Fix: an fb-domain watchdog forces lock low and sets REF_LOST. | `rtl/pll_ctrl.sv` (watchdog in the fb_clk domain); the logic bench's cases `ref_stopped`, `ref_stuck_high`, `ref_stuck_low`: lock low 134, 147, 134 ns after the reference stops, REF_LOST set (model, commit 9f8aaba). |
| R7 | Start-up was timed, not observed, and every bench started from .ic. Fix: START leaves on a counted window; a power-up bench (osc_start). | `rtl/pll_ctrl.sv` (START leaves on a window within ±25 %, FAIL after 8); the logic bench's cases `osc_late` and `osc_dead` (model, commit 9f8aaba). The startup bench (osc_start at every corner and both temperature ends): see R11. |
| R8 | No headroom for the ILFD at ss, 1.71 V, −40 °C. Fix: ring gates AC-coupled and biased at ctap. | `design/stack.spice` (AC-coupled ring gates biased at ctap); `make headroom` prints the stack's node voltages at tt. The slow corner at −40 °C comes with the corner work. |
| R9 | The ILFD's centre follows the code, not the corner; its bench could pass on one good code. Fix: every code whose band touches 4.70–5.10 GHz, across its window, both temperatures. | Partly: every point of the loop bench's tuning sweep checks a division by exactly 2 (the run fails otherwise). The ilfd bench as defined comes with the vco and ilfd benches. |
| R10 | The loop bench only stopped on success, and model_match compared different starts. Fix: tstop fixed before the run, figures at tstop, the release state measured and given to the model. | `benches/pll.py` (tstop = release + 3 × the model's settling time + ten reference cycles, set before the run; every figure printed at tstop; the model started from the measured release state: the filter's voltages as means over the last feedback period, the oscillator's frequency and the feedback's phase, and the loop's static offset from `benches/loop/pfd_offset.sp`, `docs/notes/loop-model-start.md`); `tests/test_measure_compare.py` reads a known 30 % difference as over 20 %. model_match at tt, slow and fast: README. The planted fault whose loop does not lock comes with the faults. |
| S1 | `lockdet` sampled up OR dn at the reference only: a feedback edge that leads the reference is cleared by the reset that follows the reference, so a loop railed fast (vctrl at its low rail, 140 MHz reference) read clean in ~89 % of its beat and asserted lock. Fix: `fb` is a port of `lockdet`; up is sampled at the delayed reference, dn at the delayed feedback, lk only when both are low. | `design/lockdet.spice`; `benches/lockdet.sp`: a feedback edge 1.5 ns early reads unclean (`lk_fb_early_1500ps` ≈ 0) at tt, slow and fast, and the project's own row `lockdet_fb_leads` holds it. The plant of the logic bench models both samples as `lockdet` takes them (`model/plant.py`). |
| S2 | After a lost reference returns, the sequencer was still in LOCKED: the first synchronised clock cleared the watchdog and `lock` rose with the oscillator far off, before any reacquisition. Fix: the watchdog clears the lock qualification asynchronously too, and a returning clock leaves LOCKED for reacquisition and 64 new clean cycles. | `rtl/pll_ctrl.sv`: the watchdog clears the lock flag and the qualification asynchronously; the logic bench's case `ref_returns`: lock rises 1.15 µs after the reference returns, after 64 new clean cycles (model, commit 9f8aaba). |
