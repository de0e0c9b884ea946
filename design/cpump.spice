* cpump: current-steering charge pump of ebepll (second cut, 37 MOSFETs).
* Icp = 125 uA up and down from i_cp (31 uA sourced by bias into the NMOS diode here). Each source is
* always on; its current goes to vctrl or to a dump node that a unity-gain buffer holds at vctrl.
* Up/down balance without a replica loop:
*  - down: dual-Vt self-cascode. A regular nfet (8/2 per 7.8 uA unit) under an lvt nfet on the same
*    gate; the lower threshold of the top device holds the bottom's drain near 0.09 V, and the top
*    shields it. The i_cp diode is the same composite, so the pair matches in all corners.
*  - up: plain PMOS source. While vctrl < ~1.0 V the on switch is saturated and pins the source's drain
*    near 1.1-1.2 V whatever vctrl is; a replica switch in the PMOS diode's branch puts the diode's drain
*    at the same voltage, so the two match without a cascode (which would cost ~0.5 V at the top).
* Switches are driven straight from the pfd's complementary outputs (no drivers). The switch pairs
* hand over break-before-make; the charge parked on the source node during each hand-over goes to the
* side that opens next, so a pulse delivers Icp times the width between the two rising (up) or the
* two falling (dn) input edges, provided the source node sits at the same voltage in both states:
* hence the dump buffer, and small capacitance on nx/ny (benches/cpump.sp, schematic).
* preset high: a transmission gate ties vctrl to vpreset; a series device between each source and its
* switch pair opens and a bypass device sends the source's current straight to the dump, so both
* sources and both bias lines stay undisturbed (blocking the sources instead upset the bias lines for
* 40 ns after release: docs/notes/cpump-preset-release.md).
* Trim t2..t0 (binary, code 4 = nominal): each bit low sinks 1, 2, 4 NMOS units (~1.6 % of Icp each)
* from the up source, so each code step adds ~1.6 % to the up current, as in the first cut.
* boost high (pll_ctrl, for a few microseconds after each drift-tracking step of the band code):
* half of the i_cp diode's units are switched out, so every source of the cell (up, down, trim, the
* dump buffer's tails) carries twice its current: Icp 250 uA. The loop's natural frequency rises by
* sqrt(2) while it pulls in the code step, and the phase error the step leaves shrinks with it
* (docs/notes/logic-tracking-phase-hit.md).
* Current level: the devices were sized for a first cut at 100 uA; the loop filter's 1.25x impedance
* level (design/lpf.spice, docs/notes/pn-slow-r1-scaling.md) runs them at 1.25x that current, from a
* 1.25x i_cp. Drops quoted below at 125 uA are the first cut's measured drops times 1.25 (estimates);
* the pump's currents, compliance and mismatch at 125 uA are the cpump bench's (benches/cpump.sp).
* Ports: vdda vss i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl boost
.subckt cpump vdda vss i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl boost

* ---- NMOS line: i_cp into a 4-unit composite diode (31 uA), gate ~0.69 V at tt ----
* bottom: nfet 8/2 per unit (area for matching: 8/2 um gave sigma(Idn) ~2 % in a 20-seed run)
XMNdb ncd i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
* top: nfet_lvt 4/0.5 per unit, two 2 um fingers on one drain; the lower Vt leaves the bottom at
* Vds ~0.09 V; small so that the down source's drain capacitance stays small (16/1 per unit delivered
* 14.5 fC of a 200 ps down pulse against 17.6 fC, slow: docs/notes/cpump-direct-drive.md)
XMNdt i_cp i_cp ncd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2
* the diode's other two units, through a switch that opens while boost is high: the two left carry all
* of i_cp, so the gate rises to twice the units' current. The switch sits in the top device's drain,
* whose gate is at i_cp: a ~10 mV drop there leaves the device saturated and its current unchanged.
XMNdb2 ncd2 i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
XMNdt2 nsw i_cp ncd2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=2
* switch: nfet_lvt 2/0.15, gate at boostb (vdda in normal operation: Vgs ~1.1 V, ~1 kOhm)
XMNsw i_cp boostb nsw vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* boostb: minimum inverter (static between steps)
XMNib boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPib boostb boost vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* leg into the PMOS diode: 4 units (31 uA), the same composite, drain at nbp (~0.66 V)
XMNrb ncr i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
XMNrt nbp i_cp ncr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=4
* ---- PMOS line: 16-unit diode (31 uA), unit pfet 4.8/2 (1.95 uA, Vov ~0.17 V) ----
XMPd nrp nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=16
* replica switch: a quarter of a 6 um up switch at a quarter of its current, gate at vss; holds the
* diode's drain at the switch's Vsg (nrp 1.13 V at tt) as the on switch holds the source's drain
XMPrs nbp vss nrp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* bias lines run ~40 um across the cell at 0.15 fF/um
cw_icp i_cp vss 6f
cw_nbp nbp vss 6f

* ---- down source: 16 composite units = 125 uA; 97 % of it at vctrl 0.35 V at slow (cpump bench) ----
XMNnb nxm i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
XMNnt nxs i_cp nxm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=16
* ---- up source: 67 PMOS units = 130.9 uA; at code 4 the trim sinks 3 units, leaving 125 uA ----
* one 67-finger device: alternate fingers share drains, so the drain junction on nys is half the width
XMPup nys nbp vdda vdda sky130_fd_pr__pfet_01v8 w=321.6 l=2 nf=67 ad=47.328 as=47.328 pd=346.12 ps=346.12
* the two source arrays' drains run ~40 and ~30 um to their series devices
cw_nys nys vss 6f
cw_nxs nxs vss 4.5f

