* stack: current-reuse core of ebepll. PMOS LC oscillator on top, two-stage ring divide-by-2 (ILFD,
* quadrature outputs) below, both on one current.
*
*   vdda -> PMOS tail (1:240 mirror of i_vco) -> vt -> cross-coupled pfet_01v8_lvt pair -> tank_p/tank_n
*   -> coil (outside the cell: design/coil.spice) -> centre tap ctap -> ring loads -> ring pairs
*   -> tail switches (gates AC-coupled to tank_p / tank_n) -> vss
*
* Tuning: varactors AC-coupled to the tank, gates biased (vvar and va, from the bias block), wells on vctrl:
* higher vctrl, higher frequency. Bank: 4-bit binary cap_mim_m3_1 bank, one differential
* nfet_01v8_lvt switch a bit.
* Code sense: a bit at 1 closes its switch and adds capacitance, so code 0 (b3..b0 = 0000) is the
* HIGHEST frequency and code 15 the lowest; the frequency falls as the code rises.
* The ring's loads carry a scaled copy of the bank on the same bits, so its centre follows the code.
* b3..b0 are 0/vdda logic levels; each bit has a small inverter whose output biases that bit's switch
* drains (high when the switch is open, low when it is closed), in both banks.
*
* Ports: vdda vss i_vco vctrl vvar va stup b3 b2 b1 b0 tank_p tank_n ctap div_ip div_in div_qp div_qn
*   i_vco  : the bias block sinks ~27 uA at tt (20-38 uA over corners and temperature, rising with
*            temperature) from the PMOS diode here, ~8x that while stup is high
*   vctrl  : 0.35-1.35 V window, varactor wells (plus ~1 fF/unit of well to substrate)
*   vvar   : 0.85 V, varactor gates of group B through resistors only: no DC current
*   va     : ~1.46 V from the bias block (its reference, buffered and filtered), group A's gates, no DC
*   stup   : the bias block's start-up flag, high from en until its timer ends: bypasses the tail filter
*            and switches in the 7 boost diodes
*   ctap   : coil centre tap, ~0.80 V at tt; settles where the ring sinks the oscillator's current
*   div_ip/in (stage 1, I) and div_qp/qn (stage 2, Q): 2.1-3.1 GHz, DC 0.45-0.64 V over the corners
*   (0.54 V at tt), 0.60-0.67 Vppd (div_ip - div_in) on every code at 0.85 V at ff, 1.89 V, 125 C and
*   at ss, 1.71 V, -40 C (extracted stack: operating points and chain transients,
*   docs/notes/ring-load-drop-fast-hot.md)
* Drawn: layout/stack.tcl (Magic, the kit's device generators; `make layout`). This schematic is the
* LVS reference; every bench that holds the stack simulates the extracted netlist
* (build/layout/stack_pex.spice), so the cell carries no estimated wire loads of its own. What the
* drawing moved: docs/notes/stack-extracted-shift.md.
.subckt stack vdda vss i_vco vctrl vvar va stup b3 b2 b1 b0 tank_p tank_n ctap div_ip div_in div_qp div_qn

*** tail current: PMOS mirror, 1 : 240, from i_vco, which rises with temperature (design/bias.spice;
* why: docs/notes/stack-slow-swing.md). At ss, -40 C the swing is set by the current alone; at 125 C
* the pair's gm falls and the tank's loss grows, so the tail gives ~1.5x more there than at -40 C
* (~5.5 mA at tt, 27 C). Unit 24/1 um, lvt: W/L = 24 for a low saturation voltage, L = 1 um for its
* output resistance: with ~0.3 V across the tail at ss, 1.71 V a 12/0.75 um unit lost ~11 % of the
* mirrored current, 24/1 ~6 % (docs/notes/stack-tail-clm.md)
* diode: 24 uA at ~0.6 V source-gate at tt (inside the bias block's 0.6-1.1 V compliance)
XPD i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* start-up (R11): while stup is high the bias block sinks 8x i_vco and 7 more copies of the diode share
* it, so the tail's ratio holds while ~190 uA slews the tail gate (~30-47 pF) in ~0.2 us instead of
* ~1.5 us. The copies' gates are on i_vco and their drains reach it through a switch (pfet_01v8 w 10 l
* 0.15, gate stupbd), so the switch's drop only takes their Vds: switched at their sources instead, its
* ~60 mV came off their Vsg and the main diode took 3x its share (docs/notes/stack-boost-diodes.md).
* The switch opens ~15 ns after the filter's bypass, as the bias block's extra sink does
XPDB dbd i_vco vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=7
XSDB dbd stupbd i_vco vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* stupbd: stupb delayed ~15 ns (res_high_po 0.35 x 20 um, ~19 kOhm, into a 20 x 20 um MIM)
XRSD stupb stupbd vss sky130_fd_pr__res_high_po_0p35 l=20
XCSD stupbd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* tail filter (R13): 2.3 MOhm (10 x 250 um of res_high_po 0.35) into the tail's gate (~30 pF in
* saturation) and 1.27 pF of MIM: corner ~2 kHz. At 1 MHz its noise on the tail gate is ~0.4 nV/rtHz,
* ~20 pA/rtHz of tail current, and the bias block's ~9 pA/rtHz (benches/stack_tailnoise.sp; half the
* resistance gave 0.79 nV/rtHz and 41 pA/rtHz at tt)
XRF1 i_vco f1 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF5 f4 f5 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF6 f5 f6 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF7 f6 f7 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF8 f7 f8 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF9 f8 f9 vss sky130_fd_pr__res_high_po_0p35 l=250
XRF10 f9 tg vss sky130_fd_pr__res_high_po_0p35 l=250
XCF tg vdda sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* filter bypass while stup is high (R11): lvt pfet w 20 l 0.35 (~0.4 kOhm at Vsg ~1.2 V: ~20 ns with
* the tail's gate; w 4 gave ~0.1 us), gate on stup's inverse; it opens before the boost ends, so the
* boost's end does not reach the tail gate; opening leaves < 1 mV on it
XSF i_vco stupb tg vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XIPS stupb stup vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINS stupb stup vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail: 240 copies of the diode
XPT vt tg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=240

*** oscillator core: cross-coupled pfet_01v8_lvt, bodies on the common source (no body effect on headroom)
* W = 280 um at L = 0.35 um (~10 uA/um at 2.8 mA a side, tt). Start-up margin, -gm/2 over the tank's
* loss on the lowest code that reaches 4.80 GHz (benches/stack_margin.sp at 1.35 V, schematic,
* 2026-12-21): 1.75 at tt (code 10), 1.40 at ss, 125 C (code 8), 1.52 at ss, -40 C (code 14), 1.65 at
* ff, 125 C (code 5). The pair's capacitance (~40 % of the tank's, scaled from the review's 45 % at
* 310 um: an estimate) grows with its current and swing (-50 to -75 MHz/mA at 125 C): 310 um put the
* band's top under 5.0 GHz at ff, 125 C with the larger tail, and the tail's current makes up the gm
* (docs/notes/stack-fast-hot-band-top.md, stack-reach-slow-hot.md)
XM1 tank_p tank_n vt vt sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
XM2 tank_n tank_p vt vt sky130_fd_pr__pfet_01v8_lvt w=280 l=0.35 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7

