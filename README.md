# ebepll

ebepll is a 5 GHz integer-N clock synthesizer IP for SKY130 at 1.8 V ± 5 %, −40 to 125 °C: the
sampling clock of a multi-gigasample data converter. A 150–156.25 MHz reference is multiplied by 32 to
4.80–5.00 GHz, delivered by a CML buffer into the converter's 200 fF differential clock input. Its
defining circuit is **current reuse**: the PMOS cross-coupled LC oscillator and its injection-locked
divide-by-2 (a two-stage ring giving quadrature phases) are stacked on one bias current, so the two
fastest blocks draw a single ~5.6 mA at typical. Tuning is a varactor plus a 4-bit switched MIM bank, with a scaled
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

## Results

Every figure here is a simulation of the schematic (hand-written SPICE on the kit's devices, with
junction areas and estimated wire loads), or the model run on tables measured from it; nothing is
drawn or extracted yet. Unless a figure names another run, it comes from **run S**: `.ci/run` on a
clean clone of commit 0b0c2d3 with an empty HOME (2026-12-21), i.e. pytest and then `signoff run
signoff/ebepll.toml`, whole, on 8 cores, in 35.5 minutes. Its every row, corner and printed figure is
in [`docs/results.md`](docs/results.md), generated from that run by `benches/results.py` (`make
results`). The verdict: **SIGNOFF OPEN (exit 0): 27 of 39 spec items passed, the logic fault caught, and every failing item in `signoff/pending`; it is not signed off**. Every row that is not met, and every part of the specification
not built yet, stands in `signoff/pending` with its reason.

**The rows at every corner** (run S; at the vco, startup and ilfd rows the least and greatest over
both temperature ends, −40 and 125 °C; bold: not met):

| row (limit) | tt | slow | fast | from |
|---|---|---|---|---|
| bank_top (≥ 5 GHz) | 5.274 – 5.847 | 5.488 – 6.176 | 5.09 – 5.53 | vco |
| bank_bottom (≤ 4.8 GHz) | 4.32 – 4.606 | 4.3 – 4.574 | 4.296 – 4.542 | vco |
| bank_overlap (≥ 25 % of a step) | 228.4 – 249.9 | 157.5 – 185.4 | 329.2 – 330.6 | vco |
| out_swing (≥ 0.5 Vppd) | 0.6813 – 0.7763 | 0.5846 – 0.6766 | 0.7948 – 0.9024 | vco |
| osc_start (≤ 1000 ns) | 208 – 298 | 275 – 358 | 173 – 252 | startup |
| ilfd_low (≤ 4.7 GHz) | 4.532 – 4.607 | 4.574 – 4.576 | 4.539 – 4.544 | ilfd |
| ilfd_high (≥ 5.1 GHz) | 5.275 – 5.287 | 5.244 – 5.319 | **5.090** (125 °C) – 5.34 | ilfd |
| bw_low (≥ 1.5 MHz) | 2.22 | 1.919 | 2.224 | model |
| bw_high (≤ 4 MHz) | 2.605 | 2.412 | 2.763 | model |
| phase_margin (≥ 50 deg) | 55.88 | 57.86 | 52.88 | model |
| cold_lock (≤ 40 us) | 27.17 | 26.61 | 26.84 | model (RTL around the plant) |
| lock_typ (≤ 20 ppm) | 1.173 | — | — | loop (settling run) |
| lock_all (≤ 20 ppm) | 1.173 | -0.1093 | 7.55 | loop (settling run) |
| model_match (≤ 20 %) | 15.29 | 10.48 | 13.13 | loop |
| power (≤ 36 mW) | 22.68 | — | — | loop (transistors) |
| power_stretch (≤ 24 mW) | 22.68 | — | — | loop (transistors) |
| logic_bench (≤ 0 cases) | 0 | — | — | logic (RTL, model plant) |
| logic_cases (≥ 10 cases) | 25 | — | — | logic (RTL, model plant) |
| logic_reset (≤ 0 outputs) | 0 | — | — | logic (RTL, model plant) |
| lockdet_fb_leads (≤ 0.1 share of cycles clean) | 3.976e-09 | 7.654e-09 | 2.91e-09 | lockdet |
| lockdet_ref_leads (≤ 0.1 share of cycles clean) | 4.149e-07 | 8.805e-07 | 2.311e-07 | lockdet |
| lockdet_aligned (≥ 0.9 share of cycles clean) | 1 | 1 | 1 | lockdet |
| vwin_hi_rise (≥ 1.14 ≤ 1.26 V) | 1.209 | 1.193 | 1.203 | vwin |
| vwin_hi_fall (≥ 1.14 ≤ 1.26 V) | 1.202 | 1.185 | 1.196 | vwin |
| vwin_lo_fall (≥ 0.475 ≤ 0.525 V) | 0.5076 | 0.5009 | 0.5047 | vwin |
| vwin_lo_rise (≥ 0.475 ≤ 0.525 V) | 0.4991 | 0.4919 | 0.4968 | vwin |
| vwin_current (≤ 20 uA) | 5.579 | 4.772 | 6.479 | vwin |
| vwin_chatter (≤ 0 edges) | 0 | 0 | 0 | vwin |
| temp_hold (≥ 165 K) | 165 | **113** | 165 | model (RTL around the plant) |
| tank_swing (≥ 0.3 V) | 0.3907 – 0.4255 | 0.3094 – 0.3234 | 0.4521 – 0.4927 | vco |

