* outbuf: two-stage CML output buffer of ebepll, tank (4.8-5.0 GHz) to the converter's clock input.
* Load: 200 fF across outp-outn (about 400 fF a side in the differential mode) plus ~60 um of wire.
* At 5 GHz that load is capacitance-limited (1/(w*C) ~ 77 Ohm a side), so the swing is set by the
* output tail current, about Vppd ~ (8/pi)*I/(w*C) for a fully switched pair; the load resistor is
* chosen large enough to sit near that limit and small enough to keep the tail in saturation.
* Stage 1 (pre-driver, 0.9 mA) cuts the load on the tank to ~11 fF a side and sharpens the drive,
* so stage 2 (3.5 mA) still gives 0.63 Vppd at slow with the tank at its 0.3 V-peak floor.
* Input AC-coupled (MIM), gates biased inside the cell, so the tank's DC (0.6-0.8 V) does not matter.
* Bias: 25 uA sourced into ibias (NMOS diode here); tails mirror it x36 and x140.
* Junction areas from docs/blocks.md: ad=int((nf+1)/2)*W/nf*0.29, as=int((nf+2)/2)*W/nf*0.29, etc.
* Note: the kit's res_high_po ignores m= under ngspice (docs/notes/outbuf-res-m-ignored.md): one
* resistor per load, its value set by width and length.
* Ports: vdda vss ibias inp inn outp outn
.subckt outbuf vdda vss ibias inp inn outp outn

* ---- bias ----
* reference diode: 25 uA in 4/0.5 gives Vgs ~0.77 V (0.72-0.82 V over corners), inside the 0.5-1.0 V compliance
Xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate bias vb ~0.71*vdda (1.28 V at tt): with the lvt pairs both tails keep ~0.3 V Vds or more at every corner
XRt vdda vb vss sky130_fd_pr__res_high_po_0p35 l=20
XRb vb vss vss sky130_fd_pr__res_high_po_0p35 l=50
* ~206 fF MIM holds vb quiet against the gates' common-mode kick (with Rt||Rb ~15 kOhm: 50 MHz)
XCb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- stage 1: pre-driver ----
* coupling MIM ~76 fF: ~7x the gate's ~11 fF, so ~86 % of the tank swing reaches the gate
XCp inp gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCn inn gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* gate bias resistors ~41 kOhm: high-pass at ~45 MHz with the MIM; they are a small share of the
* ~15-19 kOhm a side that the tank sees
XRgp vb gp vss sky130_fd_pr__res_high_po_0p35 l=40
XRgn vb gn vss sky130_fd_pr__res_high_po_0p35 l=40
* tail x36: 0.9 mA; with ~1.1 kOhm loads it drives stage 2's gates with ~1.3 Vppd at 5 GHz
Xtq cq ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=36
* pair 8/0.15 lvt (2 fingers): small, to present ~11 fF to the tank; lvt lifts its tail's Vds from
* 0.21 V to 0.30 V at slow, -40 C
Xq1 mn gp cq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xq2 mp gn cq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* loads ~1.09 kOhm (~1.27 kOhm slow): a pole near 3.5 GHz on stage 2's gates; the DC drop sets those
* gates at 1.33 V (tt), 1.18 V (slow); 1.47 kOhm at 0.75 mA gave 0.624 Vppd at slow, 0.656 now
XRqp vdda mp vss sky130_fd_pr__res_high_po_0p69 l=1.2
XRqn vdda mn vss sky130_fd_pr__res_high_po_0p69 l=1.2
* stage 1 to stage 2: ~20 um at 0.15 fF/um
cw_mp mp vss 3f
cw_mn mn vss 3f

* ---- stage 2: output ----
* tail x140: 3.5 mA, the current that holds >= 0.6 Vppd into 200 fF diff at the hot corners
Xtail cs ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=140
* pair 32/0.15 lvt (8 fingers): lvt's lower Vt leaves the tail ~0.3 V Vds at slow (gates at 1.18 V);
* 24 um and 40 um each gave ~1 % less swing at slow (less overdrive; more load on stage 1)
Xm1 outn mp cs vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
Xm2 outp mn cs vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* loads ~314 Ohm (2.85 um wide, 1.5 um long): w*R*C ~ 4 keeps the swing near the I/(w*C) limit;
* the output common mode stays ~1.27 V (tt), 1.11 V (slow), so the lvt pair stays out of deep triode
XRp vdda outp vss sky130_fd_pr__res_high_po_2p85 l=1.5
XRn vdda outn vss sky130_fd_pr__res_high_po_2p85 l=1.5
.ends outbuf