*** varactors: two groups, each AC-coupled to the tank through MIM, gates biased through res_high_po,
* wells on vctrl (R3). Group B's gates sit at vvar (0.85 V from the bias block), group A's at va
* (1.49 V from the bias block, R13): their C-V steps fall near vctrl = 0.55 V and 1.2 V,
* so Kvco stays within ~1.3:1 across the 0.35-1.35 V window. vvar carries no DC current (gates only).
* coupling: 20 x 20 um MIM (0.81 pF), ~4x the group's largest C
XCVAP tank_p gap sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVAN tank_n gan sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVBP tank_p gbp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCVBN tank_n gbn sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* units of w = 3, l = 0.18 um: short gates for Q (~6 mid-step), ~2.1-5.8 fF each. Group B (40 a side)
* sets the reach below vpreset, group A (46 a side) the reach above it: with 36 each the low codes
* reached only 78-79 MHz under their 0.85 V frequency at ff, and at ss, 125 C, where the swing (and
* with it the pair's capacitance) grows toward high vctrl, only 69 MHz above it
* (docs/notes/stack-reach-low-codes.md, stack-reach-slow-hot.md)
XVAP gap vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 m=46
XVAN gan vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 m=46
XVBP gbp vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 m=40
XVBN gbn vctrl vss sky130_fd_pr__cap_var_lvt w=3 l=0.18 m=40
* gate bias: 8.1 kOhm (settles in ~10 ns), ~14 kOhm of loss a side seen from the tank
XRVAP gap va vss sky130_fd_pr__res_high_po_0p69 l=16
XRVAN gan va vss sky130_fd_pr__res_high_po_0p69 l=16
XRVBP gbp vvar vss sky130_fd_pr__res_high_po_0p69 l=16
XRVBN gbn vvar vss sky130_fd_pr__res_high_po_0p69 l=16
* va decoupling inside the cell: 1.6 pF against the gates' 2f kick-back (the bias block filters va)
XCDA va vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* vvar decoupling inside the cell: 1.6 pF against the gates' 2f kick-back
XCDB vvar vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

*** bit inverters: bbN = not bN, biases the switch drains of bit N in both banks (static, minimum size)
XIP0 bb0 b0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN0 bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP1 bb1 b1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN1 bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP2 bb2 b2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN2 bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIP3 bb3 b3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIN3 bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

*** oscillator bank: per bit, MIM - differential switch - MIM across the tank; m = 2^N copies of the unit
* unit MIM 4.9 x 4.9 um (51 fF a side): ~62 MHz a step near 5 GHz (15 steps, with the varactors'
* +-100 MHz, cover 4.48-5.58 GHz at tt, 27 C: vco bench, run vco_tt_27_c14, schematic, 2026-12-21)
XCB0P tank_p d0p sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
XCB0N tank_n d0n sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
* unit switch 20 um: Ron ~37 Ohm, Q ~34 at 5 GHz when closed (~20 at ss, 125 C); off, ~9 fF a side remain
XSB0 d0p b0 d0n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XCB1P tank_p d1p sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 m=2
XCB1N tank_n d1n sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 m=2
XSB1 d1p b1 d1n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 m=2
XCB2P tank_p d2p sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 m=4
XCB2N tank_n d2n sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 m=4
XSB2 d2p b2 d2n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 m=4
XCB3P tank_p d3p sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 m=8
XCB3N tank_n d3n sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 m=8
XSB3 d3p b3 d3n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 m=8
* drain bias: 28.8 kOhm to the bit's inverse (open: drains high, junctions reverse-biased, Vgs = -vdda;
* closed: drains at 0 V, Vgs = vdda); high enough to cost the tank < 1 % of its Q
XRB0P d0p bb0 vss sky130_fd_pr__res_high_po_0p69 l=60
XRB0N d0n bb0 vss sky130_fd_pr__res_high_po_0p69 l=60
XRB1P d1p bb1 vss sky130_fd_pr__res_high_po_0p69 l=60
XRB1N d1n bb1 vss sky130_fd_pr__res_high_po_0p69 l=60
XRB2P d2p bb2 vss sky130_fd_pr__res_high_po_0p69 l=60
XRB2N d2n bb2 vss sky130_fd_pr__res_high_po_0p69 l=60
XRB3P d3p bb3 vss sky130_fd_pr__res_high_po_0p69 l=60
XRB3N d3n bb3 vss sky130_fd_pr__res_high_po_0p69 l=60

