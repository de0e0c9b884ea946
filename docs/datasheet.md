# ebepll datasheet

**ebepll** is a 5 GHz integer-N clock synthesizer IP for SKY130 at 1.8 V ± 5 %, −40 to 125 °C: the
sampling clock of a multi-gigasample data converter. It multiplies a 150–156.25 MHz reference by 32 to
4.80–5.00 GHz and drives a converter's 200 fF differential clock input through a CML buffer. Its
oscillator (a PMOS cross-coupled LC pair on an external coil, varactor and 4-bit MIM bank) and the
injection-locked divide-by-2 after it (a two-stage ring giving quadrature phases, with a scaled copy
of the bank) are stacked on one bias current. A controller (`pll_ctrl`, synthesised for sky130hd)
starts the oscillator, searches the band, closes the loop, watches lock and tracks the die's
temperature drift by stepping the band while locked.

Every figure below names the run that made it and what it rests on: **model** (the sampled z-domain
loop on tables measured at the same corner), **schematic** (hand-written SPICE on the kit's devices,
with junction areas and estimated wire loads), **extracted** (the drawn stack, `layout/stack.tcl`,
extracted for capacitance), or an **estimate** from sensitivities and device noise (ngspice's devices
are silent in a transient: phase noise and jitter are never read from a noiseless run). Corners: tt
(1.80 V, 27 °C, coil Q 11), slow (ss, 1.71 V, 125 °C, resistors and capacitors high, Q 10), fast
(ff, 1.89 V, −40 °C, low, Q 12); the oscillator's and divider's rows also at the other temperature
end of each corner.

**Status.** Not signed off. The last whole sign-off run (run AD: `.ci/run` on a clean clone of commit
a948bbe, 2026-12-23) met 36 of the loop configuration's 44 items, every failing row standing in
`signoff/pending`; its verdict was SIGNOFF FAIL for one check alone, the planted C1 fault, whose patch
no longer applied to the scaled loop filter and was re-cut after it. What is open: at slow, 125 °C
the stack's tail is at the edge of saturation and the lowest codes in use swing 0.25–0.29 V, under
0.3 V; the model bench stops at slow, so bandwidth, margin, cold lock, temperature hold and jitter
have no figure there; at fast the model's phase margin is 48.6°, under 50; at −40 °C the band's
bottom lies above 4.70 GHz (ilfd_low). The loop locks on transistors at tt, slow (125 °C) and fast
(−40 °C); at ff, 1.89 V, 125 °C the transistor loop is not run, and the whole divider chain counts
the feedback at tank/32 there (chain bench). Open rows are marked in the table below.

## Pins

