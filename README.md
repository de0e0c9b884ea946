# ebepll

ebepll is a 5 GHz integer-N clock synthesizer IP for SKY130 at 1.8 V ± 5 %, −40 to 125 °C: the
sampling clock of a multi-gigasample data converter. A 150–156.25 MHz reference is multiplied by 32 to
4.80–5.00 GHz, delivered by a CML buffer into the converter's 200 fF differential clock input. Its
defining circuit is **current reuse**: the PMOS cross-coupled LC oscillator and its injection-locked
divide-by-2 (a two-stage ring giving quadrature phases) are stacked on one bias current, so the two
fastest blocks draw a single ~6.2 mA at typical (5.6 mA in the schematic's last headroom run, times the
1.11 that i_vco has gained since: an estimate). Tuning is a varactor plus a 4-bit switched MIM bank, with a scaled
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

Sign-off of the drawing (`signoff run signoff/stack.toml`, the kind-analog configuration that
includes the locked `signoff/stack.limits.toml`): **area 87 084 µm²** (295.1 × 295.1 µm,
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
Unless a figure names another run, it comes from **run Z**: `.ci/run` on a clean clone of commit
6cda74b with an empty HOME (2026-12-22), i.e. pytest, `make layout`, then `signoff run` on
`signoff/ebepll.toml` and `signoff/stack.toml` side by side, on 8 cores, in **51.2 minutes**. Both
configurations ended **SIGNOFF OPEN (exit 0): every failing item stands in `signoff/pending`; it is
not signed off.** The faults check caught all four planted faults (the logic's, the two circuits' and
the layout's: below). **The datasheet, [`docs/datasheet.md`](docs/datasheet.md), holds every row
with its limit and its figure at each corner and temperature end** (its table generated from run Z
by `benches/results.py`), the pinout and registers, power by block, area, the phase-noise, jitter
and spur figures by source, and the plots; every printed figure of the loop configuration is in
[`docs/results.md`](docs/results.md) (`make results`). After run Z only docs, `benches/results.py`
(the datasheet's table), `benches/tuning.py`'s plot title, the pending reasons and one refactor of
`benches/oscnoise.py` (its deck filler now `Run.deck`; the pn bench at slow gave the same figures
after it, run pn_refactor) changed. **The release bars** (`signoff run signoff/ebepll.toml
--release`, by hand on the same clone after run Z): SIGNOFF FAIL, as a release must while anything
is open: 14 of the configuration's 42 spec items stand open (bank_top, bank_bottom, bank_overlap,
out_swing, tank_swing, osc_start, ilfd_low, ilfd_high, bw_low, bw_high, phase_margin, cold_lock,
temp_hold, jitter), every one of them in `signoff/pending`; the faults check passed there too. **The closing run** (run AA: `.ci/run` on a clean clone of commit 5390d75, the last before this
paragraph, with an empty HOME, 2026-12-22): **47.0 minutes** on 8 cores, SIGNOFF OPEN (exit 0) for
both configurations, the same 28 of 42 spec items met as in run Z with the same figures (pn −110.071
dBc/Hz, jitter 0.358 ps, lock −3.89 / −1.30 / −2.27 ppm), faults 3 of 3 and 1 of 1 caught.

**Built since the stack was drawn** (each in run Z):

- **Phase noise at slow** (bench `pn`: 48 charge kicks give the impulse sensitivity function of the
  tank nodes, the tail node and the centre tap; `.noise` at 16 bias points of the cycle; each bias
  node's sensitivity times its `.noise`): **−110.1 dBc/Hz** at 1 MHz from 5.00 GHz against −110, an
  estimate, with under a decibel of margin; −114.4 without the loop filter's R1 seen through vctrl
  with the loop open. Shares and the plot: the datasheet.
- **Jitter** (the model bench: each block's `.noise` through its own transfer of the sampled loop,
  10 kHz–40 MHz, the reference clean): **0.358 ps rms at tt** against 1.5 (stretch 1.2); pump 0.209,
  dividers' and detector's edges 0.260, R1 0.097, oscillator 0.081, buffer 0.038 ps. No figure at slow
  and fast, where the model bench stops.
- **Reference spur** (bench `spur`: detector, pump, filter and bias in steady lock, the trim searched,
  Kvco measured on the stack): −107.1 / −103.6 / −111.5 dBc at tt / slow / fast and −110.9 to
  −98.8 dBc over eight mismatch samples, against −40.
- **The controller's flow** (bench `flow`, `flow/run.sh`: the kit's stock OpenROAD flow, sky130hd):
  1 377 cells, routed with no violation; setup / hold slack 0.780 / 0.259 ns at slow and 6.441 /
  0.087 ns at fast with a 5 % derate.
- **Faults** (each a patch applied to a copy; its first lines say it is a deliberate test bug):
  `tests/faults/loop_fb_divider_clock.patch` (the feedback chain's second TSPC stage clocked from
  cml2cmos's output, a divide by 16: the loop bench prints freq_err_ppm 999 538 at tstop and lock_typ
  fails), `tests/faults/lpf_c1_mult.patch` (the filter's C1 written `mult=6`, which the kit's MIM
  ignores under ngspice: phase margin 15.7° and phase_margin_typ fails), besides the logic's
  (`logic_search_wrong_neighbour`) and the layout's (`stack_bank_bits_reversed`, caught by the LVS).
  The faults check took 12.8 min of run Z.
- **Two-run form's own rows**: `loop_count` (10 feedback edges in the ten reference cycles on
  transistors) and `loop_correction_sign`, at every corner; `phase_margin_typ`, the model's margin at
  tt alone (as lock_typ is the loop's), which the C1 fault fails.

**Not met since the stack was drawn.** The drawing added ~0.27 pF to each tank node and ~85 fF to
each divider output. The band fell ~9 % and lost span, and the ring's free-running frequency fell
24 %. The coil was re-centred from 1.2 to 0.98 nH and i_vco raised × 1.11 (five attempts in
`docs/notes/stack-extracted-shift.md`). What is left open, each row in `signoff/pending` with its best figure:

- **slow, 125 °C.** The tail is at the edge of saturation, so the vco bench stops at its
  tail-current check; its rows there have no value. The lowest codes in use swing 0.28 V (stack
  bench).
- **The model bench at slow and fast.** It stops at slow because code 12 does not start at 125 °C,
  and at fast because, in its run of the 125 °C tables, the divider does not divide on code 14
  (design review R16). Its rows (jitter among them) have no value at those corners. At tt every one
  of them holds.
- **ilfd_low and ilfd_high.** The band's bottom at −40 °C now lies at 4.72–4.76 GHz. At fast,
  125 °C the ring divides only above ~4.89 GHz.
- **osc_start at fast, 125 °C.** The startup bench's steady run finds the divider not dividing
  there.

The loop locks on transistors at every corner, within 4 ppm. Power is 23.7 mW at typical.

**The rows at every corner** (run Z; at the vco, startup and ilfd rows the least and greatest over
both temperature ends, −40 and 125 °C; **bold**: outside the limit or no value; each place's figure,
and what it rests on, in the datasheet's table):

| row (limit) | tt | slow | fast | from |
|---|---|---|---|---|
| bank_top (≥ 5 GHz) | 5.284 – 5.675 | 5.895 (−40 °C); 125 °C: **no value** | 5.15 – 5.467 | vco |
| bank_bottom (≤ 4.8 GHz) | 4.521 – 4.76 | 4.726 (−40 °C); 125 °C: **no value** | 4.513 – 4.715 | vco |
| bank_overlap (≥ 25 % of a step) | 209.2 – 253.1 | 189.5 (−40 °C); 125 °C: **no value** | 294.2 – 304.7 | vco |
| out_swing (≥ 0.5 Vppd) | 0.6747 – 0.776 | 0.676 (−40 °C); 125 °C: **no value** | 0.7893 – 0.9059 | vco |
| tank_swing (≥ 0.3 V) | 0.3554 – 0.4414 | 0.3184 (−40 °C); 125 °C: **no value** | 0.4248 – 0.5067 | vco |
| osc_start (≤ 1000 ns) | 211 – 303 | 287 – 366 | 175 (−40 °C); 125 °C: **no value** | startup |
| ilfd_low (≤ 4.7 GHz) | 4.59 – **4.761** (-40 °C) | 4.568 – **4.727** (-40 °C) | **4.717** (-40 °C) – **4.889** (125 °C) | ilfd |
| ilfd_high (≥ 5.1 GHz) | 5.23 – 5.234 | 5.195 – 5.307 | **4.9** (125 °C) – 5.279 | ilfd |
| bw_low (≥ 1.5 MHz) | 1.717 | **no value** | **no value** | model |
| bw_high (≤ 4 MHz) | 1.936 | **no value** | **no value** | model |
| phase_margin (≥ 50 deg) | 52.28 | **no value** | **no value** | model |
| cold_lock (≤ 40 us) | 26.8 | **no value** | **no value** | model |
| temp_hold (≥ 165 K) | 165 | **no value** | **no value** | model |
| phase_margin_typ (≥ 50 deg, tt) | 52.28 | — | — | model |
| jitter (≤ 1.5 ps rms; stretch 1.2) | 0.3584 | **no value** | **no value** | model |
| osc_pn (≤ −110 dBc/Hz, slow) | — | −110.07 | — | pn |
| ref_spur (≤ −40 dBc) | −107.1 | −103.6 | −111.5 | spur |
| ref_spur_mismatch (≤ −40 dBc, 8 samples at tt) | −98.8 (worst) | — | — | spur |
| lock_typ (≤ 20 ppm) | -3.889 | — | — | loop |
| lock_all (≤ 20 ppm) | -3.889 | -1.301 | -2.275 | loop |
| model_match (≤ 20 %) | 15.07 | 9.871 | 11.61 | loop |
| power (≤ 36 mW) | 23.74 | — | — | loop |
| power_stretch (≤ 24 mW) | 23.74 | — | — | loop |
| loop_count (= 10 edges) | 10 | 10 | 10 | loop |
| loop_correction_sign (1: right sign) | 1 | 1 | 1 | loop |
| logic_bench (≤ 0 cases) | 0 | — | — | logic |
| logic_cases (≥ 10 cases) | 25 | — | — | logic |
| logic_reset (≤ 0 outputs) | 0 | — | — | logic |
| flow_setup_slow / flow_hold_slow (≥ 0 ns) | 0.780 / 0.259 | — | — | flow |
| flow_setup_fast / flow_hold_fast (≥ 0 ns) | 6.441 / 0.087 | — | — | flow |
| flow_derate (≥ 5 %) / flow_route (≤ 0 violations) | 5 / 0 | — | — | flow |
| lockdet_fb_leads (≤ 0.1 share of cycles clean) | 3.976e-09 | 7.654e-09 | 2.91e-09 | lockdet |
| lockdet_ref_leads (≤ 0.1 share of cycles clean) | 4.149e-07 | 8.805e-07 | 2.311e-07 | lockdet |
| lockdet_aligned (≥ 0.9 share of cycles clean) | 1 | 1 | 1 | lockdet |
| vwin_hi_rise (≥ 1.14 and ≤ 1.26 V) | 1.209 | 1.193 | 1.203 | vwin |
| vwin_hi_fall (≥ 1.14 and ≤ 1.26 V) | 1.202 | 1.185 | 1.196 | vwin |
| vwin_lo_fall (≥ 0.475 and ≤ 0.525 V) | 0.5076 | 0.5009 | 0.5047 | vwin |
| vwin_lo_rise (≥ 0.475 and ≤ 0.525 V) | 0.4991 | 0.4919 | 0.4968 | vwin |
| vwin_current (≤ 20 uA) | 5.579 | 4.772 | 6.479 | vwin |
| vwin_chatter (≤ 0 edges) | 0 | 0 | 0 | vwin |
| stack_swing (≥ 0.3 V; `signoff/stack.toml`) | 0.3689 – 0.4504 | 0.3361 – **0.2801** (125 °C) | 0.5074 – **0** (125 °C: a code whose divider does not divide) | stack |

**Lock at typical** (the loop bench at tt in run Z, the stack extracted; drawn by
`benches/plot_lock.py` from that run's folder; `make lock` runs the same bench alone and draws it):

![lock transient at tt](docs/img/lock_tt.png)

The loop bench runs the two-run form that the specification allows where the full transistor run
would take over 30 minutes a corner. Its transistor pass holds pfd_en low for 45 ns, releases the
loop with a ~100 ps phase step, and runs ten reference cycles. The settling run starts from the
pass's state at the release and runs until the model has settled three times over. It uses a
behavioural oscillator and dividers fitted to the same run's tuning and free-running frequency,
with the transistor detector, pump, filter and bias (`docs/notes/loop-ci-time.md`).

| loop bench, run Z | tt | slow | fast |
|---|---|---|---|
| settling run: frequency error over its last ten cycles (ppm) (`freq_err_ppm`) | -3.89 | -1.3 | -2.27 |
| model_match figure, the larger of the two below (%) (`model_error_pct`) | 15.1 | 9.87 | 11.6 |
| model against the transistors, ten cycles after the release (%) (`model_error_tran_pct`) | 5.37 | 6.2 | 5 |
| model against the settling run, the comparison window (%) (`model_error_settle_pct`) | 15.1 | 9.87 | 11.6 |
| feedback edges in the ten cycles on transistors (`fb_edges_last10`) | 10 | 10 | 10 |
| correction of the right sign (1: yes) (`correction_sign_ok`) | 1 | 1 | 1 |
| lk high over the ten cycles (%) (`lk_high_pct`) | 100 | 100 | 100 |
| power, vdda + vddd, ten cycles on transistors (mW) (`power_mw`) | 23.74 | 20.08 | 27.50 |
| lock code (`code_5g`) | 8 | 6 | 9 |
| vctrl at 5.00 GHz (V) (`vctrl_5g_v`) | 1.008 | 0.850 | 0.977 |
| Kvco, local slope (MHz/V) (`kvco_mhz_per_v`) | 174.4 | 158.2 | 183.6 |
| Icp up (µA) (`icp_up_ua`) | 99.7 | 84.4 | 117.1 |
| Icp down (µA) (`icp_dn_ua`) | 100.7 | 84.6 | 118.7 |
| static offset, fb − ref at zero charge (ps) (`t_offset_ps`) | -20.0 | -24.2 | -14.3 |
| phase step at the release (ps) (`release_step_ps`) | 102.3 | 101.6 | 102.5 |
| ILFD phase to the tank over the pass, peak to peak (°) (`r15_phase_pp_deg`) | 0.11 | 0.12 | 0.09 |
| transistor pass, ms a 4 ps step (`pass_ms_per_step`) | 12.8 | 12.0 | 12.1 |

**The oscillator at both temperature ends** (vco bench, run Z, the stack extracted; the 5.00 GHz lock
point's figures; at slow, 125 °C the bench stops at its tail-current check):

| vco bench, run Z | tt -40 | tt 125 | slow -40 | slow 125 | fast -40 | fast 125 |
|---|---|---|---|---|---|---|
| lock code (`code_5g`) | 11 | 4 | 12 | — | 9 | 2 |
| vctrl at 5.00 GHz (V) (`vctrl_5g_v`) | 0.836 | 0.787 | 1.014 | — | 0.944 | 0.964 |
| Kvco (MHz/V) (`kvco_5g_mhz_per_v`) | 161 | 146 | 198 | — | 173 | 165 |
| drift to the other end (MHz/K) (`drift_mhz_per_k`) | -1.66 | -2.00 | -1.75 | — | -1.47 | -1.75 |
| supply pushing (MHz/V) (`push_vdda_mhz_per_v`) | -143 | -162 | -94 | — | -123 | -106 |
| sensitivity to vvar (MHz/V) (`kvvar_mhz_per_v`; 30–40 % low: 12 ns plateaus, `signoff/pending`) | -42 | -39 | -4 | — | -50 | -37 |
| sensitivity to va (MHz/V) (`kva_mhz_per_v`; low as kvvar) | -34 | -26 | -81 | — | -43 | -45 |
| sensitivity to the tail current (MHz/mA) (`ktail_mhz_per_ma`) | -61 | -43 | -22 | — | -57 | -34 |
| start-up margin, −gm/2 over the tank loss (`startup_margin`) | 1.60 | 1.31 | 1.30 | — | 1.84 | 1.47 |
| codes whose band touches 4.80–5.00 GHz (`codes_touching`) | 8 | 13 | 7 | — | 12 | 13 |

**The model at every lock point** (model bench, run Z; at slow and fast it stops before its
figures, see above):

| model bench, run Z | tt | slow | fast |
|---|---|---|---|
| least bandwidth (MHz) (`bw_min_mhz`) | 1.72 | — | — |
| greatest bandwidth (MHz) (`bw_max_mhz`) | 1.94 | — | — |
| least phase margin, sampled (°) (`pm_min_deg`) | 52.3 | — | — |
| divider chain delay (ps) (`t_chain_ps`) | 696 | — | — |
| cold start to lock, 156.25 and 150 MHz, the worse (µs) (`lock_time_us`) | 26.8 | — | — |
| temperature span held, the lesser direction (K) (`temp_hold_k`) | 165 | — | — |
| lock detector's sampling delay in the plant's terms at -40 C (ps) (`t_lockdet_m40c_ps`) | 1053 | — | — |
| the same at 125 C (ps) (`t_lockdet_125c_ps`) | 913 | — | — |
| pump up current with the boost (µA) (`icp_up_boost_ua`) | 197.1 | — | — |
| pump down current with the boost (µA) (`icp_dn_boost_ua`) | 199.9 | — | — |
| jitter 10 kHz–40 MHz, model estimate (ps rms) (`jitter_rms_ps`) | 0.358 | — | — |

**Bench wall minutes in run Z** (each run shared the 8 cores with the rest of both sign-off runs;
from each run folder's start and end, `docs/results.md`; two numbers: −40 / 125 °C; the spur bench's
eight mismatch samples at tt took 4.7–6.8 min each):

| bench | tt | slow | fast |
|---|---|---|---|
| ilfd | 7.3 / 11.5 | 6.8 / 9.3 | 12.7 / 14.5 |
| logic | 0.9 | — | — |
| flow | 8.2 | — | — |
| loop | 9.8 | 9.5 | 9.7 |
| model | 15.9 | 4.2 | 3.9 |
| pn | — | 8.2 | — |
| spur | 3.7 | 3.9 | 4.5 |
| startup | 4.9 / 3.8 | 2.8 / 1.9 | 2.7 / 0.3 |
| vco | 8.3 / 8.1 | 8.8 / 7.8 | 5.5 / 5.0 |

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
