* cpump: current-steering charge pump of ebepll.
* Icp = 100 uA up and down, mirrored x4 from i_cp (25 uA sourced by bias into the NMOS diode here).
* Each source is always on: its current is steered either to vctrl or to a dump node that a unity-gain
* buffer (two complementary 5-transistor OTAs in parallel, rail-to-rail input over 0.35-1.35 V) holds
* at vctrl, so a source's drain node does not move when it is switched and charge sharing stays small.
* A quarter-size replica (up source and switch on, down source and switch on, meeting at node rx) and an
* error amplifier hold rx at vctrl by trimming the PMOS gate line nbp: up then equals down at the
* actual vctrl, whatever the sources' output conductance (about 10 %/V each in this kit).
* Trim t2..t0 (binary, code 4 = nominal) adds 1.5625 % of Icp a step to the up current.
* preset high: a transmission gate ties vctrl to vpreset, and the local switch drivers hold both
* pumps steered to the dump whatever up/dn do. The drivers switch make-before-break.
* Units: the NMOS unit (w=8 l=2) carries 6.25 uA, the PMOS unit (w=4.8 l=2) 1.5625 uA at tt; both are
* sized by matching (2.4 x 1 um PMOS units gave up to 10 % up/down in a 12-seed mismatch run), Vov ~0.15 V.
* Ports: vdda vss i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl
.subckt cpump vdda vss i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl

* ---- bias: NMOS diode takes i_cp, PMOS diode gives the up sources their gate ----
* i_cp diode: 4 NMOS units (25 uA); Vov ~0.15 V leaves the down source saturated at vctrl = 0.35 V
XMNd i_cp i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* 4 units: 25 uA into the PMOS diode
XMNr nbp i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* PMOS diode: 16 PMOS units at 25 uA; the error amplifier's output current adds here (replica loop)
XMPd nbp nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=16
* bias lines run ~40 um across the cell at 0.15 fF/um
cw_icp i_cp vss 6f
cw_nbp nbp vss 6f

* ---- down source: 16 NMOS units = 100 uA ----
* drawn as 8 two-finger pairs sharing their drain: half the drain junction on nx
XMNdn nx i_cp vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 m=8

* ---- up source: 60 PMOS units = 93.75 uA, plus trim 1/2/4 units; code 4 gives 64 units = 100 uA ----
* drawn as 30 two-finger pairs sharing their drain: half the drain junction on ny (charge sharing)
XMPup ny nbp vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=2 nf=2 ad=1.392 as=2.784 pd=10.18 ps=20.36 m=30
* trim bit 0: one unit (1.5625 uA) through a series switch, on when t0 = 1
XMPt0 nt0 nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=1
* series switch: 1 um is ~ 2 kOhm on, a few mV at 6 uA
XMSt0 ny tb0 nt0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim bit 1: two units
XMPt1 nt1 nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=2
XMSt1 ny tb1 nt1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim bit 2: four units
XMPt2 nt2 nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=4
XMSt2 ny tb2 nt2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trim bit inverters (static): minimum inverters
XMNi0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPi0 tb0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNi1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPi1 tb1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNi2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPi2 tb2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- steering switches ----
* down: NMOS pair, 5 um / 0.15 um: ~20 mV on drop at vctrl = 0.35 V; the wider pair conducts 100 uA at
* a lower gate voltage, which shortens the hand-over and the nx excursion (residual 0.57 -> 0.37 fC, tt)
XMSdo vctrl dn_i nx vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMSdd dump dnb_i nx vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
* up: PMOS pair, 6 um / 0.15 um: ~80 mV on drop at vctrl = 1.35 V (the replica carries the same), ~10 fF of gate
* (4 um raised the residual to 0.87 fC at tt: lighter gates moved the hand-over)
XMSuo vctrl upb_i ny vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XMSud dump up_i ny vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* ---- local switch drivers: two stages per switch gate, preset forcing the dump ----
* The charge a pump gives vctrl is set by the mid-points of its two hand-over overlaps; with the
* vctrl-gate path and the dump-gate path of a pair identical in both edges, the delays cancel and the
* delivered width equals the mean of the up/upb (dn/dnb) input widths, for up and for dn alike.
* Stage 1 is a gated inverter (static preset devices at the rail end of both stacks, one force device
* and one dummy of the other type so each pair carries the same load). Its skew makes the switches
* make-before-break: a switch turns on through the strong stack and off through the weak one, so
* the source nodes nx/ny never float (they conduct only near a rail: ~0.2 V PMOS, ~1.45 V NMOS gate).
* presetb: minimum inverter (static)
XMNip presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPip presetb preset vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x1 = NOT up, forced high by preset; strong 4+4 um PMOS rise (switch on), weak 1.5+1.5 um NMOS fall (off)
XMPx1a px1 preset vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPx1b x1 up px1 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNx1a nx1 presetb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNx1b x1 up nx1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPx1f x1 presetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNx1d x1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* up_i = NOT x1: 2 um NMOS turns the 6 um PMOS switch on fast, 3 um PMOS
XMNx1o up_i x1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPx1o up_i x1 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* x2 = NOT upb, forced low by preset; strong 4+4 um PMOS rise (switch on), weak 1.5+1.5 um NMOS fall (off)
XMPx2a px2 preset vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPx2b x2 upb px2 vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNx2a nx2 presetb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNx2b x2 upb nx2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNx2f x2 preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPx2d x2 vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upb_i = NOT x2: 2 um NMOS turns the 6 um PMOS switch on fast, 3 um PMOS
XMNx2o upb_i x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPx2o upb_i x2 vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* y1 = NOT dn, forced high by preset; strong 2+2 um NMOS fall (switch on), weak 3+3 um PMOS rise (off)
XMPy1a py1 preset vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPy1b y1 dn py1 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNy1a ny1 presetb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNy1b y1 dn ny1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPy1f y1 presetb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNy1d y1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dn_i = NOT y1: 4 um PMOS turns the 5 um NMOS switch on fast, 1.5 um NMOS
XMPy1o dn_i y1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNy1o dn_i y1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* y2 = NOT dnb, forced low by preset; strong 2+2 um NMOS fall (switch on), weak 3+3 um PMOS rise (off)
XMPy2a py2 preset vdda vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPy2b y2 dnb py2 vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNy2a ny2 presetb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNy2b y2 dnb ny2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNy2f y2 preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPy2d y2 vdda vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dnb_i = NOT y2: 4 um PMOS turns the 5 um NMOS switch on fast, 1.5 um NMOS
XMPy2o dnb_i y2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNy2o dnb_i y2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ---- replica: a quarter of each pump with its switch on, both meeting at rx ----
* 16 PMOS units (25 uA) on nbp, as the up source's gate line (same unit as the up source)
XMPr ryp nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=16
* quarter of the 6 um up switch, held on
XMSru rx vss ryp vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* quarter of the 5 um down switch, held on
XMSrd rx vdda rxn vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* 4 NMOS units (25 uA) on i_cp (same unit as the down source)
XMNrr rxn i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
* rx compensation: ~300 kOhm (two output conductances) with ~4-7 pF sets the loop's dominant pole,
* keeping the crossover (~3 MHz) below the nbp pole (diode gm over ~6 pF of gate, ~8 MHz).
* 30 x 30 um MIM (1.8 pF) drawn over two MOS capacitors: an lvt NMOS to vss (inverted for rx > 0.45 V)
* and an lvt PMOS to vdda (inverted for rx < 1.1 V), 3 x 10 x 10 um each (~2.5 pF in inversion)
XCrx rx vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMCrn vss rx vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3
XMCrp vdda rx vdda vdda sky130_fd_pr__pfet_01v8_lvt w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3