At slow (ss, 1.71 V, 125 °C) the loop now locks: the stack's tail rises with temperature (5.6 mA at
tt against 4.05 mA before; `docs/notes/stack-slow-swing.md`) and the tank swings ≥ 0.31 V at every
corner and both ends. Two measured rows stay open: **temp_hold** at slow (calibrated at −40 °C with
the 156.25 MHz reference, lock held only to about 73 °C: a tracking step's phase hit left lk unclean,
`docs/notes/model-temp-hold-slow.md`), and **ilfd_high** at fast, 125 °C, where the oscillator's band
itself ends at 5.090 GHz and every point tested divides (`docs/notes/ilfd-high-fast-hot.md`).
model_match is met against both comparisons at every corner (the model against the transistors over
the ten cycles after the release within 5.5–6.5 %, against the settling run within 10.5–15.3 %).

**Lock at typical** (the loop bench at tt in run S; `make lock` runs the same bench alone and draws
this plot):

![lock transient at tt](docs/img/lock_tt.png)

The loop bench runs the two-run form that the specification allows where the full transistor run
would take over 30 minutes a corner: the full form's transistor pass would need ~420 000–460 000
steps of 4 ps (about 1.9 h at 15 ms a step). Its transistor pass holds pfd_en low for 45 ns, releases
the loop with a ~100 ps phase step, and runs ten reference cycles; the settling run (behavioural
oscillator and dividers fitted to the same run's tuning and free-running frequency, transistor
detector, pump, filter and bias) starts from the pass's state at the release and runs until the
model has settled three times over (`docs/notes/loop-ci-time.md`).

| loop bench, run S | tt | slow | fast |
|---|---|---|---|
| settling run: frequency error over its last ten cycles (ppm) (`freq_err_ppm`) | 1.17 | -0.109 | 7.55 |
| model_match figure, the larger of the two below (%) (`model_error_pct`) | 15.3 | 10.5 | 13.1 |
| model against the transistors, ten cycles after the release (%) (`model_error_tran_pct`) | 5.67 | 6.54 | 5.48 |
| model against the settling run, the comparison window (%) (`model_error_settle_pct`) | 15.3 | 10.5 | 13.1 |
| feedback edges in the ten cycles on transistors (`fb_edges_last10`) | 10 | 10 | 10 |
| correction of the right sign (1: yes) (`correction_sign_ok`) | 1 | 1 | 1 |
| lk high over the ten cycles (%) (`lk_high_pct`) | 100 | 100 | 100 |
| power, vdda + vddd, ten cycles on transistors (mW) (`power_mw`) | 22.68 | 19.53 | 26.26 |
| lock code (`code_5g`) | 6 | 5 | 7 |
| vctrl at 5.00 GHz (V) (`vctrl_5g_v`) | 0.846 | 0.862 | 0.957 |
| Kvco, local slope (MHz/V) (`kvco_mhz_per_v`) | 224.3 | 214.4 | 245.8 |
| Icp up (µA) (`icp_up_ua`) | 99.9 | 84.4 | 117.1 |
| Icp down (µA) (`icp_dn_ua`) | 100.5 | 84.6 | 118.6 |
| static offset, fb − ref at zero charge (ps) (`t_offset_ps`) | -17.0 | -24.5 | -13.9 |
| phase step at the release (ps) (`release_step_ps`) | 103.1 | 102.3 | 103.4 |
| ILFD phase to the tank over the pass, peak to peak (°) (`r15_phase_pp_deg`) | 0.16 | 0.14 | 0.11 |
| transistor pass, ms a 4 ps step (`pass_ms_per_step`) | 27.9 | 25.1 | 28.6 |

**The oscillator at both temperature ends** (vco bench, run S; the 5.00 GHz lock point's figures;
R12, R13):

| vco bench, run S | tt −40 | tt 125 | slow −40 | slow 125 | fast −40 | fast 125 |
|---|---|---|---|---|---|---|
| lock code (`code_5g`) | 10 | 3 | 10 | 5 | 7 | 0 |
| vctrl at 5.00 GHz (V) (`vctrl_5g_v`) | 0.959 | 0.931 | 0.729 | 0.837 | 0.933 | 0.985 |
| Kvco (MHz/V) (`kvco_5g_mhz_per_v`) | 231 | 212 | 214 | 205 | 232 | 230 |
| drift to the other end (MHz/K) (`drift_mhz_per_k`) | -2.24 | -2.91 | -2.15 | -2.87 | -2.00 | -2.52 |
| supply pushing (MHz/V) (`push_vdda_mhz_per_v`) | -98 | -144 | -67 | -211 | -94 | -89 |
| sensitivity to vvar (MHz/V) (`kvvar_mhz_per_v`) | -33 | -29 | -61 | -23 | -69 | -53 |
| sensitivity to va (MHz/V) (`kva_mhz_per_v`) | -86 | -75 | -33 | -65 | -63 | -76 |
| sensitivity to the tail current (MHz/mA) (`ktail_mhz_per_ma`) | -87 | -58 | -36 | -56 | -82 | -47 |
| start-up margin, −gm/2 over the tank loss (`startup_margin`) | 1.66 | 1.42 | 1.38 | 1.20 | 1.92 | 1.58 |
| codes whose band touches 4.80–5.00 GHz (`codes_touching`) | 9 | 10 | 8 | 8 | 13 | 9 |