*** centre tap: 2.5 pF of MIM to vss holds ctap quiet against the ring's 2f current
XCT ctap vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2

*** ring ILFD: two clocked latches in a ring (stage 1 = I, stage 2 = Q; Q -> I crossed: the one inversion).
* Each stage has an input pair on a tail switch driven by one tank side and a cross-coupled pair on a
* switch driven by the other side (stage 1 tracks on tank_p, stage 2 on tank_n), so one stage tracks
* while the other holds: tail injection that keeps the ring's state through the whole cycle (with the
* first 20 x 20 um injection capacitors the stack divided at every corner wherever the tank swung more
* than ~0.16 V a side; not measured again at 14 x 14 um). Tails go to vss; ctap feeds the loads.
* tail switches: 70 um each, Vds ~0.08 V at 2 mA when on; gates AC-coupled to the tank, biased at ctap
XT1 s1 t1g vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
XT1B s1b t2g vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
XT2 s2 t2g vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
XT2B s2b t1g vss vss sky130_fd_pr__nfet_01v8_lvt w=70 l=0.15 nf=7 ad=11.6 as=11.6 pd=82.32 ps=82.32
* stage 1 input pair (tail on tank_p): 50 um, ~10 uA/um at Vgs ~0.65 V (R8: gates biased at ctap)
XI1A div_in g1p s1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XI1B div_ip g1n s1 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
* stage 1 cross-coupled pair (tail on tank_n): 60 um, loop gain > 1 with the 300 Ohm loads down to
* ff, 125 C (50/50 um fell below 1 there)
XL1A div_in g2p s1b vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XL1B div_ip g2n s1b vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* stage 2: the same sizes, input pair on tank_n, cross-coupled pair on tank_p
XI2A div_qn g2p s2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XI2B div_qp g2n s2 vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
XL2A div_qn g1n s2b vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XL2B div_qp g1p s2b vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* loads to ctap: ~173 Ohm (res_high_po 5.73 x 1.8 um). Each carries about a quarter of the stack's
* current, which is largest at ff, 1.89 V, 125 C (9.0 mA): there the drop is 0.35 V and the pairs keep
* ~0.32 V of Vds; 0.26 V at tt (6.1 mA). 245 Ohm (5.73 x 3 um) dropped 0.49 V there: the pairs sat at
* 0.21 V of Vds against ~0.19 V of Vdsat, the ring swung 0.19 Vppd and the CML divider stopped
* following it (operating points and chain transients of the extracted stack, 2026-12-23:
* docs/notes/ring-load-drop-fast-hot.md; 300 Ohm before: stack-ilfd-fast-hot-current.md)
XRL1P ctap div_ip vss sky130_fd_pr__res_high_po_5p73 l=1.8
XRL1N ctap div_in vss sky130_fd_pr__res_high_po_5p73 l=1.8
XRL2P ctap div_qp vss sky130_fd_pr__res_high_po_5p73 l=1.8
XRL2N ctap div_qn vss sky130_fd_pr__res_high_po_5p73 l=1.8
*** injection: 14 x 14 um MIM (~0.40 pF) from each tank node to its two tail gates (~0.2 pF): the gates
* see 68 % of the swing at tt (code 6, 0.85 V), 62 % at ff, 125 C (code 8, 0.35 V). The series pair is
* fixed capacitance on the tank: 20 x 20 um (0.81 pF; 81 % and 78 %) left the band's top at 5.090 GHz
* at ff, 125 C; 12 x 12 um (61 % and 55 %) gave 5.152 GHz there, but the ring then stayed in its
* symmetric state on codes 8-9 at 0.35 V at ff, 125 C; 14 x 14 um: 5.130 GHz, every point divides
* (vco and ilfd benches and run-folder decks of their circuit, schematic, 2026-12-21;
* docs/notes/ilfd-high-fast-hot.md attempts 2 and 3, stack-ilfd-injection-weak.md)
XCI1 tank_p t1g sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCI2 tank_n t2g sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* tail-gate bias at ctap: 8.1 kOhm (time constant ~5 ns with the 14 x 14 um coupling and the gates);
* seen from the tank, ~8.1 kOhm over the coupling ratio squared, ~18 kOhm of loss a side (estimate)
XRI1 t1g ctap vss sky130_fd_pr__res_high_po_0p69 l=16
XRI2 t2g ctap vss sky130_fd_pr__res_high_po_0p69 l=16
*** stage-to-stage AC coupling: 20 x 20 um MIM (0.81 pF) into ~0.14 pF of gates keeps ~85 % of the swing
* (12 x 12 um kept 63 % and the ring would not oscillate)
XCC1 div_ip g2p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC2 div_in g2n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC3 div_qn g1p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCC4 div_qp g1n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* ring gate bias at ctap (R8: Vgs ~ ctap - 0.08 V): 8.1 kOhm, 27x the 300 Ohm loads; settles in ~8 ns
XRG1P g1p ctap vss sky130_fd_pr__res_high_po_0p69 l=16
XRG1N g1n ctap vss sky130_fd_pr__res_high_po_0p69 l=16
XRG2P g2p ctap vss sky130_fd_pr__res_high_po_0p69 l=16
XRG2N g2n ctap vss sky130_fd_pr__res_high_po_0p69 l=16

