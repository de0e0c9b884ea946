# Jitter budget: how it is made, what it leaves out, what the block benches saw at tt

**What.** `model/jitter.py` gives the output's single-sideband phase noise from each source through
its own transfer of the sampled loop L(z) (model/loop.py, with the measured loop delay: design
review R14) and integrates it from 10 kHz to 40 MHz (sigma_phi^2 = 2 * integral of L(f) df,
sigma_t = sigma_phi / (2 pi f_out)); the reference is taken as clean. The model bench measures the
blocks at the 5.00 GHz lock point of its own run (`benches/blocknoise.py`, jobs beside its other
jobs) and prints `jitter_rms_ps` with each share `jitter_<source>_ps`. Every figure is a model
estimate from block `.noise`: ngspice's devices are silent in a transient, and no jitter is read
from one.

| source | measured as | to the output |
|---|---|---|
| osc | benches/oscnoise.py's free-running L(f), every term but vctrl (counted as R1's and the pump's) and vdda (outside the IP) | \|1/(1+L)\|^2 |
| pump | noise_pump.sp: the short-circuit noise current into vctrl, up and dn both on at the lock point's vctrl, gated by the on time d = (t_rst + \|t_offset\|) / T | (2 pi / Icp)^2 N^2 \|L/(1+L)\|^2 |
| div | noise_edges.sp, noise_pfd.sp: each divider stage's and the detector's output noise at its crossing over its slew, white an edge | (2 pi f_out)^2 \|L/(1+L)\|^2 |
| r1 | 4 k T R1, R1 from lpf_ac.sp, T the corner's | through C2 / (R1, C1, C2) to vctrl, Kvco / f, \|1/(1+L)\|^2 |
| buf | noise_outbuf.sp: outbuf's output noise at its crossing over its slew, white an edge | unfiltered |

**Operating points at a crossing.** `.noise` needs a DC point, and a divider's output crosses only
in motion. Each deck holds the stage's input where its output sits at its crossing, so that each
`.noise` is that stage's own: the CML dividers' clock gates held (through 1 MH, only in the
operating point) with the master transparent and the slave's outputs shorted, so that the
master's output is at zero by symmetry; an inverter's input held by a servo (an ideal gain behind
an LC low-pass at 0.16 mHz, which makes no noise and is an AC ground from 1 kHz up) that puts its
output at vdd/2. cml2cmos is three nodes: x (its mirrors' node into the first inverter, the gates
servoed so that x sits at that inverter's threshold), y and out. The slews come from the same
run's own transients: the chain deck (corner.chain_delay), cml2cmos replayed on that deck's
lo-divider output (noise_c2c.sp), the static-offset deck (corner.static_offset) for the detector,
and outbuf driven by the tank's swing at the lock point (noise_outbuf.sp). Each edge is the one that
makes the feedback's rising edge or the pump's charge.

**The pump's duty.** The pump passes its noise to vctrl only while on. For a rectangular gate of
duty d the mean density is sum_k (d sinc(k d))^2 S_on(|f - k f_ref|): d S_on for white noise, d^2
S_on for noise slower than the reference (one pulse's charge is i_n t_on). The on-state density at
tt is 47 pA/sqrt(Hz) at 10 kHz and 17.6 at 1 MHz, a slow part that falls away by ~30 MHz, and ~7
pA/sqrt(Hz) from 100 MHz to 10 GHz (run jit_tt2): the plain d S_on would count the slow part 1/d = 29 times
over. Both are printed: the gated form in `jitter_pump_ps`, the plain one in `jitter_bound_ps`.

**What the budget gave at tt, 27 C** (model bench run jit_tt4, `signoff sim signoff/ebepll.toml
model --corner tt --out build/jit_tt4`, 2026-12-22, with benches/oscnoise.py and measure/isf.py of
the phase-noise bench's commit c5fcf1d in the tree; the 5.00 GHz lock point at code 8, 0.984 V,
Kvco 173 MHz/V, 1.141 pF on vctrl, Icp 100.2 uA, 858 ps of loop delay; extracted stack, other cells
schematic; model estimate from block `.noise`). Runs jit_tt2 and jit_tt3 gave the same shares but
the oscillator's (jit_tt2 with a local stand-in for that module, its total not quoted; jit_tt3
without it, no total printed):

| share (ps rms, 10 kHz-40 MHz) | figure | budget (architecture) |
|---|---|---|
| oscillator (`jitter_osc_ps`): free-running -115.3 dBc/Hz at 1 MHz (tank, tail, vvar, va) | 0.080 | 0.25 |
| pump (`jitter_pump_ps`), duty 0.0348 | 0.209 | 0.5 |
| dividers and the detector's edges (`jitter_div_ps`) | 0.260 | 0.4 |
| R1, 26.43 kOhm at 27 C (`jitter_r1_ps`) | 0.097 | 0.2 |
| output buffer (`jitter_buf_ps`) | 0.038 | — |
| **total (`jitter_rms_ps`)** | **0.358** | 0.75; row 1.5, stretch 1.2 |
| bound (`jitter_bound_ps`) | 0.679 | |

The output's phase noise is -107 to -109 dBc/Hz in band (pump and edges about equal), -106.8
dBc/Hz at 1 MHz with the loop's peaking, and -137 dBc/Hz at 40 MHz (the buffer's floor):
docs/img/jitter_pn_tt.png.