* ---- trim: bit i low sinks 2^i NMOS units from nys (one switch and one unit source a bit) ----
* unit nfet 1.8/2 on the i_cp line: its drain sits at ~1.2 V against the composite's 0.09 V, so it
* carries ~2 uA (1.45-1.83 % of Icp over the corners) rather than a quarter of 7.8 uA
XMNt0 nt0 i_cp vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* switch: pfet_lvt 1/0.35, on with its gate at vss (nys ~1.2 V leaves Vsg ~0.6 V over Vt); off
* with its gate at vdd (Vgs +0.6 V)
XMSt0 nt0 t0 nys vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNt1 nt1 i_cp vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=2
XMSt1 nt1 t1 nys vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNt2 nt2 i_cp vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 m=4
XMSt2 nt2 t2 nys vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- steering switches, gates straight from the pfd (nx/ny on the shared middle diffusion) ----
* down: 5/0.15 um, ~44 mV on drop at vctrl = 0.35 V (slow); a wider pair conducts at a gate closer to
* vdd and widens the hand-over gap, a narrower one loses compliance at the bottom of the window
XMSdo nx dn vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMSdd nx dnb dump vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* up: 6/0.15 um, ~110 mV on drop at vctrl = 1.35 V (slow); 8 um moved the residual by -0.1 to -0.25 fC
* and loads the pfd's outputs more
XMSuo ny upb vctrl vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMSud ny up dump vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* ---- preset: vctrl to vpreset, each source's current to the dump ----
* presetb: minimum inverter (static)
XMNip presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPip presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* up series device, on with preset low: 16/0.15 um, 40-75 mV at 125 uA; its resistance also keeps the
* up source's large drain junction (nys) off the fast node ny
XMPpu ny preset nys vdda sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* down series device, on with preset low: 8/0.15 um, ~25 mV at vctrl = 0.35 V
XMNpd nx presetb nxs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* bypasses, on with preset high: each source keeps its 125 uA into the dump, so neither source nor
* bias line moves at release (2 um: only the source's own compliance matters here)
XMPbp dump presetb nys vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNbp dump preset nxs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* preset switch: transmission gate vctrl - vpreset (vpreset is a ~10 kOhm source, the gate adds < 1 kOhm).
* lvt NMOS half: at 0.85 V with a 1.71 V drive, regular halves are nearly off at ss, -40 C (vctrl was still
* 49 mV above vpreset 3 us after preset, as in docs/notes/bias-lvt-switches.md); the NMOS half's gate
* sees the full 1.71 V over vpreset whatever vctrl is, so it carries the settling alone.
* Regular-Vt PMOS half: off, with vctrl at 1.35 V and presetb at vdda, it sees only 0.36 V of Vsg less at
* 1.71 V; as an lvt device it leaked 0.50 nA out of vctrl at ff, 125 C, 1.71 V (docs/notes/crossings-cpump.md).
* The halves' channel charges partly cancel at release: an NMOS alone (12/0.5 um) left vctrl 1.2 mV low
* after release from 0.85 V; this gate moves vctrl by -0.12 ... -0.43 mV at 0.85 V and +0.2 ... +1.3 mV
* at 1.35 V over tt, slow, fast and the crossing corners (release probe of docs/notes/crossings-cpump.md).
* Pump leakage into vctrl with both pumps off: within +-25 pA at 0.35-1.35 V, up to 125 C, over the same
* corners (benches/cpump.sp, schematic).
XMNp vctrl preset vpreset vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPp vctrl presetb vpreset vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- dump buffer: NMOS-input and PMOS-input 5T OTAs in parallel, + input vctrl, - input dump ----
* Tails of 94 uA each (1.25 x two copies of the first cut's 37.5 uA halves): the dump's offset at the window
* ends (rest current mismatch over the OTA's gm, plus its systematic offset) sets the slope of the
* residual charge over vctrl; doubling the tails took the dump offset from 20 to 14 mV and the worst
* residual from 1.16 to 0.93 fC, cell otherwise equal (docs/notes/cpump-dump-offset.md).
* NMOS-input half (covers vctrl ~0.7-1.35 V): tail 12 NMOS units on the i_cp line
XMNot ton i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=12
* lvt pair 8/1 um (x2): low Vgs extends the range downward; L = 1 keeps the gate on vctrl small
XMNo1 on1 vctrl ton vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=2
XMNo2 dump dump ton vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 m=2
* lvt PMOS mirror 48/2 um (x2): Vsg ~0.6 V keeps on1 above the pair's source at vctrl = 1.35 V
XMPo1 on1 on1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 m=2
XMPo2 dump on1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 m=2
* PMOS-input half (covers vctrl ~0.35-1.0 V): tail 48 PMOS units on the nbp line
XMPot top nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=48
* lvt pair 16/1 um (x2): low |Vgs| extends the range upward
XMPo3 op1 vctrl top vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 m=2
XMPo4 dump dump top vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 m=2
* lvt NMOS mirror 24/2 um (x2): Vgs ~0.55 V keeps op1 below the pair's source at vctrl = 0.35 V
XMNo3 op1 op1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 m=2
XMNo4 dump op1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 m=2
* dump reservoir: two 20 x 20 um MIM (~1.6 pF) carry the dump while one pump alone is steered away
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
* dump net ~40 um from the switches to the OTAs
cw_dump dump vss 6f
.ends cpump
