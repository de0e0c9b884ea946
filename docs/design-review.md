# Design review: findings and what closes them

The plan of ebepll was reviewed before any circuit was drawn (findings R1–R10), and read a second
time against the specification (cases S1–S2, also told at more length in `doc/design_review.rst`);
the loop landed at typical was read a third time (findings R11–R15 and the smaller points below them). Each row gives the finding in a line and the test, bench
or run that shows it closed, or the part it comes with. A row closed here was closed by the named run
at the named corner only; "to come" means nothing has been run for it yet.

| | finding | closed by |
|---|---|---|
| R1 | The loop-gain spread (Kvco ±50 %, Icp·R1 ±10 %) did not fit the 1.5–4 MHz bandwidth window. Fix: Kvco 140–290 MHz/V at every lock point, Icp·R1 ±8 %. | The model bench prints Kvco as the local slope of a 50 mV sweep at every lock point of both references (`measure.tuning.local_slope`): 172–249 MHz/V over tt, slow and fast in the sign-off run of 7c3863f (run T), inside 140–290; Icp·R1 2.62–2.65 V at tt, slow and fast and the crossing corners (`benches/bias.sp`, `docs/crossings.md`); bandwidth 1.92–2.76 MHz and margin ≥ 52.9° over every lock point (`docs/results.md`). |
| R2 | A β-multiplier's current goes as 1/(μCox·R²): currents and Icp·R1 would swing with the corner. Fix: a self-biased V/R reference on pnp_05v5 across res_high_po of R1's width. | `design/bias.spice` is that reference; `benches/bias.sp` prints every current and Icp·R1 at tt, slow and fast (README, bias table); `make headroom` prints the mirrored block currents and Icp·R1 at tt. Both temperature ends at every corner come with the corner work. |
| R3 | Varactors biased from ctap, and Kvco read as a three-point chord. Fix: varactors AC-coupled with gates on `vvar`, wells on vctrl; Kvco as the local slope of a ≤ 50 mV sweep. | `design/stack.spice` (AC-coupled varactors, gates from `vvar`); the loop bench's tuning sweep in 50 mV steps and `measure.tuning.local_slope`, tested on a known cubic and refusing a 60 mV grid (`tests/test_measure_tuning.py`). |
| R4 | The band search could land outside the code's reach; end codes were judged from one count. Fix: a fifth window on the neighbour, a ≥ 12-bit Gray counter, ≥ 80 MHz reach either side of the vpreset frequency, closed-loop decision at the end codes. | `rtl/pll_ctrl.sv` (fifth window, 12-bit Gray count, closed-loop decision at codes 0 and 15); the logic bench's cases `boundary_*` and `end_code_*` around the plant (model, synthetic typical tables; `signoff sim … logic`, commit 9f8aaba); the planted fault `tests/faults/logic_search_wrong_neighbour.patch` fails the bench. The reach of every code at every corner comes with the vco bench. |
| R5 | A frequency-count lock detector cannot see a loop railed 15 MHz off. Fix: lock on phase, from `lockdet`'s samples of the pump's outputs. | `design/lockdet.spice`; `benches/lockdet.sp` (aligned and ±300 ps read clean, ±1.5 ns unclean, at tt, slow and fast). The logic bench's cases `railed_fast` and `railed_slow` never lock (longest clean run 23.5 clock cycles of the 64 needed in both, with the lock detector's measured window at tt; model, `make logic` of 2026-12-21 on the tree of 027ab58). |
| R6 | A lost reference freezes the controller with lock high. Fix: an fb-domain watchdog forces lock low and sets REF_LOST. | `rtl/pll_ctrl.sv` (watchdog in the fb_clk domain); the logic bench's cases `ref_stopped`, `ref_stuck_high`, `ref_stuck_low`: lock low 134, 147, 134 ns after the reference stops, REF_LOST set (model, commit 9f8aaba). |
| R7 | Start-up was timed, not observed, and every bench started from .ic. Fix: START leaves on a counted window; a power-up bench (osc_start). | `rtl/pll_ctrl.sv` (START leaves on a window within ±25 %, FAIL after 8); the logic bench's cases `osc_late` and `osc_dead` (model, commit 9f8aaba). The startup bench (osc_start at every corner and both temperature ends): see R11. |
| R8 | No headroom for the ILFD at ss, 1.71 V, −40 °C. Fix: ring gates AC-coupled and biased at ctap. | `design/stack.spice` (AC-coupled ring gates biased at ctap); `make headroom` prints the stack's node voltages at tt. The slow corner at −40 °C comes with the corner work. |
| R9 | The ILFD's centre follows the code, not the corner; its bench could pass on one good code. Fix: every code whose band touches 4.70–5.10 GHz, across its window, both temperatures. | The ilfd bench (`benches/ilfd.py`): every code whose band touches 4.70–5.10 GHz at both ends and the middle of its window, at tt, slow and fast and both temperature ends, each point judged by R15's check; in the sign-off run of 7c3863f (run T) every tested point divided, ilfd_low 4.53–4.63 GHz and ilfd_high 5.13–5.36 GHz over the six places; ilfd_high at fast, 125 °C (5.090 GHz in the run of 0b0c2d3, where the band ended) closed by smaller injection capacitors (`docs/notes/ilfd-high-fast-hot.md`). The loop bench's tuning points are checked by the same measure. |
| R10 | The loop bench only stopped on success, and model_match compared different starts. Fix: tstop fixed before the run, figures at tstop, the release state measured and given to the model. | `benches/pll.py` (tstop = release + 3 × the model's settling time + ten reference cycles, set before the run; every figure printed at tstop; the model started from the measured release state: the filter's voltages as means over the last feedback period, the oscillator's frequency and the feedback's phase, and the loop's static offset from `benches/loop/pfd_offset.sp`, `docs/notes/loop-model-start.md`); `tests/test_measure_compare.py` reads a known 30 % difference as over 20 %. model_match at tt, slow and fast: README. The planted fault whose loop does not lock, `tests/faults/loop_fb_divider_clock.patch` (the feedback chain's second TSPC stage clocked from cml2cmos's output: a divide by 16), makes the loop bench print freq_err_ppm 999 538 at tstop, not a time-out (`signoff sim` run fault_loop_tt at tt on a patched copy, 6.4 min, extracted stack); its [[fault]] entry aims it at lock_typ. The rows `loop_count` and `loop_correction_sign` judge the transistor pass's own count and correction sign at every corner, which the settling run's own wiring of the detector and pump cannot see. |
| S1 | `lockdet` sampled up OR dn at the reference only: a feedback edge that leads the reference is cleared by the reset that follows the reference, so a loop railed fast (vctrl at its low rail, 140 MHz reference) read clean in ~89 % of its beat and asserted lock. Fix: `fb` is a port of `lockdet`; up is sampled at the delayed reference, dn at the delayed feedback, lk only when both are low. | `design/lockdet.spice`; `benches/lockdet.sp`: a feedback edge 1.5 ns early reads unclean (`lk_fb_early_1500ps` ≈ 0) at tt, slow and fast, and the project's own row `lockdet_fb_leads` holds it. The plant of the logic bench models both samples as `lockdet` takes them (`model/plant.py`). |
| S2 | After a lost reference returns, the sequencer was still in LOCKED: the first synchronised clock cleared the watchdog and `lock` rose with the oscillator far off, before any reacquisition. Fix: the watchdog clears the lock qualification asynchronously too, and a returning clock leaves LOCKED for reacquisition and 64 new clean cycles. | `rtl/pll_ctrl.sv`: the watchdog clears the lock flag and the qualification asynchronously; the logic bench's case `ref_returns`: lock rises 1.15 µs after the reference returns, after 64 new clean cycles (model, commit 9f8aaba). |
| R11 | The stack's tail started too slowly for osc_start: its gate filter (28.8 kΩ into ~15–20 pF) and the 25 µA diode put 90 % of the swing 1.5–2 µs after the bias was up, and a bench that steps the supplies would pass falsely. Fix: bypass the tail filter and boost the diode while the bias block's `stup` is high; a bench that ramps the supplies with `en` and takes the time after which the swing stays ≥ 90 % of final. | `design/stack.spice` (bypass switch on `stup`), `design/bias.spice` (8 × i_vco into the diode while `stup` is high); the startup bench (`benches/startup.py`: supplies, `en` and vctrl ramped from 0, seeded noise, the final swing judged settled from the record and from a steady run): `start_ns` 173–357 ns at tt, slow and fast at −40 and 125 °C (the sign-off run of commit 7c3863f, run T, schematic: `docs/results.md`; `docs/notes/startup-tail-filter.md`, `startup-bench-cost.md`), against 1782 ns before the bypass. |
| R12 | A locked loop lost lock after a few tens of kelvin of warming (−2.3 MHz/K at code 7, tt). Fix: track the drift while locked. | Tracking (`docs/notes/loop-temperature-tracking.md`): `vwin` flags vctrl near either end of its window and `rtl/pll_ctrl.sv` steps the code toward the middle while locked; the vco bench prints `drift_mhz_per_k` at the 5.00 GHz lock point at every corner and both ends; the project row `temp_hold` (model bench: calibrated at one end of −40..125 °C, swept to the other, the controller's RTL around the plant with the corner's tables at both ends) asks for the whole 165 K: held at tt, slow and fast in the sign-off run of 7c3863f (run T; 112.95 K at slow in the run of 0b0c2d3): each tracking step raises the pump's `boost` (twice Icp for 128 clock cycles) so that the step's phase hit (511–539 ps at slow, 303–430 ps at tt and fast, model bench runs of 2026-12-21) stays inside the lock detector's clean window, which the model bench now measures at each temperature (0.65–1.11 ns; `docs/notes/model-temp-hold-slow.md`, `docs/notes/logic-tracking-phase-hit.md`, `docs/notes/lockdet-window-model.md`); the logic bench's sweeps check the boost at each step; drift −1.96 to −2.86 MHz/K (run T: `docs/results.md`). |
| R13 | `va` was a divider of vdda (~17 nV/√Hz at 1 MHz, ~125 MHz/V of supply pushing) and the tail filter added tail-current noise. Fix: `va` from the bias block's reference, buffered and filtered as `vvar`; the tail filter's corner well below 1 MHz. | `design/bias.spice` (`va` buffered from the reference string; its noise 2.5–4.1 nV/√Hz at 1 MHz at tt and the crossing corners, `docs/crossings.md`); the vco bench prints `push_vdda_mhz_per_v` and the tuning sensitivities `kvvar_mhz_per_v`, `kva_mhz_per_v`, `ktail_mhz_per_ma` at the 5.00 GHz lock point at every corner and both ends (`docs/results.md`). The pn bench (`benches/pn.py`, `benches/oscnoise.py`) adds each bias node's share, its sensitivity on 30 ns plateaus times its `.noise` density as loaded: at slow, 125 °C (run pn_slow, `make pn`, extracted stack, an estimate) vctrl −112.1, va −128.2, the tail −127.2, vvar −134.7 dBc/Hz at 1 MHz beside the tank's −114.9; vdda's −112.2 for an assumed 20 nV/√Hz on the supply, printed apart (`docs/img/pn_slow.png`). The vco bench's 12 ns plateaus read kvvar and kva 30–40 % low (`docs/notes/pn-sensitivity-plateaus.md`, listed in `signoff/pending`). |
| R14 | Phase margin was the continuous-time G(s) (≈ 3° high), and C2 was taken at one point with the tank still. Fix: bandwidth and margin from the sampled loop with the measured delays; the capacitance on vctrl at each lock point with the tank oscillating. | `model/loop.py` (the sampled loop L(z) with the measured divider and detector delays); `tests/test_model.py::test_sampled_second_order_loop_known_answer` and the three tests after it (a known sampled second-order loop); the model bench prints `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` over every lock point of both references, each lock point's capacitance on vctrl from the vctrl source's step charge with the tank oscillating (`docs/notes/model-sampled-margin.md`). In the sign-off run of 7c3863f (run T): bandwidth 2.11–2.88 MHz, margin ≥ 51.8° over every lock point of both references at tt, slow and fast (`docs/results.md`). |
| R15 | "Divides by exactly 2" was ±0.5 % over 12 ns, which a divider slipping every 100–300 ns passes. Fix: over ≥ 100 ns once settled, exactly one divided edge per two tank edges and a constant phase to every second tank edge. | `measure/divide.py` (`check_divide`); `tests/test_measure_divide.py` (a slow beat with no whole slip, one slip in 200 ns both ways, a constant frequency error, other ratios and a stopped divider read unlocked; too short a window raises); the ilfd bench (`benches/ilfd.py`) at both ends and the middle of every code whose band touches 4.70–5.10 GHz, and the loop bench's tuning, use it. In the sign-off run of 7c3863f (run T) every tested point divided at every corner and both ends; ilfd_high reads 5.130 GHz at fast, 125 °C, where the band's top now is (`docs/notes/ilfd-high-fast-hot.md`). |
| R16 | At ff, 1.89 V, 125 °C the ring's load drop (0.49 V at 9 mA) starved its pairs; the CML divider stopped following. Fix: loads 245 → 173 Ω. | Rows chain_lock, chain_start; ilfd at every corner and end (`docs/notes/ring-load-drop-fast-hot.md`). |
| R8 case | The ILFD's headroom at ss, 1.71 V, −40 °C had not been run. | `signoff sim signoff/ebepll.toml headroom --corner slow --at temp=-40` (schematic, 2026-12-21, commit 977cd1b's design files): stack current 3.84 mA, tail Vds 0.264 V, ctap 0.776 V, ring sources 0.122 V, tank 0.408 V single-ended peak (at tt: 5.62 mA, 0.404 V, 0.754 V, 0.134 V, 0.476 V; at slow, 125 °C: 5.58 mA, 0.249 V, 0.822 V, 0.142 V, 0.363 V). The ILFD's division there is the ilfd bench's at slow, −40 °C (`docs/results.md`). The tail's 0.25–0.26 V of Vds at slow is its least margin. |
| smaller | The table claimed slow-corner figures the README lacked; the output buffer's tail follows 1/R (out_swing at slow needs its own check); block benches carried an absolute kit path. | The README's results now come from one sign-off run at every corner (`docs/results.md`, generated by `benches/results.py`); out_swing is the vco bench's at every corner and both ends, into 200 fF from the real tank; the benches' `.lib` lines name the kit's models as `sky130A/...` (the sign-off tool gives the corner's own; `make probes` links the kit into its run folder); the standard-cell `.include` keeps the kit's absolute path, the one form the sign-off tool accepts there (`docs/notes/bench-kit-paths.md`). |
