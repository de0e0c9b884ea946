# ebepll blocks: interfaces between the cells

This page fixes what one cell may expect of its neighbours: supplies, signal levels, bias currents and
loads. Port names and order are the cells' own (see the table in the README); each cell is one file in
`design/`, a hand-written SPICE subcircuit. Figures here are design targets at typical (tt, 1.8 V,
27 °C) until a bench names a measured value.

## Supplies and units

- `vdda` (stack, cpump, bias, outbuf) and `vddd` (dividers, pfd, lockdet) are both at `{vdd}`:
  1.8 V at tt, 1.71 V at slow (ss, 125 °C), 1.89 V at fast (ff, −40 °C). `vss` is 0 V.
- Every transistor carries junction areas and perimeters. For total width W (µm) in nf fingers
  (the kit's layout convention, as the kit's schematic symbols compute it):
  `ad = int((nf+1)/2)*W/nf*0.29`, `as = int((nf+2)/2)*W/nf*0.29`,
  `pd = 2*int((nf+1)/2)*(W/nf+0.29)`, `ps = 2*int((nf+2)/2)*(W/nf+0.29)`; write the numbers out.
- Long nets inside a cell carry a wire load `cw_<net> <net> vss <C>` with its estimated route length
  in a comment (≈ 0.15 fF/µm on metal 1–3). Inter-block wires are in `design/pll_top.spice`.
- Parallel copies of a fet or a MIM take `m=`: the kit's subcircuits under ngspice ignore `mult=` (a
  fet with mult=2 carried one device's current, a MIM with mult=4 one plate's charge:
  docs/notes/kit-mult-ignored.md). A res_high_po takes neither reliably (`m=4` on a 2p85 or 1p41
  resistor read as one copy: docs/notes/outbuf-res-m-ignored.md): parallel resistors are separate
  instances, or one wider resistor.
- Kit devices only: `sky130_fd_pr__nfet_01v8`, `__pfet_01v8`, `__nfet_01v8_lvt`, `__pfet_01v8_lvt`
  (the pfet_01v8_lvt only from L = 0.35 µm; the nfet_01v8_lvt from 0.15 µm), `__cap_var_lvt` (three terminals: gate, well, substrate), `__cap_mim_m3_1` (≈ 2 fF/µm²), `__res_high_po_0p35`/`_0p69`/`_1p41`/…
  (≈ 320 Ω/□), `__pnp_05v5_W3p40L3p40`, and sky130_fd_sc_hd cells. No ideal source, switch, delay or
  amplifier in or between cells; `cw_*` wire loads are the only plain capacitors.

## Bias currents (from `bias`)

Every current output of `bias` is 25 µA nominal (but `i_div_lo`, 12.5 µA, so that one `cml_div2` cell
serves both dividers), ratiometric to res_high_po (I = V_bg / R).

| net | direction | receiving device in the block | block current |
|---|---|---|---|
| `i_vco` | bias **sinks** ~24 µA at tt (18–34 µA over the crossing corners, rising with temperature; 8× while `stup` is high) from the stack | PMOS diode (vdda to `i_vco`) in `stack` | ~5.6 mA tail at tt (×240) |
| `i_div_hi` | bias **sources** 25 µA into the block | NMOS diode (`ibias` to vss) in `cml_div2` | 1.2 mA (×48) |
| `i_div_lo` | sources 12.5 µA | NMOS diode in the second `cml_div2` (same cell) | 0.6 mA (×48) |
| `i_c2c` | sources 25 µA | NMOS diode in `cml2cmos` | 0.3 mA |
| `i_buf` | sources 25 µA | NMOS diode in `outbuf` | ≤ 5 mA |
| `i_cp` | sources 31 µA | NMOS diode in `cpump` | Icp = 125 µA up and down |

Compliance: an NMOS diode input sits at 0.5–1.0 V, a PMOS diode input at vdd − (0.6…1.1 V). `bias`
also gives three voltages and a start-up flag (`va` and `stup` below); two voltages: `vpreset` (0.85 V nominal, the control voltage at which the search presets the
loop: the middle of the 0.35–1.35 V window) and `vvar` (the varactors' gate bias for the stack's group-B varactors, 0.85 V nominal, the same tap). `en` high enables `bias`; low turns every current off.