Per edge (fs rms): cml_div2 hi 103, lo 165; cml2cmos x 945, y 138, out 106; tspc_div2 138 and 347
(the feedback, 8.7 V/ns); the detector's up 59, upb 76, dn 73, dnb 69; 1058 fs a comparison in
all. cml2cmos's x carries 80 % of that variance: it ramps at 8.0 V/ns (its
push and pull mirrors charge the first inverter's gate) with 7.5 mV rms of noise at the
threshold, half of it below 100 MHz, its pair's and mirrors' flicker. It is the lever if the
dividers' share is ever short: more current in the mirrors or a smaller first inverter. The output
buffer: 2.8 mV rms at its crossing, 9.4 V/ns, 297 fs an edge.

**Bounds** (`jitter_bound_ps`, printed beside, 0.679 ps in run jit_tt4): the pump's density simply
times the duty (0.468 ps), and each edge's noise voltage read at its crossings rather than spread
white over f_ref / 2, which keeps its slow part in band (dividers and detector 0.440 ps, the
buffer's rising edges 0.181 ps). A static point at a high-gain crossing overstates that slow part (the inverter's static gain
multiplies its flicker, which a fast edge does not), and a slow noise on the buffer's balanced
output moves its rising and falling crossings apart rather than the fundamental's phase: the budget
keeps the white form, as the architecture does, and prints the bound.

**Cost at tt** (run jit_tt4): the block decks 40 s of ngspice beside the bench's other jobs (four
decks of one operating point and 13 .noise sweeps, two transients of 25 004 and 15 008 steps), the
oscillator's term 4.1 min wall alone at the end, two processes (two ISF transients at 1 ps, 159 and
167 s; the sensitivities, 39 736 steps, 61 s; 16 .noise decks of ~5 s): the bench 10.2 min wall,
against 6.1 min without the budget (run jit_tt0, a less loaded machine).

Without benches/oscnoise.py in the tree the bench prints the other shares and no `jitter_rms_ps`
(run jit_tt3): the row reads no value and the bench's other figures stand.

**Left out.** The ILFD's own edges: an injection-locked ring whose phase follows the tank's within
its locking range (its devices' noise on the tank is the oscillator's); the tspc_div2's and the
detector's dynamic inner nodes, which have no static point at their crossing; the pump's noise with
both outputs off; the oscillator's noise above f_ref / 2 folded by the sampling; the reference.