*** ILFD bank copy: per stage and bit, MIM - differential switch - MIM across the stage's outputs
* unit MIM 1.5 x 1.5 um (5.4 fF a side) and a 1 um switch; m = 2^N as in the oscillator's bank: the
* ring's self-oscillation (no clock, tt; first sizing, 300 Ohm loads) falls 2.66 -> 2.08 GHz from code 0
* to 15 as the oscillator falls 5.52 -> 4.57 GHz, its centre ~5-9 % below half the oscillator's
* frequency. With the 20 x 20 um injection it divided by exactly 2 over 300 divided periods at
* 4.55-5.23 GHz, ten ends of codes that cover 4.70-5.10 GHz at tt, slow and fast, each at -40 and
* 125 C (run-folder runs, schematic, 2026-12-21); at 14 x 14 um: the ilfd bench (signoff/ebepll.toml)
XCR10P div_ip r10p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCR10N div_in r10n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XSR10 r10p b0 r10n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR11P div_ip r11p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XCR11N div_in r11n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XSR11 r11p b1 r11n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XCR12P div_ip r12p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XCR12N div_in r12n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XSR12 r12p b2 r12n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XCR13P div_ip r13p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XCR13N div_in r13n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XSR13 r13p b3 r13n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XCR20P div_qp r20p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XCR20N div_qn r20n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5
XSR20 r20p b0 r20n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR21P div_qp r21p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XCR21N div_qn r21n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2
XSR21 r21p b1 r21n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XCR22P div_qp r22p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XCR22N div_qn r22n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4
XSR22 r22p b2 r22n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XCR23P div_qp r23p sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XCR23N div_qn r23n sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8
XSR23 r23p b3 r23n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
* drain bias of the copy's switches, as in the oscillator's bank (28.8 kOhm to the bit's inverse)
XRR10P r10p bb0 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR10N r10n bb0 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR11P r11p bb1 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR11N r11n bb1 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR12P r12p bb2 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR12N r12n bb2 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR13P r13p bb3 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR13N r13n bb3 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR20P r20p bb0 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR20N r20n bb0 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR21P r21p bb1 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR21N r21n bb1 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR22P r22p bb2 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR22N r22n bb2 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR23P r23p bb3 vss sky130_fd_pr__res_high_po_0p69 l=60
XRR23N r23n bb3 vss sky130_fd_pr__res_high_po_0p69 l=60

.ends stack
