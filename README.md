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
estimated wire loads); nothing is drawn or extracted yet. Each names its run.

**Lock at typical** (run A: `make lock`, i.e. `signoff sim signoff/ebepll.toml loop --corner tt`, on
commit 7ea6911, 2026-12-20; schematic transistors, with the model started from the same release
state):

![lock transient at tt](docs/img/lock_tt.png)

| row (limit) | figure | tt, run A | made by |
|---|---|---|---|
| lock_typ (≤ 20 ppm) | `freq_err_ppm` | −4.23 ppm, met | transistor loop, last ten reference cycles at 1.266 µs |
| model_match (≤ 20 %) | `model_error_pct` | 4.23 %, met | model against the transistor loop, first 1 µs after the release |
| power (≤ 36 mW; 24 mW stretch) | `power_mw` | 19.58 mW, met | transistor loop, vdda + vddd in lock |
| — | `fb_edges_last10`, `correction_sign_ok`, `lk_high_pct` | 10, 1, 100 % | transistor loop |
| — | `settle_freq_err_ppm` | −0.01 ppm | settling run (behavioural oscillator and dividers fitted to run A; two-run form) |
| — | code, vctrl at 5.00 GHz; Kvco | 7, 0.698 V; 210 MHz/V | tuning sweep in 50 mV steps |
| — | Icp up / down; R1, C1, C2; Icp·R1 | 99.9 / 100.1 µA; 26.4 kΩ, 9.97 pF, 0.05 pF (0.77 pF on vctrl with the wells); 2.64 V | pump, filter decks |
| — | static offset (fb − ref at zero pump charge) | −15.2 ps | `benches/loop/pfd_offset.sp` |
| bw / margin at the 5.00 GHz lock point (model) | `bw_5g_mhz`, `pm_5g_deg` | 2.53 MHz, 59.9° | model from this run's block figures |

The transistor deck ran 1.266 µs (release at 201.6 ns after a 0.2 µs hold, 97 ps phase step,
27.5 min for 318 785 steps); the full form (release + 3 × the model's settling + ten reference
cycles, 2.24 µs) would have taken 55 min, so the bench chose the two-run form before the run. The
tuning curves of all 16 codes at tt: `docs/img/tuning_tt.png` (`make tuning`, schematic).

**Every corner** (run B: `.ci/run` on a clean clone of commit 2391017 with an empty HOME,
2026-12-20, i.e. `make check`: pytest, then `signoff run signoff/ebepll.toml`, whole; schematic). The
loop bench at each corner:

| figure | tt | slow | fast |
|---|---|---|---|
| `freq_err_ppm` (lock_typ at tt, lock_all at every corner: ≤ 20 ppm) | −4.23, met | no figure: the bench stops in its tuning | −3.62, met |
| `model_error_pct` (model_match, ≤ 20 %) | 4.23, met | no figure | 6.89, met |
| `power_mw` (power, ≤ 36 mW at tt) | 19.58, met | — | 24.54 (not judged there) |
| `fb_edges_last10`, `correction_sign_ok`, `lk_high_pct` | 10, 1, 100 | — | 10, 1, 100 |
| `settle_freq_err_ppm` (settling run) | −0.010 | — | −0.00004 |
| code, vctrl at 5.00 GHz; Kvco (MHz/V) | 7, 0.698 V; 210.3 | — | 7, 0.816 V; 185.9 |
| Icp up / down (µA); Icp·R1 (V) | 99.9 / 100.1; 2.643 | — | 117.2 / 118.3; 2.621 |
| `t_offset_ps` (static offset) | −15.2 | — | −11.3 |
| `bw_5g_mhz`, `pm_5g_deg` (model, 5.00 GHz lock point) | 2.53, 59.9 | — | 2.29, 57.1 |
| `release_step_ps`, `f_free_ghz` | 97.3, 5.00109 | — | 97.7, 5.00277 |

At slow (ss, 1.71 V, 125 °C, coil Q 10) the bench prints `bench failed: code 8, vctrl 0.850 V: the
ILFD divides by 2.501, not 2`: the tank there settles at 4.800 GHz with 0.265 V differential peak
swing, too little to injection-lock the ring, so neither the model bench nor the loop runs at slow
(`docs/notes/stack-slow-swing.md`). lock_all and model_match therefore stand open in
`signoff/pending`. The lock detector's own rows (case S1) are met at tt, slow and fast in the same
run: a feedback edge 1.5 ns early or late reads clean in under 1e-6 of cycles, aligned edges in all.
Run B's verdict is SIGNOFF OPEN: 5 of 31 items passed (lock_typ, power, and the three lock detector
rows; power_stretch is met too), and every other item stands in `signoff/pending`.

**Bias and headroom** (design review R2, R8; `signoff sim signoff/ebepll.toml bias|headroom
--corner C`, one bench at one corner, 2026-12-20, on the design files of commit 2391017; schematic):

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| i_cp from the V/R reference | 25.0 µA | 21.0 µA | 29.5 µA | bias |
| R1 | 26.43 kΩ | 31.40 kΩ | 22.26 kΩ | bias |
| Icp·R1 (Icp = 4 × i_cp) | 2.643 V | 2.644 V | 2.623 V | bias |
| stack current (oscillator and ILFD, one current) | 4.05 mA | 3.36 mA | 4.86 mA | headroom |
| outbuf / CML ÷2 hi / CML ÷2 lo / cml2cmos / cpump / bias | 4.31 / 1.15 / 0.61 / 0.17 / 0.30 / 0.20 mA | 3.57 / 0.95 / 0.51 / 0.14 / 0.26 / 0.16 mA | 5.14 / 1.36 / 0.73 / 0.21 / 0.34 / 0.23 mA | headroom |
| stack tail Vds, ctap, ring sources | 0.51, 0.73, 0.134 V | 0.41, 0.77, 0.114 V | 0.63, 0.68, 0.116 V | headroom |
| tank swing (tank_p, single-ended peak) | 0.36 V | 0.16 V | 0.46 V | headroom |

The reference's current follows the corner (−16 % at slow, +18 % at fast) while Icp·R1 holds within
1 %, as R2 intends; the stack's current falls with it at slow, where the tank's swing is too small for
the ILFD (`docs/notes/stack-slow-swing.md`).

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
