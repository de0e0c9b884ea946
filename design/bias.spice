* bias: self-biased V/R current reference of ebepll (Banba-type sum of VBE/R and dVBE/R).
* Core: Q1 (1x) and Q2 (8x) vertical PNPs, each branch shunted by Ra = 5 Ru, Q2 in series with
* Rb = Ru/2, where Ru is a unit of the loop filter's R1 (res_high_po, w 0.69). An OTA forces
* V(na) = V(nb), so each branch carries Ib = (VBE + (Ra/Rb) VT ln 8)/Ra = Vflat/Ra with
* Ra/Rb = 10 = |dVBE/dT| / (k/q ln 8): Vflat ~ 1.26 V, Ib ~ 9.4 uA at tt. Core resistors are R1's
* width at l 55.9 (1.6 % longer than R1) to put Ib, and so every output, on its nominal at tt.
* Every output is a mirror of Ib, so I ~ 1/R_high_po and Icp*R1 is a ratio of like resistors times Vflat.
* Unit current u = Ib/3 ~ 3.2 uA: PMOS unit pfet_01v8_lvt w=4 l=4 (m = number of units; l 4 rather
* than 2 halves the mirror's mismatch in the kit's tt_mm runs), NMOS unit nfet_01v8 w=2.4 l=2.
* Outputs: i_div_hi, i_c2c, i_buf source 8u (~25 uA) and i_cp 10u (~31 uA) into NMOS diodes; i_div_lo sources 4u;
* i_vco sinks 16u - 10c (c = VBE/Ra/2, ~27 uA at tt (x 1.11, below), rising with temperature) from a PMOS diode, 8x that
* while stup is high. vvar and vpreset (both 0.85 V) are I*R taps on a res_high_po
* string fed by 4u, each buffered by a unity-gain OTA; vvar is then low-passed (~18 kHz).
* Start-up: a comparator releases the start-up pull-down on the mirror gate only once the string top
* ns (= 0.9 Ib Ra) exceeds V(na): true on the wanted point (ns 1.12 V > VBE <= 0.83 V), false at zero
* current and in the low-current state where the PNPs are off and Ra alone carries Ib (ns = 0.9 V(na)).
* en high enables; en low pulls the mirror gate to vdda and the NMOS reference to vss.
* va (the stack's group-A varactor gates, design review R13): the same 0.85 V tap amplified by 7/4 in a
* non-inverting OTA (1.49 V whatever the supply), then low-passed as vvar is. stup: high from en until
* the timer that bypasses vvar's and va's filters runs out, low with en low (the stack bypasses its
* tail filter while it is high).
* Ports: vdda vss en i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup
.subckt bias vdda vss en i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup

* ---- enable logic ----
* minimum inverter: en -> enb, drives six small gates only
XPi enb en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* en low: mirror gate pg to vdda (all PMOS outputs off); 1 um pulls ~8 pF of gates up in < 100 ns
XPoff pg en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* en low: NMOS reference nd to vss (i_vco and every OTA tail off)
XNoff nd enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- bandgap core ----
* Q1: one 3.4 um PNP, ~4 uA (dVBE/Rb); collector and base on vss (substrate PNP)
XQ1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
* Q2: eight in parallel (3x3 array around Q1): dVBE = VT ln 8 = 54 mV at 27 C
XQ2 vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
* Rb = Ru/2: two R1-width units in parallel, written out (the kit's resistor ignores m=): ~4.1 uA
XRb1 nb nq vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRb2 nb nq vss sky130_fd_pr__res_high_po_0p69 l=55.9
* Ra = 5 Ru on each side (R1-width units in series): Ra/Rb = 10 cancels VBE's -1.8 mV/K
XRa1 na a1 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRa2 a1 a2 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRa3 a2 a3 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRa4 a3 a4 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRa5 a4 vss vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRc1 nb c1 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRc2 c1 c2 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRc3 c2 c3 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRc4 c3 c4 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRc5 c4 vss vss sky130_fd_pr__res_high_po_0p69 l=55.9
* core mirror: 3 units each (Ib); lvt so that pg stays >= 0.75 V at ss, 1.71 V, -40 C
XMa na pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XMb nb pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3

* ---- core OTA: pg = A (V(nb) - V(na)); nb is the higher-impedance node, so the loop is negative ----
* input pair lvt w=40 l=2: weak inversion at ~6 uA; the low Vgs leaves the tail >= 0.12 V with the
* inputs at VBE ~0.54 V at 125 C, and the large area keeps the random offset near 1 mV
XMo1 od nb ot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XMo2 pg na ot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* loads: 2 PMOS units each, at the mirror's current density, so od sits at pg and the pair sees equal
* drain voltages (no systematic offset)
XMl1 od od vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMl2 pg od vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* tail: four NMOS units (4u, 2u a side): slews pg's ~8 pF back after the start-up pull-down lets go
XMt ot nd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=4
* dominant pole on pg (with ~7 pF of mirror gates): 20 x 20 um MIM to vdda, also holds Vsg on supply steps
XCpg pg vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* pg runs along the ~100 um row of output mirrors: ~100 um at 0.15 fF/um
cw_pg pg vss 15f

* ---- outputs ----
* 8 units (8/3 Ib ~ 25 uA) each, sourced into the blocks' NMOS diodes
XMdh i_div_hi pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XMc2 i_c2c pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XMbf i_buf pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
* i_cp: 10 units (~31 uA), 1.25x the others: the pump runs at the 1.25x impedance level (design/lpf.spice)
XMcp i_cp pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
* 4 units (12.5 uA): the second cml_div2 runs at half current
XMdl i_div_lo pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* NMOS reference: 4 units into a 4-unit NMOS diode (nd ~0.75 V)
XMr nd pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XNd nd nd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=4
* nd feeds the OTA tails and i_vco across the block: ~60 um
cw_nd nd vss 9f
* ---- i_vco: a current that rises with temperature (the stack's tail, docs/notes/stack-slow-swing.md) ----
* The oscillator's pair loses gm when hot while at -40 C its swing is set by the current alone, so the
* stack wants ~1.4x more current at 125 C than at -40 C. i_vco = 16 u - 10 c, where u = Ib/3 (flat)
* and c = Ic/2, Ic = VBE/Ra (falls ~1.8 mV/K): before the 1.11 scaling of XNv below, 24.2 uA at tt,
* 27 C; 17.7 uA at ss, -40 C; 25.8 uA at ss, 125 C; 33.8 uA at ff, 125 C (operating points,
* schematic, 2026-12-21; all ~1/R, ratios of like resistors). 16 - 9 left the stack short of swing
* at ss, 125 C for the same tt current (docs/notes/stack-low-vctrl-swing.md). Built as a difference
* at node ix, delivered by an NMOS diode there, then mirrored 1.11:1 to i_vco (8 units) and, while
* stup is high, 7:1 more (56 units)
* for the stack's start-up (the stack switches in 7 more diodes at the same time: same tail ratio).
* Ic: a copy of the core's V/R loop: an OTA forces nc = na (VBE of Q1), a PMOS (gate pc) drives Rc.
XMc nc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* Rc = Ra: five R1-width units in series (Ic = V(na)/Ra, ~5.3 uA at tt)
XRe1 nc e1 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRe2 e1 e2 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRe3 e2 e3 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRe4 e3 e4 vss sky130_fd_pr__res_high_po_0p69 l=55.9
XRe5 e4 vss vss sky130_fd_pr__res_high_po_0p69 l=55.9
* its OTA: pc = A (V(nc) - V(na)), as the core's; a small lvt pair (w 8 l 1, ~0.07 pF) keeps the pole
* at nc (Rc into the pair's gates) near 10 MHz, and one NMOS unit of tail (~3 uA) keeps the loop's
* crossing at ~3 MHz with ~10 pF on pc
XMp1 oc2 nc ot2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMp2 pc na ot2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMq1 oc2 oc2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMq2 pc oc2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XMt2 ot2 nd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
* dominant pole on pc: a pfet_01v8 gate (3 x 20 x 20 um, ~10 pF, inverted at pc ~1 V) to vdda, with
* ~1.5 pF of mirror gates
XCpc vdda pc vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=3
* en low: pc to vdda (every c copy off)
XPoffc pc en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* start-up: pc held on pg while the core's start-up pull-down is on (ys high); it is released within
* ~15 mV of its own point. Left to itself the OTA's 3 uA slews pc's ~11 pF from vdda in ~3 us, and
* i_vco (16 u - 10 c) ran at 2x until then (docs/notes/bias-ctat-loop-start.md)
* (an lvt transmission gate, w 4 l 0.35 a half, on ys and yb: at ~1 V and ss, -40 C a regular-Vt nfet
* or pfet is nearly off, and pc lagged pg by ~0.4 V when ys fell)
XNpc pc ys pg vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPpc pc yb pg vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 c: PMOS copies into an NMOS diode, mirrored 1:1 as a sink on ix
XMcc nn pc vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
XNn nn nn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=10
XNnm ix nn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=10
* 16 u sourced into ix
XMx ix pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
* the difference into an 8-unit NMOS diode (~3.3 uA a unit at tt)
XNx ix ix vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=8
* i_vco sinks 8 units from the stack's PMOS diode, each 2.67 um wide against the diode's 2.4 um
* (+11 %): the extracted stack needs a 0.98 nH coil, whose lower tank resistance left the tank at ss,
* -40 C short of its 0.3 V swing on the original current and, at ss, 125 C, the bank's high codes
* without oscillation (x 1.09: code 12 at 0.85 V did not oscillate); x 1.125 squeezed the tail there
* (docs/notes/stack-extracted-shift.md); the boost units below keep the 7:1 ratio
XNv i_vco ix vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 m=8
* start-up boost: 56 more units while stup is high (7 x i_vco), switched at their drains (a switch at
* their sources took ~25 mV of their Vgs and 13 % of their current); lvt w 10 l 0.15: ~0.1 V at 0.18 mA
* (units as wide as XNv's)
XNvb vb ix vss vss sky130_fd_pr__nfet_01v8 w=2.67 l=2 ad=0.7743 as=0.7743 pd=5.92 ps=5.92 m=56
XNvs i_vco stupd vb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* ---- voltage taps: 4 units into a res_high_po string (same width as Ra, so V = 4/3 Ib R is flat) ----
XMs ns pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
* string: vss - 2 x l55 - l31.8 (vpreset, vvar and va tap, 0.85 V) - l7.8 (0.90 V, spare tap) - l38.5 (ns, 1.12 V)
* vvar takes the 0.85 V tap: the stack's group-B varactor gates are centred for 0.85 V
XRs1 s1 vss vss sky130_fd_pr__res_high_po_0p69 l=55
XRs2 s2 s1 vss sky130_fd_pr__res_high_po_0p69 l=55
XRs3 vpt s2 vss sky130_fd_pr__res_high_po_0p69 l=31.8
XRs4 vvt vpt vss sky130_fd_pr__res_high_po_0p69 l=7.8
XRs5 ns vvt vss sky130_fd_pr__res_high_po_0p69 l=38.5

* vvar: the string tap (vpt, shared with vpreset's buffer) carries ~200 nV/rtHz at 1 MHz (mirror and
* core noise times ~70 kOhm), which the
* varactors would turn into phase noise. The tap is buffered (unity-gain OTA as for vpreset) and low-passed by
* 1.25 MOhm of res_high_po into 7.2 pF of MIM (~18 kHz). vvar drives only gates through resistors, so the
* series R costs no accuracy. A bypass switch shorts the R for ~2.5 us after start-up so that vvar
* settles with the rest of the block, long before the band search.
XMv1 vd vpt vt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMv2 vvb vvb vt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPv1 vd vd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPv2 vvb vd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: 3 NMOS units (~9.5 uA): slews the 7.2 pF through the bypass at ~1.2 V/us
XNvt vt nd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=3
* output pole on a 20 x 20 um MIM (~0.8 pF): stable with the bypass open or closed
XCvb vvb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* filter R: 5 x 250 um of res_high_po 0.35 (~1 kOhm/um): ~1.25 MOhm. (xhigh_po's voltage-coefficient
* body overflowed in a mismatch run's operating-point search; res_high_po is a plain resistor)
XRf1 vvb f1 vss sky130_fd_pr__res_high_po_0p35 l=250
XRf2 f1 f2 vss sky130_fd_pr__res_high_po_0p35 l=250
XRf3 f2 f3 vss sky130_fd_pr__res_high_po_0p35 l=250
XRf4 f3 f4 vss sky130_fd_pr__res_high_po_0p35 l=250
XRf5 f4 vvar vss sky130_fd_pr__res_high_po_0p35 l=250
* filter C: 4 x (30 x 30 um) MIM, ~7.2 pF: corner ~18 kHz; the larger C and smaller R leave less of
* the resistor's own noise at 1 MHz than 2.5 MOhm with 3.6 pF
XCf vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
* bypass: lvt transmission gate, w 2 l 0.35 each: both halves stay on at 0.9 V down to ss, 1.71 V,
* -40 C (a regular-Vt pfet is off there and the nfet's Vth rises ~0.2 V with its source at 0.9 V), so
* 7.2 pF follows the buffer's slew; opening injects < 0.2 mV
XNbp vvb byp vvar vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPbp vvb bypb vvar vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* timer: ~0.5 uA (weak PMOS) into ~1.3 pF (25 x 25 um MIM); held at 0 while en is low or start-up is
* on (ys high); crosses the inverter's ~0.9 V ~2 us after start-up ends, then rests at vdda, no current
XPt tm enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCt tm vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XNtr tm ys vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNte tm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* byp = not tm (bypass closed while tm is low), bypb = not byp: minimum inverters
XPb3 byp tm vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb3 byp tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPb4 bypb byp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNb4 bypb byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* va: non-inverting OTA, va_b = (1 + 3/4) x vpt = 1.49 V. Its output sits 0.22 V under vdda at 1.71 V,
* so the loads are wide lvt pfets (w 20 l 1: ~0.12 V saturation voltage at ~9.5 uA) rather than the
* mirror's unit (~0.3 V). Input pair as vvar's buffer.
XMa1 ad vpt at vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMa2 va_b fb_a at vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPa1 ad ad vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
XPa2 va_b ad vdda vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
* tail: 6 NMOS units (~19 uA): slews va's 7.2 + 1.6 pF through the bypass at ~1.8 V/us
XNat at nd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=6
* feedback divider: seven equal units of res_high_po 0.35 x 150 um (~0.96 MOhm, ~1.5 uA), 3 over 4:
* a ratio of like resistors, so va = 1.75 x vpt at every resistor corner
XRd1 va_b d1 vss sky130_fd_pr__res_high_po_0p35 l=150
XRd2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 l=150
XRd3 d2 fb_a vss sky130_fd_pr__res_high_po_0p35 l=150
XRd4 fb_a d4 vss sky130_fd_pr__res_high_po_0p35 l=150
XRd5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 l=150
XRd6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 l=150
XRd7 d6 vss vss sky130_fd_pr__res_high_po_0p35 l=150
* output pole on a 20 x 20 um MIM (~0.8 pF): stable with the bypass open or closed
XCva va_b vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* filter: 10 x 250 um of res_high_po 0.35 (~2.5 MOhm) into 4 x (30 x 30 um) MIM (~7.2 pF): corner ~9 kHz.
* Twice vvar's R: the tap's noise reaches va amplified by 1.75, and 2.5 MOhm's own noise at 1 MHz
* is lower than 1.25 MOhm's (sqrt(4kT/R) into the same C)
XRg1 va_b g1 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg2 g1 g2 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg3 g2 g3 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg4 g3 g4 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg5 g4 g5 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg6 g5 g6 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg7 g6 g7 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg8 g7 g8 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg9 g8 g9 vss sky130_fd_pr__res_high_po_0p35 l=250
XRg10 g9 va vss sky130_fd_pr__res_high_po_0p35 l=250
XCga va vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
* bypass while the timer runs, as vvar's: at 1.49 V the pfet half conducts, the nfet half while va is
* still low during the start
XNga va_b byp va vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPga va_b bypb va vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en low: va to vss rather than floating
XNva va_b enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stup = byp and en = nor(bypb, enb): high from en until the timer opens the bypasses; drives ~300 um
* of wire and one minimum inverter in the stack
XPs1 sn1 bypb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPs2 stup enb sn1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs1 stup bypb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNs2 stup enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stupd: stup delayed ~20 ns (res_high_po 0.35 x 20 um, ~19 kOhm, into a 20 x 20 um MIM): the boost
* ends after the stack has opened its tail-filter bypass, so its end cannot reach the tail gate
XRsd stup stupd vss sky130_fd_pr__res_high_po_0p35 l=20
XCsd stupd vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* vpreset buffer: unity-gain OTA, output = inverting input; ~6 kOhm out (a 5 uA step moves it 28 mV at
* tt); sources up to its 19 uA tail into the loop filter: vctrl within 5 mV in 1.1-2.2 us over corners
XMb1 bd vpt bt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMb2 vpreset vpreset bt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* loads: 3 PMOS units each, at the mirror's current density
XPb1 bd bd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XPb2 vpreset bd vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
* tail: 6 NMOS units (~19 uA)
XNbt bt nd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=6
* output pole on a 20 x 20 um MIM (~0.8 pF) keeps the single-stage loop stable with the switch open
XCvp vpreset vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* en low: vpreset to vss rather than floating
XNvp vpreset enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- start-up ----
* comparator: ns vs na, tail one NMOS unit; y low only when the core runs on its wanted point.
* Small pair (w 4 l 1): its gates load ns and its drain loads y little, so the release follows the core
* current within ~15 ns; its offset is immaterial beside the margins (>= 0.29 V on the wanted point,
* 10 % of V(na) in the low-current state)
XMca vdda na oc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcs y ns oc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNct oc nd vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
* weak pull-up on y (~0.5 uA, 1/6 of the comparator's tail): y high whenever the core is off
XPw y enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* y sits at the comparator's tail node (~0.25 V) when released: two minimum inverters restore a true
* 0 on the start-up gate ys, so the pull-down leaks nothing at ff, 125 C
XPy1 yb y vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNy1 yb y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPy2 ys yb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNy2 ys yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* start-up pull-down on pg: w 0.7 l 4 pulls pg's ~8 pF down in ~100 ns; a weaker one
* trims the release overshoot (1.75x at ff, -40 C) but lengthens the start at ss, 125 C (260 ns now)
XNst pg ys vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
* en low: y to vss (start-up off)
XNy y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias
