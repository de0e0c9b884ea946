* vwin: control-voltage window comparator of ebepll (design review R12: drift tracking while locked).
* vhi is high while vctrl > 1.20 V, vlo while vctrl < 0.50 V, each with a few mV of hysteresis;
* rail-level outputs (kit and2_1) to the logic's synchronisers. en low: both outputs low, no current
* but leakage. Figures measured on this cell: benches/vwin.sp (docs/notes/vwin-*.md name the runs).
* Thresholds: a current-mode bandgap (Q1 1x, Q2 8x substrate PNPs, Ra across each, Rb in series with
* Q2; an OTA holds V(na) = V(nb)) sets Ib = (VBE + (Ra/Rb) VT ln 8)/Ra; a copy of Ib runs a
* res_high_po string of the same width, so each tap is a ratio of like resistors times the flat
* Ib Ra (~1.23 V, design estimate): independent of vdda, of the resistors' corner and, to first
* order, of temperature. A string straight off vdda would move the thresholds by the supply's own
* +-5 %, the whole tolerance, before any offset.
* Comparators: vctrl drives one gate of each pair only (no DC current; w 1 l 0.5: vctrl sees 2.5-7 fF
* in all, docs/notes/vwin-mismatch.md); the other gate is switched between two taps ~6 mV apart by
* the comparator's own output (the hysteresis).
*   hi: NMOS pair (common mode 1.2 V), PMOS mirror load, PMOS common-source second stage
*   lo: PMOS pair (common mode 0.5 V), NMOS mirror load, NMOS common-source second stage
* Each pair runs on one unit current (~0.47 uA): its first stage's output pole lies at a few MHz
* (estimate), so the tank's 5 GHz on vctrl (~25 mV pp) reaches the second stage attenuated by
* well over 60 dB; what is left of it is a sub-mV shift of the threshold (bench: shift_ripple_mv).
* Unit currents: Ib/2 ~ 0.47 uA (design estimate). The PMOS units that set the thresholds (core
* mirror, string, NMOS reference, the OTA's loads) are pfet_01v8_lvt w 1 l 16, in strong inversion
* so that their current mismatch is small (docs/notes/vwin-mismatch.md); the others w 1 l 4, and the
* NMOS unit nfet_01v8 w 1 l 4. Supply ~5 uA enabled (bench: i_supply_ua).
* Ports: vdda vss en vctrl vhi vlo
.subckt vwin vdda vss en vctrl vhi vlo

* ---- enable ----
* inverter en -> enb. Every inverter and the NAND here is w 0.42 l 0.5: with en low a minimum-length
* one leaked ~14 nA at ff, 125 C (docs/notes/vwin-leakage.md); none of them is speed-critical.
XPi enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNi enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* en low: mirror gates pg, pb to vdda and NMOS reference nd to vss (every current off), each first
* stage's output to the rail that turns its second stage off, each second stage's output to a rail.
* The switches on pg, pb and nd are long: a short one leaked into pg with en high at ff, 125 C and
* the OTA had to sink it, an offset of 1.6 mV on V(na) - V(nb) (docs/notes/vwin-ota-leak.md)
XPoff pg en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPofb pb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNoff nd enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPo1h o1h en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNo2h o2h enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNo1l o1l enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPo2l o2l en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- bandgap core (current mode) ----
* Q2 = 8 x Q1: dVBE = VT ln 8 = 54 mV at 27 C; ~0.45 uA in each PNP
XQ1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2 vss vss nq sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
* Rb: dVBE / 0.45 uA ~ 123 kOhm (res_high_po 0.35, ~1.0 kOhm/um); its length sets the tilt over
* temperature: 122.5 um puts the taps at -40 C and 125 C within 1 mV of each other (docs/notes/vwin-trim.md)
XRb nb nq vss sky130_fd_pr__res_high_po_0p35 l=122.5
* Ra = 11 Rb on each side, five equal pieces; Ra/Rb ~ 11 cancels VBE's ~-2.0 mV/K at 0.45 uA
XRa1 na a1 vss sky130_fd_pr__res_high_po_0p35 l=270
XRa2 a1 a2 vss sky130_fd_pr__res_high_po_0p35 l=270
XRa3 a2 a3 vss sky130_fd_pr__res_high_po_0p35 l=270
XRa4 a3 a4 vss sky130_fd_pr__res_high_po_0p35 l=270
XRa5 a4 vss vss sky130_fd_pr__res_high_po_0p35 l=270
XRc1 nb c1 vss sky130_fd_pr__res_high_po_0p35 l=270
XRc2 c1 c2 vss sky130_fd_pr__res_high_po_0p35 l=270
XRc3 c2 c3 vss sky130_fd_pr__res_high_po_0p35 l=270
XRc4 c3 c4 vss sky130_fd_pr__res_high_po_0p35 l=270
XRc5 c4 vss vss sky130_fd_pr__res_high_po_0p35 l=270
* core mirror: two units (Ib ~ 0.94 uA) into each side; l 16 (at l 4, in weak inversion, their
* mismatch alone spread the taps by ~5 % sigma in a tt mismatch probe: docs/notes/vwin-mismatch.md)
XMa na pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMb nb pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
* na carries more capacitance than nb (0.45 pF more): at high frequency, and while the currents move
* with the PNPs off, V(na) - V(nb) then has the sign that raises the current, so the loop stays
* negative at every frequency and a falling current cannot run away to zero
XCna na vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* ---- core OTA: pg = A (V(nb) - V(na)); nb is the higher-impedance node, so the loop is negative ----
* lvt NMOS pair in weak inversion (inputs at VBE, ~0.46-0.79 V over temperature); w 32 l 4: its
* offset reaches the thresholds times Ra/Rb ~ 11, so it is the largest device of the cell, and its
* width keeps its tail node above 0.17 V at 125 C; loads at the mirror's current density so od sits
* at pg and the pair sees equal drain voltages
XMo1 od nb ot vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMo2 pg na ot vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMl1 od od vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMl2 pg od vdda vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail: one NMOS unit
XMt ot nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant pole on pg (0.8 pF with ~1 pF of mirror gates): also slows the OTA's climb after the
* start-up kick, so pg settles on the wanted point without overshooting into the low-current state
XCpg pg vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---- NMOS reference: one PMOS unit into one NMOS unit diode ----
XMr nd pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds nd through the hi second stage's output edges
XCnd nd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* PMOS bias pb for the lo comparator: one NMOS unit into one PMOS unit diode. Its tail and its second
* stage's source sit on pb, not on pg, so that their drains' edges (through the drain overlap) do
* not reach the string's current (docs/notes/vwin-hysteresis-kick.md).
XNpb pb nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPpb pb pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCpb pb vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- threshold string: two units (Ib) into res_high_po 0.35 from the top tap down ----
* taps: thia (vhi rises), thib (vhi falls), tsu (start-up), tloa (vlo falls), tlob (vlo rises);
* thia 1.211, thib 1.205, tloa 0.506, tlob 0.500 V at tt, 27 C (after start-up, schematic,
* docs/notes/vwin-trim.md).
* The lengths are trimmed so that the taps straddle 1.20 V and 0.50 V over tt, slow, fast and
* -40...125 C; each hysteresis piece is 5.43 um (~5.8 mV).
XMs thia pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XRs6 thia thib vss sky130_fd_pr__res_high_po_0p35 l=5.43
XRs5 thib tsu vss sky130_fd_pr__res_high_po_0p35 l=269.6
XRs4 tsu tloa vss sky130_fd_pr__res_high_po_0p35 l=488
XRs3 tloa tlob vss sky130_fd_pr__res_high_po_0p35 l=5.43
XRs2 tlob s1 vss sky130_fd_pr__res_high_po_0p35 l=271.1
XRs1 s1 vss vss sky130_fd_pr__res_high_po_0p35 l=271.1

* ---- hi comparator: vhi = (vctrl > gh) ----
* input pair w 1 l 0.5: ~2.5-7 fF seen from vctrl (docs/notes/vwin-mismatch.md); loads l 4 for gain
XMh1 o1h vctrl th vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2 dh gh th vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPh3 dh dh vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPh4 o1h dh vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNht th nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage: a small device (its gate and Miller capacitance load o1h, and set how fast the first
* stage decides); its trip point off the first stage's balance is divided by the first stage's gain
XPh5 o2h o1h vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNh6 o2h nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two inverters: o2h -> o2hb -> xh
XPh7 o2hb o2h vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNh7 o2hb o2h vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPh8 xh o2hb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNh8 xh o2hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hysteresis: PMOS switches (the taps sit at 1.2 V): gh = thia while xh is low, thib while high
XSha gh xh thia vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XShb gh o2hb thib vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.2 pF on the pair's tap-side gate: a switch's gate edge (~0.15 fC through its overlap, estimate)
* moves it < 1 mV, inside the hysteresis, even while both switches are off for an instant; without
* it an edge kicked the gate by ~10 mV and the output chattered (docs/notes/vwin-hysteresis-kick.md)
XCgh gh vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* output: kit and2_1 with en (drives ~300 um of wire and a flip-flop's D)
XAh xh en vss vss vdda vdda vhi sky130_fd_sc_hd__and2_1

* ---- lo comparator: vlo = (vctrl < gl) ----
* PMOS pair in its own well tied to the tail: the common mode is 0.5 V; sizes as the hi comparator's
XPl1 o1l vctrl tl tl sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPl2 dl gl tl tl sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl3 dl dl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl4 o1l dl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPlt tl pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl5 o2l o1l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPl6 o2l pb vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* o2l -> xl (vlo's sense) -> xlb
XPl7 xl o2l vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNl7 xl o2l vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPl8 xlb xl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNl8 xlb xl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hysteresis: NMOS switches (taps at 0.5 V): gl = tlob while xl is low, tloa while high
XSla gl xl tloa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSlb gl xlb tlob vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCgl gl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XAl xl en vss vss vdda vdda vlo sky130_fd_sc_hd__and2_1

* ---- start-up ----
* The core has two stable states besides the wanted one: no current, and a low current with the
* PNPs off, where Ra alone carries Ib on both sides and the OTA sees no difference.
* The kick (ys high) holds pg a little below its wanted level while a timer runs after en rises,
* and after it for as long as a comparator finds na above the string tap tsu: tsu sits ~0.3 V above
* na on the wanted point but at only 0.75 V(na) with the PNPs off, so the kick ends only once the
* PNPs clamp na at VBE. From the kick's ~2x current the OTA walks pg up to the wanted point, which
* lies above the low-current state. The timer covers the first few hundred ns, when na lags the
* string and the comparator's tail is still small. (A kick that pulled pg to the rail ran the core at
* ~100x its current and the OTA overshot into the low-current state: docs/notes/vwin-startup.md.)
* comparator: lvt NMOS pair (inputs 0.46-0.95 V), PMOS mirror load, tail half an NMOS unit;
* z high = released; en low holds z low
XNc1 dc tsu tc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNc2 z na tc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPc3 dc dc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPc4 z dc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNct tc nd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNz z enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timer: a weak PMOS (w 0.42 l 12: l 20 has no valid model at ss, docs/notes/vwin-model-bins.md)
* into a 10 x 10 um MIM: tm crosses the NAND's threshold a few hundred ns after en rises, then rests
* at vdda with no current; held at 0 while en is low
XPt tm enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCt tm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XNte tm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ys = not (tm and z): kick while the timer runs or the comparator holds
XPn1 ys tm vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPn2 ys z vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNn1 ys tm nn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNn2 nn z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the kick: a pull-down on pg (w 0.42 l 8, a few uA) into an 8-unit PMOS diode (the mirror's unit)
* switched onto pg for as long as ys is high, so that the core runs at a few times its current
* (design estimate), not at the pull-down's full overdrive: the OTA then takes pg over with a small
* step. The pull-down is in series with an en switch (while en is low pg is held at vdda).
XNst pg ys sd vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNse sd en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPy1 ysb ys vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNy1 ysb ys vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPks skd ysb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPkd pg pg skd vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
.ends vwin