Ports of `bias`, in order: `vdda vss en i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup`.

- `va`: the gate bias of the stack's group-A varactors (design review R13). It comes from the bias
  block's reference, buffered and filtered as `vvar` is, with at most 5 nV/√Hz at 1 MHz, and drives
  only gates through resistors; no tuning node follows vdda. Its level is the stack's choice.
- `stup`: a rail-level flag, high from `en` until the bias block's start-up timer ends (the timer that
  also bypasses `vvar`'s filter) and low afterwards. The stack bypasses its tail filter while it is
  high, so that the tail's current, and the tank's swing, arrive within `osc_start` (R11).

Ports of `stack`, in order: `vdda vss i_vco vctrl vvar va stup b3 b2 b1 b0 tank_p tank_n ctap div_ip
div_in div_qp div_qn`.

## The drawn stack (`layout/stack.tcl`)

The stack is drawn in Magic from the kit's device generators by one Tcl script (`make layout` runs it
and writes `build/layout/stack.gds`; only the script and `docs/img/stack_layout.png` are committed).
Four sections, each a procedure that draws inside its own box and returns its port rectangles, and a
top level that places them and wires them:

- **tail** (102.7 × 134.0 µm): the 1:240 mirror as five rows of 24/1 µm lvt fingers (50, 50, 40 + the
  diode cell, 50, 50) with a dummy at each row end, the boost diodes and XPD among them, the 2500 µm
  filter resistor as one 20-segment field, the start-up switches and both MIMs.
- **core** (78.5 × 139.0 µm): the pair as four 14-finger halves A B B A, common-centroid, mirrored
  about the section's vertical axis, one n-well tied to vt; p-side parts above the pair, their n-side
  twins mirrored below; tank buses on metal4 with the coupling MIMs' top plates on them.
- **bank** (110.0 × 56.2 µm): the 4-bit bank of whole 4.9 µm units (bit N: 2^N units a side, its
  switch of 5 × 2^N fingers on the axis between its p and n groups), the bit inverters, the drain-bias
  resistors and the two injection MIMs.
- **ilfd** (133.1 × 110.1 µm): the two ring stages, each mirror-symmetric about its own axis, the
  bank copy, the loads, the centre-tap MIM; the divider outputs leave on metal4 trunks to the south.
