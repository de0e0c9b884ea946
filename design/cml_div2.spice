* cml_div2: static CML divide-by-2 of ebepll (two CML latches, master-slave, the slave fed back inverted).
* One cell, three uses in pll_top:
*   hi    : clock 2.35-2.55 GHz from the stack's ILFD (div_ip/div_in), ibias = 25 uA   -> ~1.2 mA
*   lo    : clock 1.175-1.275 GHz from hi's qp/qn,                     ibias = 12.5 uA -> ~0.6 mA
*   dummy : on the ILFD's Q phases (div_qp/div_qn), ibias tied to vss  -> draws ~0, same input load
* Ports: vddd vss ibias ckp ckn qp qn qbp qbn
*   ibias   : bias current sourced into this cell (an NMOS diode to vss sits here)
*   ckp/ckn : clock, AC-coupled inside the cell (MIM); the gates are biased inside the cell
*   qp/qn   : master latch output (the I phase, drives the next stage)
*   qbp/qbn : slave latch output (the Q phase, 90 degrees after qp)
* Master is transparent while ckp is high, slave while ckn is high; master D = slave Q inverted.
* Currents are set as multiples of the 12.5 uA-per-unit density of the diode (two units carry ibias):
*   diode 2 units + vcg leg 2 units + two tails of 47 units = 98 units x ibias/2 = 49 x ibias
*   (hi: 1.225 mA nominal, 1.17 mA in the bench at tt: the tails run at a lower Vds than the diode).
* Swing is I_tail * R_load with both the tail current (V/R reference) and R_load in res_high_po,
* so it holds over corners; lo is sized for ~0.4 V single-ended into cml2cmos; hi, at twice the current,
* gets ~0.63 V (compressed from I*R ~0.71 V at the low level), which only drives lo's AC-coupled clock input.
.subckt cml_div2 vddd vss ibias ckp ckn qp qn qbp qbn

* ---- bias ----
* NMOS diode for ibias: 2 units of 4/0.5 (12.5 uA a unit at hi, Vgs ~0.72 V, inside the 0.5-1.0 V compliance); L=0.5 for mirror accuracy
Xnb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* clock-gate bias leg: 2 units (= ibias) pulled through Rcg, vcg = vddd - ibias*Rcg; no ibias, no current (dummy)
Xncg vcg ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
* Rcg ~24.9 kOhm: ~0.65 V below vddd at 25 uA puts vcg ~1.15 V (clock pair Vgs ~0.81 V + 0.34 V for the tail); lo: ~1.46 V
XRcg vddd vcg vss sky130_fd_pr__res_high_po_0p35 l=24

* ---- clock input: AC coupling and gate bias ----
* Cc ~150 fF (8.5 um square MIM): ~0.82 of the swing reaches the gates (~32 fF behind it; 26.5 fF seen at ckp)
XCcp ckp gcp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCcn ckn gcn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
* Rb ~20.3 kOhm from vcg: with Cc a 52 MHz high-pass, far below 1.15 GHz, and >> the 1 kOhm of Cc at 1.2 GHz
XRbp vcg gcp vss sky130_fd_pr__res_high_po_0p35 l=19.4
XRbn vcg gcn vss sky130_fd_pr__res_high_po_0p35 l=19.4
* dummy-load match: a 2/1 NMOS capacitor from each clock gate to ibias. Unbiased (dummy): gate at vddd,
* channel on, ~12 fF makes up the off clock pair's missing gate charge; biased (hi): Vgs ~0.43 V, off
Xmcp ibias gcp ibias vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmcn ibias gcn ibias vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clock gates run ~10 um to both latches' clock pairs (0.15 fF/um)
cw_gcp gcp vss 1.5f
cw_gcn gcn vss 1.5f

* ---- master latch (transparent while ckp high): D = qbn/qbp, Q = qp/qn ----
* tail: 47 units of the diode (~0.55 mA at hi, ~0.3 mA at lo)
Xt1 t1 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=47
* clock pair: lvt 10/0.15 for headroom (Vgs ~0.81 V at 0.27 mA, tail Vds 0.34 V at tt); small, as it is the ILFD's load
Xc1p s1p gcp t1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Xc1n s1n gcn t1 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
* data pair: lvt 8/0.15, half the latch pair: the divider holds its state firmly and follows a small clock in band
Xd1a qn qbn s1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xd1b qp qbp s1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* latch pair: lvt 16/0.15, strong regeneration; with its capacitance the free-running rate falls to ~2.3 GHz (tt)
Xl1a qn qp s1n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xl1b qp qn s1n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* loads ~1.28 kOhm (0.69 um, the bias reference's width): ~0.4 V single-ended swing at lo's ~0.3 mA tail
XRl1p vddd qp vss sky130_fd_pr__res_high_po_0p69 l=1.6
XRl1n vddd qn vss sky130_fd_pr__res_high_po_0p69 l=1.6

* ---- slave latch (transparent while ckn high): D = qp/qn, Q = qbp/qbn; same sizes as the master ----
Xt2 t2 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=47
Xc2p s2p gcn t2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Xc2n s2n gcp t2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
Xd2a qbn qp s2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xd2b qbp qn s2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xl2a qbn qbp s2n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xl2b qbp qbn s2n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRl2p vddd qbp vss sky130_fd_pr__res_high_po_0p69 l=1.6
XRl2n vddd qbn vss sky130_fd_pr__res_high_po_0p69 l=1.6

* outputs cross between the latches, ~20 um each (0.15 fF/um)
cw_qp qp vss 3f
cw_qn qn vss 3f
cw_qbp qbp vss 3f
cw_qbn qbn vss 3f
.ends cml_div2