The IP is two views that the integrator joins: the analog macro `pll_top` (SPICE, `design/pll_top.spice`,
the coil's pi model beside it) and the controller `pll_ctrl` (SystemVerilog, `rtl/pll_ctrl.sv`).

| pin | dir | of | function |
|---|---|---|---|
| `vdda` | supply | pll_top | 1.8 V ± 5 %: stack, pump, bias, output buffer |
| `vddd` | supply | pll_top | 1.8 V ± 5 %: dividers, detector, lock detector, window comparator; the logic's supply |
| `vss` | ground | both | |
| `ref_in` | in | pll_top | reference, 150–156.25 MHz, rail to rail (a sky130_fd_sc_hd buffer's drive) |
| `clk_out_p`, `clk_out_n` | out | pll_top | 4.80–5.00 GHz CML into the converter's 200 fF differential input, ≥ 0.5 Vppd |
| `rst_n` | in | pll_ctrl | asynchronous reset, active low (released synchronously in each clock domain) |
| `reg_addr[3:0]`, `reg_wdata[7:0]`, `reg_we` | in | pll_ctrl | register bus, synchronous to `clk_ref2` (reference ÷ 2) |
| `reg_rdata[7:0]` | out | pll_ctrl | register read data, one cycle after the address |
| `lock` | out | pll_ctrl | high while locked on phase (64 clean cycles in a row) |
| `cal_fail` | out | pll_ctrl | calibration failed; STATUS gives the cause |

Between the two views (joined by the integrator, each a rail-level signal): `pll_ctrl` drives `en`,
`band[3:0]` (`b3..b0`), `preset`, `pfd_en`, `cp_trim[2:0]` (`t2..t0`) and `boost` into `pll_top`
(through sky130_fd_sc_hd__buf_1 drivers, which `pll_top` models), and takes `clk_ref2` (its clock),
`fb_div2` (its `fb_clk`: the output ÷ 64), `lk` (the lock detector's clean-cycle flag), `vhi` and `vlo`
(the control voltage above 1.20 V or below 0.50 V) from it. `fb` and `vctrl` are observation pins of
`pll_top`. Interfaces, levels and loads of every cell: `docs/blocks.md`.

## Registers

Synchronous to `clk_ref2`; a write takes effect at the clock edge where `reg_we` is high; reset values in
brackets.

| addr | name | access | bits |
|---|---|---|---|
| 0x0 | CTRL | RW | [0] enable (1), [1] auto_relock (1), [2] band override enable (0), [3] restart (write 1: back to RESET and a new start; reads 0), [4] tracking enable (1) |
| 0x1 | BAND_OVR | RW | [3:0] the code used, without a search, while CTRL[2] is set (8) |
| 0x2 | CP_TRIM | RW | [2:0] the pump's up/down balance trim (4, nominal); each code step adds ~1.6 % to the up current |
| 0x3 | STATUS | R | [0] lock, [1] cal_fail, [2] cause of cal_fail (1 no clock, 0 no lock), [3] loss-of-lock sticky (write 1 to clear), [4] reference-lost sticky (W1C), [7:5] state (0 RESET, 1 START, 2 SEARCH, 3 CLOSE, 4 ACQUIRE, 5 LOCKED, 6 FAIL) |
| 0x4 | BAND | R | [3:0] the code in use, [4] track_end (tracking ran out at an end code) |
| 0x5 | ERR | R | [7:0] the last window's count error (count − 256), signed, saturated |
| others | | R | 0 |

## Operation

After reset with CTRL.enable set: START raises `en` and `preset` (vctrl held at vpreset, 0.85 V) on
band 8 and counts `fb_div2` against 256 `clk_ref2` cycles until a window counts within ±25 % (eight
windows without one: FAIL, "no clock"); SEARCH is a 4-bit binary search, MSB first, plus a fifth window
on the neighbour, keeping the smaller count error; CLOSE releases the preset and enables the detector;
ACQUIRE waits for 64 consecutive clean lock-detector cycles with vctrl inside its window (20 µs
without: FAIL, "no lock"); LOCKED raises `lock`. Loss of lock (4 unclean cycles in 16, or a window two
counts off) sets the sticky bit and, with auto_relock, searches again. While locked, vctrl held near
either end of its window steps the band by one (the pump at twice its current for 128 cycles while the
step is pulled in). A reference that stops forces `lock` low and sets REF_LOST (a watchdog clocked by
the feedback).

## Rows of the specification at each corner

<!-- rows: generated by benches/results.py from a whole sign-off run; do not edit by hand -->

Figures from run AD; the verdict of that run: FAIL. A row marked open stands in `signoff/pending` with its reason; the others are met at every place shown only if the run's verdict says so (it does not).

| row | limit | from | tt | slow | fast | |
|---|---|---|---|---|---|---|
| bank_top | >= 5 GHz | extracted stack (vco bench) | 5.676 (-40 °C); 5.28 (125 °C) | 5.895 (-40 °C); 5.439 (125 °C) | 5.467 (-40 °C); 5.15 (125 °C) |  |
| bank_bottom | <= 4.8 GHz | extracted stack (vco bench) | 4.761 (-40 °C); 4.52 (125 °C) | 4.727 (-40 °C); 4.48 (125 °C) | 4.715 (-40 °C); 4.513 (125 °C) |  |
| bank_overlap | >= 25 % of a step | extracted stack (vco bench) | 251.5 (-40 °C); 208 (125 °C) | 188.4 (-40 °C); 158.9 (125 °C) | 305.1 (-40 °C); 293.5 (125 °C) |  |
| out_swing | >= 0.5 Vppd | extracted stack (vco bench) | 0.776 (-40 °C); 0.6754 (125 °C) | 0.676 (-40 °C); 0.5735 (125 °C) | 0.9057 (-40 °C); 0.7898 (125 °C) |  |
| osc_start | <= 1000 ns | extracted stack (startup bench) | 213 (-40 °C); 308 (125 °C) | 286 (-40 °C); 372 (125 °C) | 176 (-40 °C); 263 (125 °C) |  |
| ilfd_low | <= 4.7 GHz | extracted stack (ilfd bench) | 4.762 (-40 °C); 4.589 (125 °C) | 4.728 (-40 °C); 4.569 (125 °C) | 4.717 (-40 °C); 4.595 (125 °C) | open |
| ilfd_high | >= 5.1 GHz | extracted stack (ilfd bench) | 5.231 (-40 °C); 5.231 (125 °C) | 5.308 (-40 °C); 5.257 (125 °C) | 5.279 (-40 °C); 5.149 (125 °C) |  |
| osc_pn | <= -110 dBc/Hz | estimate: ISF and .noise, extracted stack (pn bench) | — | -110.5 | — |  |
| ref_spur | <= -40 dBc | pump, detector, filter, bias as transistors (schematic); Kvco on the extracted stack (spur bench) | -108.3 | -103.2 | -110.8 |  |
| ref_spur_mismatch | <= -40 dBc | pump, detector, filter, bias as transistors (schematic); Kvco on the extracted stack (spur bench) | -106.8 (worst of 8 samples; -110.6 to -106.8) | — | — |  |
| bw_low | >= 1.5 MHz | model, on tables from the extracted stack and schematic blocks (model bench) | 1.741 | no value | 1.684 | open |
| bw_high | <= 4 MHz | model, on tables from the extracted stack and schematic blocks (model bench) | 1.972 | no value | 2.167 | open |
| phase_margin | >= 50 deg | model, on tables from the extracted stack and schematic blocks (model bench) | 53.51 | no value | 48.58 | open |
| jitter | <= 1.5 ps rms | model, on tables from the extracted stack and schematic blocks (model bench) | 0.3317 | no value | 0.2678 | open |
| jitter_stretch | <= 1.2 ps rms | model, on tables from the extracted stack and schematic blocks (model bench) | 0.3317 | no value | 0.2678 | stretch () |
| cold_lock | <= 40 us | model, on tables from the extracted stack and schematic blocks (model bench) | 27.21 | no value | 26.92 | open |
| lock_typ | <= 20 ppm | transistors: extracted stack, other cells schematic (loop bench) | -3.631 | — | — |  |
| lock_all | <= 20 ppm | transistors: extracted stack, other cells schematic (loop bench) | -3.631 | 0.293 | 1.182 |  |
| model_match | <= 20 % | transistors: extracted stack, other cells schematic (loop bench) | 18.7 | 8.887 | 10.13 |  |
| power | <= 36 mW | transistors: extracted stack, other cells schematic (loop bench) | 23.9 | — | — |  |
| power_stretch | <= 24 mW | transistors: extracted stack, other cells schematic (loop bench) | 23.9 | — | — | stretch () |
| logic_bench | <= 0 cases | RTL in Icarus (logic bench) | 0 | — | — |  |
| logic_cases | >= 10 cases | RTL in Icarus (logic bench) | 25 | — | — |  |
| logic_reset | <= 0 outputs | RTL in Icarus (logic bench) | 0 | — | — |  |
| flow_setup_slow | >= 0 ns | routed layout, OpenROAD sky130hd (flow bench) | 0.78 | — | — |  |
| flow_hold_slow | >= 0 ns | routed layout, OpenROAD sky130hd (flow bench) | 0.259 | — | — |  |
| flow_setup_fast | >= 0 ns | routed layout, OpenROAD sky130hd (flow bench) | 6.441 | — | — |  |
| flow_hold_fast | >= 0 ns | routed layout, OpenROAD sky130hd (flow bench) | 0.0873 | — | — |  |
| flow_derate | >= 5 % | routed layout, OpenROAD sky130hd (flow bench) | 5 | — | — |  |
| flow_route | <= 0 violations | routed layout, OpenROAD sky130hd (flow bench) | 0 | — | — |  |
| loop_count | >= 10 and <= 10 edges | transistors: extracted stack, other cells schematic (loop bench) | 10 | 10 | 10 |  |
| loop_correction_sign | >= 1 (1: the right sign) | transistors: extracted stack, other cells schematic (loop bench) | 1 | 1 | 1 |  |
| lockdet_fb_leads | <= 0.1 share of cycles clean | schematic (lockdet bench) | 3.976e-09 | 7.654e-09 | 2.91e-09 |  |
| lockdet_ref_leads | <= 0.1 share of cycles clean | schematic (lockdet bench) | 4.149e-07 | 8.805e-07 | 2.311e-07 |  |
| lockdet_aligned | >= 0.9 share of cycles clean | schematic (lockdet bench) | 1 | 1 | 1 |  |
| phase_margin_typ | >= 50 deg | model, on tables from the extracted stack and schematic blocks (model bench) | 53.51 | — | — |  |
| vwin_hi_rise | >= 1.14 and <= 1.26 V | schematic (vwin bench) | 1.209 | 1.193 | 1.203 |  |
| vwin_hi_fall | >= 1.14 and <= 1.26 V | schematic (vwin bench) | 1.202 | 1.185 | 1.196 |  |
| vwin_lo_fall | >= 0.475 and <= 0.525 V | schematic (vwin bench) | 0.5076 | 0.5009 | 0.5047 |  |
| vwin_lo_rise | >= 0.475 and <= 0.525 V | schematic (vwin bench) | 0.4991 | 0.4919 | 0.4968 |  |
| vwin_current | <= 20 uA | schematic (vwin bench) | 5.579 | 4.772 | 6.479 |  |
| vwin_chatter | <= 0 edges | schematic (vwin bench) | 0 | 0 | 0 |  |
| temp_hold | >= 165 K | model, on tables from the extracted stack and schematic blocks (model bench) | 165 | no value | 165 | open |
| tank_swing | >= 0.3 V | extracted stack (vco bench) | 0.4406 (-40 °C); 0.3608 (125 °C) | 0.3182 (-40 °C); 0.2529 (125 °C) | 0.506 (-40 °C); 0.4254 (125 °C) | open |
| chain_lock | >= 31.5 and <= 32.5 tank periods | chain | 32.01 (-40 °C); 32.01 (125 °C) | 32.01 (-40 °C); 32.01 (125 °C) | 31.99 (-40 °C); 31.99 (125 °C) |  |
| chain_start | >= 31.5 and <= 32.5 tank periods | chain | 32.01 (-40 °C); 32.01 (125 °C) | 32.01 (-40 °C); 32.01 (125 °C) | 32.01 (-40 °C); 32.01 (125 °C) |  |
| stack_swing | >= 0.3 V | extracted stack alone (stack bench, signoff/stack.toml) | 0.45 (-40 °C); 0.374 (125 °C) | 0.3368 (-40 °C); 0.2861 (125 °C) | 0.5086 (-40 °C); 0.4256 (125 °C) | open |

<!-- end of rows -->

## Power by block

Supply current of each block in lock at tt, 1.80 V, 27 °C (the headroom bench,
`signoff sim signoff/ebepll.toml headroom --corner tt`, run ds_headroom_tt2, 2026-12-23, on commit
a948bbe's design files: extracted stack, other cells schematic; operating points with the tank
oscillating where the deck runs it):

| block | mA | mW |
|---|---|---|
| stack (oscillator and divide-by-2, one current) | 6.23 | 11.21 |
| output buffer | 4.33 | 7.79 |
| CML divider ÷2, high | 1.15 | 2.07 |
| CML divider ÷2, low | 0.61 | 1.10 |
| cml2cmos | 0.17 | 0.31 |
| charge pump (Icp 125 µA) | 0.37 | 0.67 |
| bias | 0.31 | 0.56 |
| sum of the above | 13.17 | 23.71 |

The TSPC dividers, detector, lock detector and window comparator draw the rest. The loop bench's
transistor pass reads **23.90 mW** in all (run AD, tt: vdda + vddd over the ten reference cycles after
the release) against the 36 mW row and the 24 mW stretch row.

## Area

| part | area | from |
|---|---|---|
| stack, drawn (oscillator core, both banks, divide-by-2, tail) | 87 084 µm² (295.1 × 295.1 µm) | `signoff run signoff/stack.toml` (`stack.area_um2`), the drawn cell |
| coil (outside the drawn cell: a pi model) | about 250 × 250 µm | the plan's floor plan; not drawn |
| `pll_ctrl`, placed and routed | 14 688 µm² of cells (1 377 cells) on a 174.7 × 174.7 µm die (30 504 µm²) | the flow bench in run AD (routed layout) |
| the other analog cells | not drawn | |

## Phase noise by source (oscillator, slow corner)

The free-running oscillator at its 5.00 GHz lock point at slow (ss, 1.71 V, 125 °C; code 6, vctrl
0.821 V, tank 0.351 V a side, stack 5.99 mA): an **estimate** from the impulse sensitivity function (48
charge kicks on tank_p, tank_n, the tail node and the centre tap in two transients) and each device's
`.noise` at 16 bias points of the cycle, plus each bias node's tuning sensitivity times its `.noise`
density (design review R13). Run AD (the pn bench at slow in the sign-off run of commit a948bbe;
extracted stack, other cells schematic; the same figures in run a_pn_slow, `signoff sim` of the pn
bench alone):

| source at 1 MHz | dBc/Hz |
|---|---|
| tank devices, white (pair −117.9, coil −120.3, ring −123.4, bank −130.7, varactor loss −137.0) | −115.1 |
| vctrl: the loop filter's R1 (21.2 kΩ at tt) and the pump off, the loop open (21.2 nV/√Hz × 152.4 MHz/V) | −112.8 |
| tail current (38.7 pA/√Hz × −18.6 MHz/mA) | −125.8 |
| va (8.6 nV/√Hz × −69.9 MHz/V) | −127.5 |
| flicker through the ISF's mean | −132.2 |
| vvar (8.9 nV/√Hz × −25.8 MHz/V) | −135.8 |
| **total (`pn_1mhz_dbc`), limit −110** | **−110.5** |
| vdda, not in the total: an assumed 20 nV/√Hz on the supply × −185 MHz/V of pushing | −111.6 |

Without vctrl's share (which the closed loop shapes, and which the jitter budget counts as R1's and
the pump's) the oscillator reads −114.5 dBc/Hz. The margin to the −110 row is half a decibel, smaller
than the estimate's own uncertainty (`docs/notes/pn-slow-margin.md`); the loop filter's impedance
level was lowered 1.25× for it (`docs/notes/pn-slow-r1-scaling.md`). The supply's noise is the
integrator's: 20 nV/√Hz at 1 MHz on vdda costs about as much as the whole tank.

![phase noise by source at slow](img/pn_slow.png)

## Jitter budget (10 kHz–40 MHz, reference clean)

A **model estimate** from block `.noise` at the 5.00 GHz lock point, each source through its own transfer
of the sampled loop (`model/jitter.py`; method and what it leaves out: `docs/notes/jitter-budget.md`).
At tt, 27 °C (run AD: the model bench at tt in the sign-off run of commit a948bbe; code 8, vctrl 0.986 V,
Kvco 165 MHz/V, Icp 125 µA, 845 ps of loop delay; extracted stack, other cells schematic):

| source | ps rms | plan |
|---|---|---|
| oscillator (free-running −115.1 dBc/Hz at 1 MHz without vctrl and vdda), high-passed by the loop | 0.082 | 0.25 |
| charge pump in its on time | 0.178 | 0.5 |
| dividers' and detector's edges | 0.251 | 0.4 |
| filter resistor R1 | 0.084 | 0.2 |
| output buffer | 0.038 | — |
| **total (`jitter_rms_ps`), limit 1.5, stretch 1.2** | **0.332** | 0.75 |
| bound: the pump's plain duty form and each edge read at its crossings | 0.625 | |

![output phase noise by source at tt](img/jitter_pn_tt.png)

At fast the total is 0.268 ps rms (run AD). At slow the model bench stops before its loop figures
(code 12 does not start at 125 °C), so the budget has no figure there yet.

## Reference spur

The spur bench holds the detector, pump, filter and bias (transistors, schematic) in steady lock at
the 5.00 GHz lock point, vctrl free on the filter with the stack's capacitance on it, the feedback's
offset where the pump's net charge a cycle is zero, CP_TRIM searched in each run; the ripple's
harmonics at the reference times Kvco measured on the extracted stack give the spur (narrowband FM,
the largest of n = 1..3). Run AD (the spur bench in the sign-off run of commit a948bbe, Icp 125 µA:
three corners and eight fixed-seed mismatch samples at tt, each trimmed on its own):

| | tt | slow | fast | tt, 8 mismatch samples |
|---|---|---|---|---|
| reference spur (dBc), limit −40 | −108.3 | −103.2 | −110.8 | −110.6 to −106.8 (sample 8) |
| CP_TRIM chosen | 1 | 2 | 0 | 0 to 7 (7 in sample 1, 0 in sample 2: the trim's ends) |
| Kvco at the lock point (MHz/V) | 174.6 | 152.4 | 177.7 | 126.0 to 176.1 |
| tone at f_ref / 2 (dBc) | −88.8 | −88.9 | −88.2 | −91.0 to −89.2 |

The tone at half the reference comes from the logic-clock dividers loading `ref_in` and `fb` on
alternate cycles. The least spur does not fall where the pump's static balance is best (at fast,
code 0 leaves −7.2 % of static imbalance and gives −110.8 dBc; code 5, +0.2 %, gives −95.1), and the
trim ends at its last code in two samples; under mismatch it may not reach the plan's 2 % balance
(sample 1: −6.5 % at code 7), and Kvco falls below the plan's 140 MHz/V floor in three samples where
the lock point moves to a flatter part of the curve; both are listed in `signoff/pending`.

## The controller's layout

`pll_ctrl` through the kit's stock OpenROAD flow (sky130hd) by one script, `flow/run.sh` (`make flow`;
10.6 min on two threads in run AD); the flow bench reads the routed database one corner at a time with a
5 % derate early and late (run AD, routed layout, OpenRCX parasitics):

| | slow (ss, 100 °C, 1.60 V, max RC) | fast (ff, −40 °C, 1.95 V, min RC) |
|---|---|---|
| setup slack (ns) | 0.780 | 6.441 |
| hold slack (ns) | 0.259 | 0.087 |

No detailed-route, DRC or antenna violation. Clocks are timed at 12.8 ns (`clk_ref2`) and 10.8 ns
(`fb_div2`: the band's top, 5.895 GHz, ÷ 64). The slow Liberty is at 1.60 V, below the product's
1.71 V; the `lk` input's edge (1.44 ns at slow) is near the library's 1.5 ns limit for the assumed route
from the lock detector.

## Plots

Tuning curves at tt, both temperature ends (the vco bench in run AD, extracted stack; `benches/tuning.py
--plot` on that run's folder):

![tuning curves](img/tuning_tt.png)

Lock transient at tt (the loop bench's transistor pass and settling run in run AD, extracted stack;
`benches/plot_lock.py` on that run's folder; `make lock` runs the same bench alone). The settling run's
phase settles at −36 ps while the model's static offset is −21 ps, with a step of vctrl near 0.4 µs and
single-cycle phase spikes of ~10 ps near 0.86 and 1.39 µs (design review R21, to be mended):

![lock at tt](img/lock_tt.png)

The drawn stack (`make layout-png`, the drawing itself):

![the drawn stack](img/stack_layout.png)