- **top level**: the tank bus is two metal5 lanes in the east channel (tank_p west, tank_n east; the
  sections' metal4 stubs run under them to via4), vss on metal5, vdda on metal4, the band bits on
  metal3 rails in the south channel, ctap on metal5 under the bank to its pin. The coil is not drawn:
  its pi model stays outside the cell, on the pins `tank_p`, `tank_n` (on the lanes) and `ctap`.

Every port of `design/stack.spice` is labelled on metal in the top cell. Magic's extraction
(capacitance only) has 932 devices; `layout/merge_fingers.py` merges the parallel fingers and units
into 234 (the same nets, total widths, junctions and capacitors), and that netlist
(`build/layout/stack_pex.spice`) is what every bench holding the stack simulates (the `stack` cell's
`extracted` key in `signoff/ebepll.toml` and `signoff/stack.toml`).

Sign-off figures of the drawing (`signoff run signoff/stack.toml --only drc,lvs,pex`, 2026-12-21, on
this layout): **area 87 084 µm²** (295.1 × 295.1 µm, `stack.area_um2`) and **6004 fF of wiring
capacitance** in all (`stack.wiring_fF`, the sum of the extracted capacitors, which include the kit
cells' own plate and strip capacitances that the schematic's device models do not hold). LVS matches;
Magic's full rules and the kit's KLayout deck find nothing but the licon.16 marks on the varactor gates
that the kit's Magic tech file gives every cap_var_lvt (a 'tool:' row in `signoff/pending`; the
script's own check stands in, docs/notes/layout-varactor-licon16.md). Extracted capacitance on the
nets that set the band and the divider (each net's sum over its extracted capacitors, fF):

| net | fF | largest parts |
|---|---|---|
| tank_p / tank_n | 266 / 271 | vt 68 (the pair's own strips), the coupling MIMs' plate overlap 38 + 38, tank_n–tank_p 33, bank bit 3's drain 25, vss 24–28, t1g/t2g 18 |
| div_ip / div_in / div_qp / div_qn | 89 / 89 / 90 / 90 | the stage coupling MIM's plate 37, vss 15, the stage's tails 20 |
| t1g / t2g | 70 / 69 | vss 31–32, the injection MIM's plate 18 |
| ctap | 187 | vss 170 (the centre-tap MIM's plates) |
| vt | 1557 | vdda 926 and tg 447 (the mirror's rows and straps), tank_p/n 68 each |

The schematic carried 4.5–9 fF of estimated wire load on these nets; what the drawing moved, and how
the band, the coil and the tail were re-centred for it, is in docs/notes/stack-extracted-shift.md.

## Signals

| net | from → to | level |
|---|---|---|
| `tank_p/n` | stack → outbuf (AC-coupled inside outbuf), stack's ILFD | 4.8–5.0 GHz, DC ≈ V(ctap), ≥ 0.3 V peak each side |
| `div_ip/in` | stack → cml_div2 hi `ckp/ckn` (AC-coupled inside cml_div2) | 2.4–2.5 GHz, DC ≈ 0.4–0.7 V |
| `div_qp/qn` | stack → dummy cml_div2 input (`ibias` at vss: same load, no current) | as above |
| `qp/qn` hi | cml_div2 hi → cml_div2 lo `ckp/ckn` | 1.2–1.25 GHz CML, ≈ 0.4 V single-ended swing below vddd |
| `qp/qn` lo | cml_div2 lo → cml2cmos `inp/inn` | 0.6–0.625 GHz CML |
| `out` | cml2cmos → tspc_div2 `clk` | rail to rail, duty 50 ± 5 % |
| `q` | tspc_div2 → next tspc_div2 `clk`; the last is `fb` | rail to rail, toggles on the rising clk edge |
| `ref_in` | a sky130_fd_sc_hd buffer (bench) → pfd `ref`, lockdet `ref`, tspc_div2 (clk_ref2) | 150–156.25 MHz, rail to rail |
| `fb` | last tspc_div2 → pfd `fb`, lockdet `fb`, tspc_div2 (fb_div2) | rail to rail |
| `up/upb/dn/dnb` | pfd → cpump, lockdet | rail to rail; both pulse 150–300 ps per cycle in lock |
| `vctrl` | cpump ↔ lpf ↔ stack (varactor wells) | 0.35–1.35 V window |
| static bits `b3..b0`, `t2..t0`, `preset`, `pfd_en`, `en`, `boost` | logic → blocks | 0 / vdd through sky130_fd_sc_hd__buf_1 (in `pll_top`) |

The PFD and the dividers act on rising edges. `pfd` with `en` low holds its reset (up = dn = 0).
`cpump` with `preset` high ties `vctrl` to `vpreset` through a switch and steers the pump's current
to its dump node. Trim `t2..t0` = 100 (4) is the nominal, balanced setting. `cpump` with `boost`
high (its last port) switches out half of its `i_cp` diode, so that every source in it carries twice
its current (Icp ≈ 250 µA: 244.9 and 249.2 µA up and down at tt in run AD's model bench, 1.97 and 1.98
times the normal; 1.95–1.99 times at 0.5 and 1.2 V at tt, slow and fast in hand runs of
`benches/loop/pump.sp` of 2026-12-21 at the first cut's 100 µA, schematic); the controller raises
it for 128 clock cycles after each drift-tracking step (docs/notes/logic-tracking-phase-hit.md). In lock the feedback
edge sits a little ahead of the reference, where `pfd` and `cpump` deliver no net charge in a cycle
(−15.2 ps at tt in `make lock` of commit 7ea6911, schematic; the loop bench measures it at each
corner as `t_offset_ps`).

`lockdet` has ports `vddd vss ref fb up dn lk`: `up` is sampled at `ref` delayed by about 1 ns, and
`dn` at `fb` delayed by about 1 ns, each by a kit flip-flop; `lk` is high only when both samples are
low. Sampling both outputs at the reference alone cannot see a feedback edge that leads the
reference: the reset that follows the reference edge clears `dn` before the sample (see
`docs/design-review.md`, case S1).

## Control-voltage window comparator (`vwin`)

Temperature drift at the lock point (design review R12, about −2.3 MHz/K at typical on the first
stack) is tracked while locked: the controller steps the band code when the control voltage nears an
end of its window. `vwin` tells it where vctrl is.

- Ports, in order: `vdda vss en vctrl vhi vlo`.
- `vhi` is high while vctrl > 1.20 V, `vlo` while vctrl < 0.50 V (thresholds within ±5 % over
  corners, a few mV of hysteresis); rail-level outputs to the logic through `pll_top`. With `en` low
  both are low and the block draws no current.
- Its input is gates only (no DC current from vctrl, a few fF) and ignores the tank's ripple on vctrl.
- Why these thresholds: a code step moves the frequency by about one band step (≈ 60 MHz), which
  the loop takes up by moving vctrl 0.2–0.43 V (Kvco 140–290 MHz/V); 0.70 V between the thresholds
  lands the loop well inside the window after a step, with no step back.

`pll_top` ports, in order: `vdda vddd vss ref_in en b3 b2 b1 b0 preset pfd_en t2 t1 t0 boost
clk_out_p clk_out_n fb fb_div2 clk_ref2 lk vctrl vhi vlo`.

## Loads in block benches

A block bench loads each output with the next stage (the real cell once it exists; until then a
capacitor of the next stage's estimated input, named so in the deck) and drives each input through a
real source: the previous stage or a kit buffer, never an ideal edge straight onto a gate.

| output | next stage and load |
|---|---|
| `tank_p/n` | outbuf input + the ILFD (inside) + `cw_tank` 30 µm |
| `div_ip/in`, `div_qp/qn` | one cml_div2 input each + 80 µm of wire |
| cml_div2 hi `qp/qn` | cml_div2 lo input |
| cml_div2 lo `qp/qn` | cml2cmos input |
| cml2cmos `out` | tspc_div2 `clk` |
| tspc_div2 `q` (fb) | pfd `fb` + lockdet `fb` + tspc_div2 `clk` + 150 µm of wire |
| outbuf `outp/outn` | 200 fF across outp–outn (the converter's differential clock input) |
| cpump `vctrl` | lpf + the stack's varactor wells |

## Logic (`pll_ctrl`)

`rtl/pll_ctrl.sv`; its states, counts and register map are in the comment block at the top of the
file. Its rules, besides the plan's sequencer, search, counter and registers:

- Lock on phase: `lk` counts as clean only when `lockdet`'s two samples (up at the delayed reference,
  dn at the delayed feedback) were both low; lock after 64 consecutive clean cycles, counted only
  while `vhi` and `vlo` are both low (a railed loop never qualifies). The cocotb bench models both
  samples, so that a feedback edge leading the reference reads unclean (case S1).
- Lost reference (case S2): the fb-domain watchdog that forces `lock` low also clears the lock
  qualification (the clean-cycle count and the LOCKED state) asynchronously. When the reference
  returns, the sequencer leaves LOCKED for reacquisition, and `lock` rises only after 64 new clean
  cycles. The cocotb bench runs this sequence: lock, stop the reference, let vctrl fall, restart it,
  and checks that `lock` stays low until the new 64 clean cycles.
- Ports: `clk` (clk_ref2), `rst_n`, `fb_clk` (fb_div2), `lk`, `vhi`, `vlo`, `reg_addr[3:0]`,
  `reg_wdata[7:0]`, `reg_we`, `reg_rdata[7:0]` (synchronous to `clk`), `en`, `band[3:0]`, `preset`,
  `pfd_en`, `cp_trim[2:0]`, `boost`, `lock`, `cal_fail`. Inputs from the analog side (`lk`, `vhi`, `vlo`) are
  synchronised; every output leaves through a flop.
- Drift tracking (R12): in LOCKED, `vhi` held for a number of clock cycles steps the code down by
  one (a higher band: the frequency falls as the code rises), `vlo` steps it up; the next step waits
  until the loop has settled. Each step raises `boost` (the pump at twice its current) for 128
  clock cycles, which cuts the step's phase hit by about a third; the hit is measured in the model.