**The model at every lock point** (model bench, run S: every code at vpreset, 50 mV sweeps at each
lock point of both references with the tank oscillating, the sampled loop L(z) with the measured
divider and detector delays, design review R14; the cold start and the temperature sweep through the
controller's RTL in Icarus around the plant):

| model bench, run S | tt | slow | fast |
|---|---|---|---|
| least bandwidth (MHz) (`bw_min_mhz`) | 2.22 | 1.92 | 2.22 |
| greatest bandwidth (MHz) (`bw_max_mhz`) | 2.61 | 2.41 | 2.76 |
| least phase margin, sampled (°) (`pm_min_deg`) | 55.9 | 57.9 | 52.9 |
| divider chain delay (ps) (`t_chain_ps`) | 684 | 874 | 544 |
| cold start to lock, 156.25 and 150 MHz, the worse (µs) (`lock_time_us`) | 27.2 | 26.6 | 26.8 |
| temperature span held, the lesser direction (K) (`temp_hold_k`) | 165 | 113 | 165 |

**Bench wall minutes in run S** (each run shared the 8 cores with the rest of the sign-off run; from
each run folder's start and end, `docs/results.md`):

| bench | tt | slow | fast |
|---|---|---|---|
| ilfd | 8.7 / 9.2 | 6.8 / 7.5 | 8.3 / 17.9 |
| logic | 0.9 | — | — |
| loop | 17.9 | 18.0 | 20.6 |
| model | 9.8 | 13.5 | 13.8 |
| startup | 3.0 / 4.5 | 2.2 / 3.0 | 2.7 / 4.1 |
| vco | 3.2 / 3.3 | 3.8 / 4.7 | 3.2 / 3.3 |

**Bias and headroom** (design review R2, R8; `signoff sim signoff/ebepll.toml headroom --corner C
[--at temp=-40]`, one bench at one corner, 2026-12-21, on the design files of commit 977cd1b;
schematic):

| figure | tt | slow (125 °C) | slow at −40 °C (R8) |
|---|---|---|---|
| stack current (oscillator and ILFD, one current) | 5.62 mA | 5.58 mA | 3.84 mA |
| stack tail Vds, ctap, ring sources | 0.404, 0.754, 0.134 V | 0.249, 0.822, 0.142 V | 0.264, 0.776, 0.122 V |
| tank swing (tank_p, single-ended peak) | 0.476 V | 0.363 V | 0.408 V |
| Icp·R1 | 2.639 V | 2.650 V | 2.620 V |

**Crossing corners** (`make crossings`, outside CI): each block's shortest bench at tt and at the four
corners that cross the locked ones, in `docs/crossings.md` (generated; its runs are named there). Two
misses are listed in `signoff/pending`: the bias bench gives no figure at ff, 1.89 V, −40 °C with
res and cap high (vvar settles too slowly for its timer), and the ILFD's output DC sits at
0.39 V at the fast-device crossings, under the 0.4 V that `docs/blocks.md` promises (it still
divides by 2).

## Running it

Two commands on a fresh machine (each installs the Python packages it imports, from
`requirements.txt`):

- `make lock` — the main job: runs the typical-corner transistor loop (bench `loop` at tt) and writes
  the lock-transient plot `docs/img/lock_tt.png` (about 20 minutes).
- `make check` — the tests: pytest (`tests/`), then `signoff run` on each configuration in `signoff/`,
  then prints `signoff/pending`. This is what CI runs (`.ci/run`).

Other targets: `make model CORNER=slow` (block benches and the model at one corner), `make headroom`
(bias currents, Icp·R1 and the stack's node voltages at tt), `make logic` (the controller's cocotb
bench and reset test alone), `make results` (`docs/results.md` from the last whole sign-off run),
`make crossings` (each block's shortest bench at the crossing corners, about half an hour, outside
CI), `make tuning` (the tuning curves of all 16 codes at tt, both temperature ends, from the vco bench), `make probes`
(the kit-fact probe decks).

The project needs **`signoff`**, the machine's sign-off command (`signoff help`): it runs the benches
at the typical, slow and fast corners and holds each figure to the specification's locked rows
(`signoff/ebepll.limits.toml`, an unchanged copy of the locked file). Its last line is the verdict, and
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every failing item stands in `signoff/pending`,
the one list of what is not met or not built yet, each with its reason. The project writes no runner,
parser or test of what `signoff` checks. It also needs ngspice 45 and the SKY130 kit under
`$PDK_ROOT`.