* ---- error amplifier: rx vs vctrl, output current into the nbp diode (rx high -> less up current) ----
* complementary current-mirror OTA, 12.5 uA tail each half: holds rx within ~20 mV of vctrl while it
* supplies the ~1 uA the replica needs at the window ends (0.3 % of Icp through the sources' slope)
* NMOS-input half (vctrl ~0.7-1.35 V): tail from the i_cp line, w=8 l=2 (as the NMOS unit), 12.5 uA
XMNeat ten i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2
* lvt pair 4/1 um: weak inversion at 6 uA
XMNea1 ea1 rx ten vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNea2 ea2 vctrl ten vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt PMOS diodes 2/1 um (Vsg ~0.65 V, so the pair keeps its drain above its source at vctrl = 1.35 V)
* and 1:1 mirrors; ea1's copy sources into nbp, ea2's copy returns through an NMOS mirror
XMPea1 ea1 ea1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPea1o nbp ea1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPea2 ea2 ea2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPea2o ea3 ea2 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNea3 ea3 ea3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNea3o nbp ea3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS-input half (vctrl ~0.35-1.0 V): tail from the nbp line, w=4.8 l=2 (as the PMOS unit), 12.5 uA
XMPeat tep nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=8
* lvt pair 8/1 um
XMPea3 eb1 rx tep vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPea4 eb2 vctrl tep vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* lvt NMOS diodes 1/1 um (Vgs ~0.5 V, headroom under the pair at vctrl = 0.35 V) and 1:1 mirrors;
* eb1's copy sinks from nbp, eb2's copy returns through a PMOS mirror
XMNea4 eb1 eb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNea4o nbp eb1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNea5 eb2 eb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNea5o eb3 eb2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPea5 eb3 eb3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPea5o nbp eb3 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- dump buffer: NMOS-input and PMOS-input 5T OTAs in parallel, + input vctrl, - input dump ----
* NMOS-input half (covers vctrl ~0.7-1.35 V): tail 6 NMOS units = 37.5 uA
XMNot ton i_cp vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=6
* lvt pair 8/1 um: low Vgs extends the input range downward; L = 1 keeps its gate (on vctrl) small, as the
* tail node's swing couples through it into vctrl when one pump alone moves the dump
XMNo1 on1 vctrl ton vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMNo2 dump dump ton vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* lvt PMOS mirror load 48/2 um: Vsg ~0.6 V keeps on1 above the pair's source at vctrl = 1.35 V; L = 2 um
* because the systematic offset is the load's output conductance times the distance from dump to on1
XMPo1 on1 on1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMPo2 dump on1 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* PMOS-input half (covers vctrl ~0.35-1.0 V): tail 24 PMOS units = 37.5 uA
XMPot top nbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 m=24
* lvt pair 16/1 um: low |Vgs| extends the input range upward
XMPo3 op1 vctrl top vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPo4 dump dump top vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* lvt NMOS mirror load 24/2 um: Vgs ~0.55 V keeps op1 below the pair's source at vctrl = 0.35 V
XMNo3 op1 op1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XMNo4 dump op1 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
* dump reservoir: two 20 x 20 um MIM (~1.6 pF) carry the dump while one pump alone is steered away
XCd dump vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
* dump net ~40 um from the switches to the OTAs
cw_dump dump vss 6f

* ---- preset: transmission gate vctrl - vpreset (vpreset is a ~10 kOhm source, the gate adds < 1 kOhm) ----
XMNp vctrl preset vpreset vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPp vctrl presetb vpreset vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends cpump
