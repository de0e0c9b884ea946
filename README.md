# ebepll

ebepll is a 5 GHz integer-N clock synthesizer IP for SKY130 at 1.8 V ± 5 %, −40 to 125 °C: the
sampling clock of a multi-gigasample data converter. A 150–156.25 MHz reference is multiplied by 32 to
4.80–5.00 GHz, delivered by a CML buffer into the converter's 200 fF differential clock input. Its
defining circuit is **current reuse**: the PMOS cross-coupled LC oscillator and its injection-locked
divide-by-2 (a two-stage ring giving quadrature phases) are stacked on one bias current, so the two
fastest blocks draw a single 6.23 mA at typical (the headroom bench at tt, run ds_headroom_tt2,
2026-12-23, extracted stack). Tuning is a varactor plus a 4-bit switched MIM bank, with a scaled
copy of the bank on the divider so that its centre follows the code. The rest is a dynamic tri-state
PFD, a current-steering charge pump, a second-order passive filter, CML and TSPC dividers, a phase lock
detector and a self-biased V/R current reference. Circuits are hand-written SPICE on the kit's devices
(`design/`), benches are ngspice decks and Python scripts (`benches/`), the loop model and the
measurements are Python (`model/`, `measure/`).

## Block diagram

```
 ref_in ──►┌─────┐ up/dn ┌────────┐ vctrl ┌───────────────────────────┐ tank_p/n ┌────────┐
 150-156MHz│ pfd ├──┬───►│ cpump  ├──┬───►│ stack: PMOS LC VCO        ├────────►│ outbuf ├─► clk_out_p/n
  ┌───────►└─────┘  │    └────────┘  │    │   ─ ctap (one current) ─  │          └────────┘   200 fF diff
  │  fb             ▼       ▲ preset │    │ 2-stage ring ILFD ÷2 (IQ) │
  │            ┌─────────┐  │        ┴    └─────────────┬─────────────┘ div_i (2.4-2.5 GHz)
  │    fb ────►│ lockdet ├─► lk      lpf   band[3:0] ──►│ (both banks)
  │            └─────────┘
  │   ┌──────┐  ┌──────┐ ┌─────────┐ ┌─────────┐ ┌──────┴───┐
  └───┤tspc÷2│◄─┤tspc÷2│◄┤cml2cmos │◄┤cml ÷2 lo│◄┤ cml ÷2 hi│
      └──┬───┘  └──────┘ └─────────┘ └─────────┘ └──────────┘
   fb 156MHz ─► tspc÷2 ─► fb_div2        ref_in ─► tspc÷2 ─► clk_ref2 (logic clock)
 bias (self-biased V/R reference, res_high_po matched to R1): currents to every block, vpreset, vvar, va, stup
 vwin (window comparator on vctrl) ─► vhi, vlo ─┐
 lk, fb_div2, clk_ref2 ─────────────────────────┴─► pll_ctrl (rtl/, SystemVerilog): en, band[3:0], preset,
                                                    search, lock, loss-of-lock relock, drift tracking
```

