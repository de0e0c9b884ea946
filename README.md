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

Every figure here is a simulation of the schematic (hand-written SPICE on the kit's devices, with
junction areas and estimated wire loads), or the model run on tables measured from it; nothing is
drawn or extracted yet. Unless a figure names another run, it comes from **run V**: `.ci/run` on a
clean clone of commit 3a05882 with an empty HOME (2026-12-21), i.e. pytest and then `signoff run
signoff/ebepll.toml`, whole, on 8 cores, in 45.4 minutes (run T, the same on commit 7c3863f before
the two last changes below, gave the same rows in 45.6 minutes; run W, the same on commit c538974,
which only reworked the plant's code and tests, gave the same rows in 47.9 minutes). Its every row, corner and printed figure is
in [`docs/results.md`](docs/results.md), generated from that run by `benches/results.py` (`make
results`). The verdict: **SIGNOFF OPEN (exit 0): 29 of 39 spec items passed, the logic fault caught,
and every failing item in `signoff/pending`; it is not signed off**. The ten items that fail are the
rows whose benches are not built yet (osc_pn, ref_spur, ref_spur_mismatch, jitter and the six flow
rows). Every part of the specification not built yet stands in `signoff/pending` with its reason.

**The rows at every corner** (run V; at the vco, startup and ilfd rows the least and greatest over
both temperature ends, −40 and 125 °C):

| row (limit) | tt | slow | fast | from |
|---|---|---|---|---|
| bank_top (≥ 5 GHz) | 5.314 – 5.893 | 5.527 – 6.227 | 5.131 – 5.573 | vco |
| bank_bottom (≤ 4.8 GHz) | 4.345 – 4.633 | 4.327 – 4.603 | 4.32 – 4.568 | vco |
| bank_overlap (≥ 25 % of a step) | 226.2 – 248.6 | 154.5 – 184.1 | 328.2 – 330.9 | vco |
| out_swing (≥ 0.5 Vppd) | 0.6794 – 0.7775 | 0.5875 – 0.683 | 0.7925 – 0.907 | vco |
| osc_start (≤ 1000 ns) | 208 – 297 | 274 – 357 | 173 – 252 | startup |
| ilfd_low (≤ 4.7 GHz) | 4.56 – 4.634 | 4.548 – 4.603 | 4.53 – 4.57 | ilfd |
| ilfd_high (≥ 5.1 GHz) | 5.315 – 5.323 | 5.28 – 5.356 | 5.13 – 5.311 | ilfd |
| bw_low (≥ 1.5 MHz) | 2.111 | 2.157 | 2.239 | model |
| bw_high (≤ 4 MHz) | 2.722 | 2.49 | 2.879 | model |
| phase_margin (≥ 50 deg) | 55.48 | 58.89 | 51.78 | model |
| cold_lock (≤ 40 us) | 26.87 | 26.81 | 26.84 | model |
| lock_typ (≤ 20 ppm) | -0.0801 | — | — | loop |
| lock_all (≤ 20 ppm) | -0.0801 | -0.1511 | 11.16 | loop |
| model_match (≤ 20 %) | 14.66 | 11.68 | 14.48 | loop |
| power (≤ 36 mW) | 22.66 | — | — | loop |
| power_stretch (≤ 24 mW) | 22.66 | — | — | loop |
| logic_bench (≤ 0 cases) | 0 | — | — | logic |
| logic_cases (≥ 10 cases) | 25 | — | — | logic |
| logic_reset (≤ 0 outputs) | 0 | — | — | logic |
| lockdet_fb_leads (≤ 0.1 share of cycles clean) | 3.976e-09 | 7.654e-09 | 2.91e-09 | lockdet |
| lockdet_ref_leads (≤ 0.1 share of cycles clean) | 4.149e-07 | 8.805e-07 | 2.311e-07 | lockdet |
| lockdet_aligned (≥ 0.9 share of cycles clean) | 1 | 1 | 1 | lockdet |
| vwin_hi_rise (≥ 1.14 and ≤ 1.26 V) | 1.209 | 1.193 | 1.203 | vwin |
| vwin_hi_fall (≥ 1.14 and ≤ 1.26 V) | 1.202 | 1.185 | 1.196 | vwin |
| vwin_lo_fall (≥ 0.475 and ≤ 0.525 V) | 0.5076 | 0.5009 | 0.5047 | vwin |
| vwin_lo_rise (≥ 0.475 and ≤ 0.525 V) | 0.4991 | 0.4919 | 0.4968 | vwin |
| vwin_current (≤ 20 uA) | 5.579 | 4.772 | 6.479 | vwin |
| vwin_chatter (≤ 0 edges) | 0 | 0 | 0 | vwin |
| temp_hold (≥ 165 K) | 165 | 165 | 165 | model |
| tank_swing (≥ 0.3 V) | 0.3871 – 0.4251 | 0.3171 – 0.3205 | 0.4543 – 0.4967 | vco |

Every measured row is met at every corner and both temperature ends. Since run S (commit 0b0c2d3, the
previous landing) two rows closed: **ilfd_high** at fast, 125 °C (5.090 → 5.130 GHz: the injection
capacitors 20 × 20 → 14 × 14 µm, a smaller fixed share of the tank; `docs/notes/ilfd-high-fast-hot.md`,
attempts 2 and 3) and **temp_hold** at slow (113 → 165 K: the pump at twice its current for 128 clock
cycles after each drift-tracking step, so each step's phase hit stays inside the lock detector's
clean window, which the model bench now measures at each temperature;
`docs/notes/model-temp-hold-slow.md`, `docs/notes/lockdet-window-model.md`). The loop bench's
`correction_sign_ok` read 0 at fast in run T from a point sample of vctrl on its ripple, on a loop that
corrected the right way; the figure now takes a cycle's mean and reads 1 at every corner in run V
(`docs/notes/loop-correction-sign.md`). After run T the lock detector's walks were also halved in cost
(`docs/notes/lockdet-window-model.md`).

**Lock at typical** (the loop bench at tt in run T, whose loop figures at tt run V repeats; `make
lock` runs the same bench alone and draws this plot):

![lock transient at tt](docs/img/lock_tt.png)

The loop bench runs the two-run form that the specification allows where the full transistor run
would take over 30 minutes a corner: the full form's transistor pass would need ~450 000–490 000
steps of 4 ps (about 4 h at 30 ms a step). Its transistor pass holds pfd_en low for 45 ns, releases
the loop with a ~100 ps phase step, and runs ten reference cycles; the settling run (behavioural
oscillator and dividers fitted to the same run's tuning and free-running frequency, transistor
detector, pump, filter and bias) starts from the pass's state at the release and runs until the
model has settled three times over (`docs/notes/loop-ci-time.md`).

| loop bench, run V | tt | slow | fast |
|---|---|---|---|
| settling run: frequency error over its last ten cycles (ppm) (`freq_err_ppm`) | -0.0801 | -0.151 | 11.2 |
| model_match figure, the larger of the two below (%) (`model_error_pct`) | 14.7 | 11.7 | 14.5 |
| model against the transistors, ten cycles after the release (%) (`model_error_tran_pct`) | 5.73 | 9.63 | 5.56 |
| model against the settling run, the comparison window (%) (`model_error_settle_pct`) | 14.7 | 11.7 | 14.5 |
| feedback edges in the ten cycles on transistors (`fb_edges_last10`) | 10 | 10 | 10 |
| correction of the right sign (1: yes) (`correction_sign_ok`) | 1 | 1 | 1 |
| lk high over the ten cycles (%) (`lk_high_pct`) | 100 | 100 | 100 |
| power, vdda + vddd, ten cycles on transistors (mW) (`power_mw`) | 22.66 | 19.50 | 26.24 |
| lock code (`code_5g`) | 7 | 6 | 7 |
| vctrl at 5.00 GHz (V) (`vctrl_5g_v`) | 0.957 | 1.035 | 0.822 |
| Kvco, local slope (MHz/V) (`kvco_mhz_per_v`) | 234.0 | 199.4 | 220.7 |
| Icp up (µA) (`icp_up_ua`) | 99.8 | 84.1 | 117.2 |
| Icp down (µA) (`icp_dn_ua`) | 100.7 | 84.7 | 118.3 |
| static offset, fb − ref at zero charge (ps) (`t_offset_ps`) | -19.2 | -26.7 | -11.5 |
| phase step at the release (ps) (`release_step_ps`) | 103.4 | 102.9 | 103.4 |
| ILFD phase to the tank over the pass, peak to peak (°) (`r15_phase_pp_deg`) | 0.15 | 0.11 | 0.07 |
| transistor pass, ms a 4 ps step (`pass_ms_per_step`) | 34.4 | 30.4 | 28.8 |

**The oscillator at both temperature ends** (vco bench, run V; the 5.00 GHz lock point's figures;
R12, R13):

| vco bench, run V | tt -40 | tt 125 | slow -40 | slow 125 | fast -40 | fast 125 |
|---|---|---|---|---|---|---|
| lock code (`code_5g`) | 10 | 3 | 11 | 6 | 7 | 0 |
| vctrl at 5.00 GHz (V) (`vctrl_5g_v`) | 0.828 | 0.776 | 0.899 | 1.003 | 0.795 | 0.820 |
| Kvco (MHz/V) (`kvco_5g_mhz_per_v`) | 221 | 195 | 241 | 198 | 210 | 201 |
| drift to the other end (MHz/K) (`drift_mhz_per_k`) | -2.20 | -2.86 | -2.15 | -2.85 | -1.96 | -2.46 |
| supply pushing (MHz/V) (`push_vdda_mhz_per_v`) | -102 | -144 | -60 | -223 | -95 | -88 |
| sensitivity to vvar (MHz/V) (`kvvar_mhz_per_v`) | -59 | -52 | -16 | -7 | -88 | -72 |
| sensitivity to va (MHz/V) (`kva_mhz_per_v`) | -49 | -40 | -93 | -81 | -28 | -34 |
| sensitivity to the tail current (MHz/mA) (`ktail_mhz_per_ma`) | -89 | -59 | -32 | -60 | -83 | -48 |
| start-up margin, −gm/2 over the tank loss (`startup_margin`) | 1.67 | 1.41 | 1.38 | 1.21 | 1.95 | 1.58 |
| codes whose band touches 4.80–5.00 GHz (`codes_touching`) | 9 | 11 | 7 | 9 | 12 | 10 |

**The model at every lock point** (model bench, run V: every code at vpreset, 50 mV sweeps at each
lock point of both references with the tank oscillating, the sampled loop L(z) with the measured
divider and detector delays, design review R14; the lock detector's clean window walked at each
temperature; the cold start and the temperature sweep through the controller's RTL in Icarus around
the plant):

| model bench, run V | tt | slow | fast |
|---|---|---|---|
| least bandwidth (MHz) (`bw_min_mhz`) | 2.11 | 2.16 | 2.24 |
| greatest bandwidth (MHz) (`bw_max_mhz`) | 2.72 | 2.49 | 2.88 |
| least phase margin, sampled (°) (`pm_min_deg`) | 55.5 | 58.9 | 51.8 |
| divider chain delay (ps) (`t_chain_ps`) | 684 | 874 | 543 |
| cold start to lock, 156.25 and 150 MHz, the worse (µs) (`lock_time_us`) | 26.9 | 26.8 | 26.8 |
| temperature span held, the lesser direction (K) (`temp_hold_k`) | 165 | 165 | 165 |
| lock detector's sampling delay in the plant's terms at -40 C (ps) (`t_lockdet_m40c_ps`) | 1053 | 1366 | 870 |
| the same at 125 C (ps) (`t_lockdet_125c_ps`) | 913 | 966 | 810 |
| pump up current with the boost (µA) (`icp_up_boost_ua`) | 197.2 | 165.5 | 232.7 |
| pump down current with the boost (µA) (`icp_dn_boost_ua`) | 199.9 | 167.8 | 235.5 |

**Bench wall minutes in run V** (each run shared the 8 cores with the rest of the sign-off run; from
each run folder's start and end, `docs/results.md`; two numbers: −40 / 125 °C):

| bench | tt | slow | fast |
|---|---|---|---|
| ilfd | 12.7 / 15.6 | 9.7 / 12.2 | 24.8 / 17.3 |
| logic | 1.9 | — | — |
| loop | 22.1 | 21.6 | 22.4 |
| model | 24.1 | 21.2 | 20.9 |
| startup | 5.6 / 4.6 | 5.3 / 3.9 | 6.8 / 5.0 |
| vco | 5.3 / 4.4 | 5.7 / 6.8 | 4.5 / 4.5 |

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