Cells (one file each in `design/`): `stack`, `cml_div2` (used twice, plus a dummy on the Q phases),
`cml2cmos`, `tspc_div2` (four uses), `pfd`, `lockdet`, `cpump`, `lpf`, `bias`, `outbuf`, `vwin`. The
controller `pll_ctrl` is synthesisable SystemVerilog (`rtl/pll_ctrl.sv`): start-up sequencer, 4-bit
binary band search with a fifth window on the neighbour, phase lock from `lockdet`, watchdogs, loss of
lock with relock, registers, and the code steps that track temperature drift while locked. The coil's pi
model (`design/coil.spice`) and the level above (`design/pll_top.spice`: cells, coil, inter-block wire
loads, the logic's kit buffers) are included by the decks. Interfaces between the cells:
`docs/blocks.md`. Design review findings and what closes them: `docs/design-review.md`. Bring-up
failures, each with its cause and fix: `docs/notes/`.

## Layout

The stack (the oscillator with its bank, the ring divider with its bank copy, the tail and its
filter) is drawn in Magic from the kit's device generators by one Tcl script, `layout/stack.tcl`:
four sections (tail, core, bank, divider), each drawn in its own box, and a top level that places
them and draws the tank bus, the supplies, the band bits and the pins. `make layout` writes
`build/layout/stack.gds` and the netlist every bench simulates; `make layout-png` draws
`docs/img/stack_layout.png` (the drawing itself, not a simulation). The coil stays a model outside
the cell, on the pins `tank_p`, `tank_n` and `ctap` at its east side. Floor plan and the nets'
capacitances: `docs/blocks.md`, "The drawn stack".

![the drawn stack](docs/img/stack_layout.png)

Sign-off of the drawing (`signoff run signoff/stack.toml` in run AD, the kind-analog configuration
that includes the locked `signoff/stack.limits.toml`): **area 87 084 µm²** (295.1 × 295.1 µm,
`stack.area_um2`) and **6004 fF of wiring capacitance** in all (`stack.wiring_fF`), of which
266 / 271 fF sit on tank_p / tank_n and 89–90 fF on each divider output. netgen's LVS matches; the
kit's KLayout deck finds no error; Magic's full rules flag only licon.16 on the varactor gates, which
the kit's Magic tech file gives every cap_var_lvt its own generator draws (a 'tool:' row in
`signoff/pending`, with the script's own check standing in). Extraction is capacitance only; Magic's
932 devices are merged finger by finger into 234 (`layout/merge_fingers.py`: the same nets, widths,
junctions and capacitors) so that the loop's transients stay affordable. A planted layout fault
(`tests/faults/stack_bank_bits_reversed.patch`: the bank's band bits wired in reverse order in the
top level) must fail the LVS. What the drawing moved, and the coil and tail current re-centred for it
(the coil 1.2 → 0.98 nH, i_vco × 1.09): `docs/notes/stack-extracted-shift.md`.

## Results

Every bench that holds the stack simulates its **extracted** netlist (the drawn stack, capacitance
only, `build/layout/stack_pex.spice`) beside the other cells' schematics (hand-written SPICE on the
kit's devices, with junction areas and estimated wire loads); the model's rows run the model on
tables measured that way. The sign-off tool labels such rows "schematic", after the other cells.
Unless a figure names another run, it comes from **run AD**: `.ci/run` on a clean clone of commit
a948bbe with an empty HOME (2026-12-23), i.e. pytest, `make layout`, then `signoff run` on
`signoff/ebepll.toml` and `signoff/stack.toml` side by side, on 8 cores, in **53.5 minutes**. Both
configurations' spec items ended as `signoff/pending` lists them (36 of the loop configuration's 44
met; the drawn stack's own row, stack_swing, open at slow, 125 °C). The loop configuration's verdict
was **SIGNOFF FAIL** for one check alone: the planted C1 fault's patch no longer applied to the
scaled filter of that commit; the next commit re-cut it (below). **The datasheet,
[`docs/datasheet.md`](docs/datasheet.md), holds every row with its limit and its figure at each
corner and temperature end** (its table generated from run AD by `benches/results.py`), the pinout
and registers, power by block, area, the phase-noise, jitter and spur figures by source, and the
plots; every printed figure of the loop configuration is in [`docs/results.md`](docs/results.md)
(`make results`).

**The divider chain at fast, 125 °C** (design review R16, `docs/notes/ring-load-drop-fast-hot.md`).
At ff, 1.89 V, 125 °C the stack carries its largest current (9.0 mA), and the ring divider's 245 Ω
loads dropped 0.49 V: its pairs lost their headroom, its output fell to 0.19 Vppd and the first CML
divider ran at its own rate, so the feedback came at tank/22.6 at the 5.00 GHz lock point and at
tank/16.2 on START's code 8 (the chain bench on commit eb92e94, run h_chain/fast125). The ring's
loads are now 173 Ω (0.35 V there). The **chain bench** (`benches/chain.py`: the stack with the
whole divider chain on transistors, every whole feedback period counted in tank periods over
≥ 100 ns) reads 31.99–32.01 tank periods at every corner and both temperature ends, at the lock
point and on code 8 (rows chain_lock and chain_start); the ilfd bench divides at every tested point
at every corner and end (ilfd_high 5.149 GHz at fast, 125 °C).

**The loop at its 1.25× impedance level** (`docs/notes/pn-slow-r1-scaling.md`). The shorter ring
loads moved the slow lock point and osc_pn read −109.98 dBc/Hz (run AC, commit 066d19a), over the
row by 0.02 dB; two thirds of that figure is the loop filter's R1 seen through Kvco. R1 is now
21.2 kΩ (26.4), C1 12.4 pF (9.95), C2's MIM 0.23 pF (0.05) and Icp 125 µA (100), the pump's devices
unchanged: Icp·R1 and the zero stay where they were.

**Built since the stack was drawn:**

- **Phase noise at slow** (bench `pn`: 48 charge kicks give the impulse sensitivity function of the
  tank nodes, the tail node and the centre tap; `.noise` at 16 bias points of the cycle; each bias
  node's sensitivity times its `.noise`): **−110.54 dBc/Hz** at 1 MHz from 5.00 GHz against −110, an
  estimate, with half a decibel of margin; −114.45 without the loop filter's R1 seen through vctrl
  with the loop open. Shares and the plot: the datasheet.
- **Jitter** (the model bench: each block's `.noise` through its own transfer of the sampled loop,
  10 kHz–40 MHz, the reference clean): **0.332 ps rms at tt** and 0.268 at fast against 1.5 (stretch
  1.2); at tt pump 0.178, dividers' and detector's edges 0.251, R1 0.084, oscillator 0.082, buffer
  0.038 ps. No figure at slow, where the model bench stops.
- **Reference spur** (bench `spur`: detector, pump, filter and bias in steady lock, the trim searched,
  Kvco measured on the stack): −108.3 / −103.2 / −110.8 dBc at tt / slow / fast and −110.6 to
  −106.8 dBc over eight mismatch samples, against −40.
- **The controller's flow** (bench `flow`, `flow/run.sh`: the kit's stock OpenROAD flow, sky130hd):
  1 377 cells, routed with no violation; setup / hold slack 0.780 / 0.259 ns at slow and 6.441 /
  0.087 ns at fast with a 5 % derate.
- **Faults** (each a patch applied to a copy; its first lines say it is a deliberate test bug):
  `tests/faults/loop_fb_divider_clock.patch` (the feedback chain's second TSPC stage clocked from
  cml2cmos's output, a divide by 16: lock_typ fails; caught in run AD), `tests/faults/lpf_c1_mult.patch`
  (the filter's C1 written `mult=6`, which the kit's MIM ignores under ngspice: the model's phase
  margin falls and phase_margin_typ fails; re-cut for the scaled C1 after run AD, where its old
  patch did not apply), besides the logic's (`logic_search_wrong_neighbour`, caught in run AD) and
  the layout's (`stack_bank_bits_reversed`, caught by the LVS in run AD).
- **Two-run form's own rows**: `loop_count` (10 feedback edges in the ten reference cycles on
  transistors) and `loop_correction_sign`, at every corner; `phase_margin_typ`, the model's margin at
  tt alone (as lock_typ is the loop's), which the C1 fault fails.

**Not met**, each row in `signoff/pending` with its best figure:

- **slow, 125 °C.** The stack's tail is at the edge of saturation (design review R17): the lowest
  codes in use swing 0.253 V a side (tank_swing, vco bench) and 0.286 V (stack_swing, the drawn
  stack's own bench), under 0.3 V.
- **The model bench at slow.** It stops because code 12 does not start at 125 °C, so bandwidth,
  margin, cold lock, temperature hold and jitter have no value at slow. At fast it now runs through:
  every one of them holds but the phase margin, 48.6° against 50.
- **ilfd_low at −40 °C.** The band's bottom lies at 4.717–4.762 GHz at −40 °C, above 4.70 GHz; every
  point the ilfd bench tests there divides.

The loop locks on transistors at tt, slow (125 °C) and fast (−40 °C), within 3.7 ppm. At ff, 1.89 V,
125 °C the transistor loop is not run (the locked fast corner is −40 °C); there the chain bench
counts the feedback at tank/32 at the 5.00 GHz lock point and on START's code. Power is 23.90 mW at
typical.

**The rows at every corner** (run AD; at the vco, startup, ilfd, chain and stack rows both
temperature ends, −40 / 125 °C; **bold**: outside the limit or no value; each place's figure, and
what it rests on, in the datasheet's table; the model rows at tt and fast as the model bench printed
them, where the tool records none because the bench stopped at slow):

| row (limit) | tt | slow | fast | from |
|---|---|---|---|---|
| bank_top (≥ 5 GHz) | 5.676 (−40 °C) / 5.28 (125 °C) | 5.895 (−40 °C) / 5.439 (125 °C) | 5.467 (−40 °C) / 5.15 (125 °C) | vco |
| bank_bottom (≤ 4.8 GHz) | 4.761 (−40 °C) / 4.52 (125 °C) | 4.727 (−40 °C) / 4.48 (125 °C) | 4.715 (−40 °C) / 4.513 (125 °C) | vco |
| bank_overlap (≥ 25 % of a step) | 251.5 (−40 °C) / 208 (125 °C) | 188.4 (−40 °C) / 158.9 (125 °C) | 305.1 (−40 °C) / 293.5 (125 °C) | vco |
| out_swing (≥ 0.5 Vppd) | 0.776 (−40 °C) / 0.6754 (125 °C) | 0.676 (−40 °C) / 0.5735 (125 °C) | 0.9057 (−40 °C) / 0.7898 (125 °C) | vco |
| osc_start (≤ 1000 ns) | 213 (−40 °C) / 308 (125 °C) | 286 (−40 °C) / 372 (125 °C) | 176 (−40 °C) / 263 (125 °C) | startup |
| ilfd_low (≤ 4.7 GHz) | **4.762 (−40 °C)** / 4.589 (125 °C) | **4.728 (−40 °C)** / 4.569 (125 °C) | **4.717 (−40 °C)** / 4.595 (125 °C) | ilfd |
| ilfd_high (≥ 5.1 GHz) | 5.231 (−40 °C) / 5.231 (125 °C) | 5.308 (−40 °C) / 5.257 (125 °C) | 5.279 (−40 °C) / 5.149 (125 °C) | ilfd |
| osc_pn (≤ -110 dBc/Hz) | — | −110.5 | — | pn |
| ref_spur (≤ -40 dBc) | −108.3 | −103.2 | −110.8 | spur |
| ref_spur_mismatch (≤ -40 dBc) | −106.8 (worst of 8 samples; −110.6 to −106.8) | — | — | spur |
| bw_low (≥ 1.5 MHz) | 1.741 | **no value** | 1.684 | model |
| bw_high (≤ 4 MHz) | 1.972 | **no value** | 2.167 | model |
| phase_margin (≥ 50 deg) | 53.51 | **no value** | **48.58** | model |
| jitter (≤ 1.5 ps rms) | 0.3317 | **no value** | 0.2678 | model |
| jitter_stretch (≤ 1.2 ps rms) | 0.3317 | **no value** | 0.2678 | model |
| cold_lock (≤ 40 us) | 27.21 | **no value** | 26.92 | model |
| lock_typ (≤ 20 ppm) | −3.631 | — | — | loop |
| lock_all (≤ 20 ppm) | −3.631 | 0.293 | 1.182 | loop |
| model_match (≤ 20 %) | 18.7 | 8.887 | 10.13 | loop |
| power (≤ 36 mW) | 23.9 | — | — | loop |
| power_stretch (≤ 24 mW) | 23.9 | — | — | loop |
| logic_bench (≤ 0 cases) | 0 | — | — | logic |
| logic_cases (≥ 10 cases) | 25 | — | — | logic |
| logic_reset (≤ 0 outputs) | 0 | — | — | logic |
| flow_setup_slow (≥ 0 ns) | 0.78 | — | — | flow |
| flow_hold_slow (≥ 0 ns) | 0.259 | — | — | flow |
| flow_setup_fast (≥ 0 ns) | 6.441 | — | — | flow |
| flow_hold_fast (≥ 0 ns) | 0.0873 | — | — | flow |
| flow_derate (≥ 5 %) | 5 | — | — | flow |
| flow_route (≤ 0 violations) | 0 | — | — | flow |
| loop_count (= 10 edges) | 10 | 10 | 10 | loop |
| loop_correction_sign (1: the right sign) | 1 | 1 | 1 | loop |
| lockdet_fb_leads (≤ 0.1 share of cycles clean) | 3.976e−09 | 7.654e−09 | 2.91e−09 | lockdet |
| lockdet_ref_leads (≤ 0.1 share of cycles clean) | 4.149e−07 | 8.805e−07 | 2.311e−07 | lockdet |
| lockdet_aligned (≥ 0.9 share of cycles clean) | 1 | 1 | 1 | lockdet |
| phase_margin_typ (≥ 50 deg) | 53.51 | — | — | phase |
| vwin_hi_rise (≥ 1.14 and ≤ 1.26 V) | 1.209 | 1.193 | 1.203 | vwin |
| vwin_hi_fall (≥ 1.14 and ≤ 1.26 V) | 1.202 | 1.185 | 1.196 | vwin |
| vwin_lo_fall (≥ 0.475 and ≤ 0.525 V) | 0.5076 | 0.5009 | 0.5047 | vwin |
| vwin_lo_rise (≥ 0.475 and ≤ 0.525 V) | 0.4991 | 0.4919 | 0.4968 | vwin |
| vwin_current (≤ 20 uA) | 5.579 | 4.772 | 6.479 | vwin |
| vwin_chatter (≤ 0 edges) | 0 | 0 | 0 | vwin |
| temp_hold (≥ 165 K) | 165 | **no value** | 165 | model |
| tank_swing (≥ 0.3 V) | 0.4406 (−40 °C) / 0.3608 (125 °C) | 0.3182 (−40 °C) / **0.2529 (125 °C)** | 0.506 (−40 °C) / 0.4254 (125 °C) | vco |
| chain_lock (31.5–32.5 tank periods) | 32.01 (−40 °C) / 32.01 (125 °C) | 32.01 (−40 °C) / 32.01 (125 °C) | 31.99 (−40 °C) / 31.99 (125 °C) | chain |
| chain_start (31.5–32.5 tank periods) | 32.01 (−40 °C) / 32.01 (125 °C) | 32.01 (−40 °C) / 32.01 (125 °C) | 32.01 (−40 °C) / 32.01 (125 °C) | chain |
| stack_swing (≥ 0.3 V; `signoff/stack.toml`) | 0.45 (−40 °C) / 0.374 (125 °C) | 0.3368 (−40 °C) / **0.2861 (125 °C)** | 0.5086 (−40 °C) / 0.4256 (125 °C) | stack |

**Lock at typical** (the loop bench at tt in run AD, the stack extracted; drawn by
`benches/plot_lock.py` from that run's folder; `make lock` runs the same bench alone and draws it):

![lock transient at tt](docs/img/lock_tt.png)

The loop bench runs the two-run form that the specification allows where the full transistor run
would take over 30 minutes a corner. Its transistor pass holds pfd_en low for 45 ns, releases the
loop with a ~100 ps phase step, and runs ten reference cycles. The settling run starts from the
pass's state at the release and runs until the model has settled three times over. It uses a
behavioural oscillator and dividers fitted to the same run's tuning and free-running frequency,
with the transistor detector, pump, filter and bias (`docs/notes/loop-ci-time.md`). Its phase
settles at −36 ps against the model's −21 ps, with a step of vctrl − nz near 0.4 µs and two
single-cycle phase spikes of ~10 ps near 0.86 and 1.39 µs (the plot): the gap that design review
R21 names, which sets model_match's margin at tt.

| loop bench, run AD | tt | slow | fast |
|---|---|---|---|
| settling run: frequency error over its last ten cycles (ppm) (`freq_err_ppm`) | −3.63 | 0.29 | 1.18 |
| model_match figure, the larger of the two below (%) (`model_error_pct`) | 18.7 | 8.89 | 10.1 |
| model against the transistors, ten cycles after the release (%) (`model_error_tran_pct`) | 5.44 | 5.87 | 5.03 |
| model against the settling run, the comparison window (%) (`model_error_settle_pct`) | 18.7 | 8.89 | 10.1 |
| feedback edges in the ten cycles on transistors (`fb_edges_last10`) | 10 | 10 | 10 |
| correction of the right sign (1: yes) (`correction_sign_ok`) | 1 | 1 | 1 |
| lk high over the ten cycles (%) (`lk_high_pct`) | 100 | 100 | 100 |
| power, vdda + vddd, ten cycles on transistors (mW) (`power_mw`) | 23.90 | 20.35 | 27.68 |
| lock code (`code_5g`) | 8 | 6 | 9 |
| vctrl at 5.00 GHz (V) (`vctrl_5g_v`) | 1.011 | 0.861 | 0.975 |
| Kvco, local slope (MHz/V) (`kvco_mhz_per_v`) | 174.1 | 161.5 | 183.2 |
| Icp up (µA) (`icp_up_ua`) | 124.3 | 105.0 | 146.1 |
| Icp down (µA) (`icp_dn_ua`) | 125.6 | 105.5 | 148.2 |
| static offset, fb − ref at zero charge (ps) (`t_offset_ps`) | −20.7 | −24.9 | −15.6 |
| phase step at the release (ps) (`release_step_ps`) | 102.3 | 101.6 | 102.4 |
| ILFD phase to the tank over the pass, peak to peak (°) (`r15_phase_pp_deg`) | 0.12 | 0.11 | 0.08 |
| transistor pass, ms a 4 ps step (`pass_ms_per_step`) | 17.3 | 15.4 | 20.2 |

**The oscillator at both temperature ends** (vco bench, run AD, the stack extracted; the 5.00 GHz lock
point's figures):

| vco bench, run AD | tt -40 | tt 125 | slow -40 | slow 125 | fast -40 | fast 125 |
|---|---|---|---|---|---|---|
| lock code (`code_5g`) | 11 | 4 | 12 | 6 | 9 | 2 |
| vctrl at 5.00 GHz (V) (`vctrl_5g_v`) | 0.834 | 0.802 | 1.009 | 0.825 | 0.943 | 0.962 |
| Kvco (MHz/V) (`kvco_5g_mhz_per_v`) | 164 | 146 | 197 | 148 | 172 | 164 |
| drift to the other end (MHz/K) (`drift_mhz_per_k`) | −1.68 | −2.02 | −1.75 | −2.11 | −1.47 | −1.75 |
| supply pushing (MHz/V) (`push_vdda_mhz_per_v`) | −144 | −148 | −92 | −185 | −125 | −97 |
| sensitivity to vvar (MHz/V) (`kvvar_mhz_per_v`; 30–40 % low: 12 ns plateaus, `signoff/pending`) | −43 | −36 | −4 | −16 | −49 | −36 |
| sensitivity to va (MHz/V) (`kva_mhz_per_v`; low as kvvar) | −34 | −30 | −80 | −41 | −43 | −45 |
| sensitivity to the tail current (MHz/mA) (`ktail_mhz_per_ma`) | −63 | −41 | −21 | −32 | −57 | −34 |
| start-up margin, −gm/2 over the tank loss (`startup_margin`) | 1.60 | 1.31 | 1.30 | 1.10 | 1.84 | 1.47 |
| codes whose band touches 4.80–5.00 GHz (`codes_touching`) | 8 | 13 | 7 | 11 | 12 | 13 |

**The model at every lock point** (model bench, run AD; at slow it stops before its figures, see
above):

| model bench, run AD | tt | slow | fast |
|---|---|---|---|
| least bandwidth (MHz) (`bw_min_mhz`) | 1.74 | — | 1.68 |
| greatest bandwidth (MHz) (`bw_max_mhz`) | 1.97 | — | 2.17 |
| least phase margin, sampled (°) (`pm_min_deg`) | 53.5 | — | 48.6 |
| divider chain delay (ps) (`t_chain_ps`) | 687 | — | 544 |
| cold start to lock, 156.25 and 150 MHz, the worse (µs) (`lock_time_us`) | 27.2 | — | 26.9 |
| temperature span held, the lesser direction (K) (`temp_hold_k`) | 165 | — | 165 |
| lock detector's sampling delay in the plant's terms at -40 C (ps) (`t_lockdet_m40c_ps`) | 1053 | — | 870 |
| the same at 125 C (ps) (`t_lockdet_125c_ps`) | 913 | — | 810 |
| pump up current with the boost (µA) (`icp_up_boost_ua`) | 244.9 | — | 289.5 |
| pump down current with the boost (µA) (`icp_dn_boost_ua`) | 249.2 | — | 294.5 |
| jitter 10 kHz–40 MHz, model estimate (ps rms) (`jitter_rms_ps`) | 0.332 | — | 0.268 |

**Bench wall minutes in run AD** (each run shared the 8 cores with the rest of both sign-off runs;
from each run folder's start and end, `docs/results.md`; two numbers: −40 / 125 °C; the spur bench's
eight mismatch samples at tt took 4.2–8.3 min each):

| bench | tt | slow | fast |
|---|---|---|---|
| chain | 9.2 / 9.2 | 7.7 / 6.9 | 7.1 / 5.5 |
| ilfd | 7.0 / 12.8 | 6.2 / 10.3 | 11.9 / 12.4 |
| logic | 0.5 | — | — |
| flow | 10.8 | — | — |
| loop | 12.5 | 11.1 | 14.3 |
| model | 21.1 | 3.8 | 19.7 |
| pn | — | 8.4 | — |
| spur | 5.6 | 5.7 | 8.5 |
| startup | 5.5 / 4.4 | 2.9 / 2.2 | 2.8 / 2.1 |
| vco | 8.5 / 9.6 | 8.9 / 9.2 | 6.2 / 5.8 |

**Bias and headroom** (design review R2, R8; `signoff sim signoff/ebepll.toml headroom --corner C
[--at temp=-40]`, one bench at one corner, 2026-12-21, on the design files of commit 977cd1b;
**schematic**, before the stack was drawn):

| figure | tt | slow (125 °C) | slow at −40 °C (R8) |
|---|---|---|---|
| stack current (oscillator and ILFD, one current) | 5.62 mA | 5.58 mA | 3.84 mA |
| stack tail Vds, ctap, ring sources | 0.404, 0.754, 0.134 V | 0.249, 0.822, 0.142 V | 0.264, 0.776, 0.122 V |
| tank swing (tank_p, single-ended peak) | 0.476 V | 0.363 V | 0.408 V |
| Icp·R1 | 2.639 V | 2.650 V | 2.620 V |

**Crossing corners** (`make crossings`, outside CI; schematic, before the stack was drawn, not run
again since): each block's shortest bench at tt and at the four corners that cross the locked ones,
in `docs/crossings.md` (generated; its runs are named there). Two misses are listed in
`signoff/pending`: the bias bench gives no figure at ff, 1.89 V, −40 °C with res and cap high (vvar
settles too slowly for its timer), and the ILFD's output DC sits at 0.39 V at the fast-device
crossings, under the 0.4 V that `docs/blocks.md` promises (it still divides by 2).

## Running it

Two commands on a fresh machine (each installs the Python packages it imports, from
`requirements.txt`):

- `make lock` — the main job: runs the typical-corner transistor loop (bench `loop` at tt) and writes
  the lock-transient plot `docs/img/lock_tt.png` (about 20 minutes).
- `make check` — the tests: pytest (`tests/`), `make layout`, then `signoff run` on each
  configuration in `signoff/` (the loop's and the drawn stack's, side by side), then prints
  `signoff/pending`. This is what CI runs (`.ci/run`).

Other targets: `make pn` (the oscillator's phase noise at slow and its plot by source,
`docs/img/pn_slow.png`, about 6 minutes), `make flow` (the controller through the kit's stock OpenROAD
flow and its timing at slow and fast, about 7 minutes on two threads), `make model CORNER=slow` (block benches and the model at one corner), `make headroom`
(bias currents, Icp·R1 and the stack's node voltages at tt), `make logic` (the controller's cocotb
bench and reset test alone), `make results` (`docs/results.md` and the datasheet's table of rows from the last whole sign-off
run),
`make crossings` (each block's shortest bench at the crossing corners, about half an hour, outside
CI), `make layout` (the drawn stack: Magic draws `build/layout/stack.gds` from `layout/stack.tcl`,
with its own DRC count in `build/layout/magic.log`, and the merged extracted netlist the benches
simulate), `make layout-png` (`docs/img/stack_layout.png`, with the klayout module of `$PYTHON_EXE`), `make tuning` (the tuning curves of all 16 codes at tt, both temperature ends, from the vco bench), `make probes`
(the kit-fact probe decks).

The project needs **`signoff`**, the machine's sign-off command (`signoff help`): it runs the benches
at the typical, slow and fast corners and holds each figure to the specification's locked rows
(`signoff/ebepll.limits.toml`, an unchanged copy of the locked file). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
the one list of what is not met or not built yet, each with its reason. The project writes no runner,
parser or test of what `signoff` checks. It also needs ngspice 45 and the SKY130 kit under
`$PDK_ROOT`, Magic (with the kit's Magic set-up) to draw the stack, and the OpenROAD flow scripts in
`$FLOW_HOME` with OpenROAD, Yosys and KLayout for the controller's flow bench.
