* cml2cmos: the second cml_div2's CML output (0.6-0.65 GHz, 0.3-0.45 V a side, top at vddd) to a
* rail-to-rail clock for tspc_div2, duty 50 +- 5 %.
* Form: inputs AC-coupled (MIM) onto an NMOS pair biased at vb = 0.6 vddd, so the pair stays in
* saturation (DC-coupled at vddd - 0.2 V its drains would sit below its gates and it would steer
* softly; see docs/notes/cml2cmos-pair-triode.md). PMOS diode loads; side A is mirrored 1:1 up into
* x (push), side B 1:1 down through an NMOS mirror into x (pull). x slews rail to rail and two
* inverters square it; the first inverter's trip point is set high to take up the pull path's
* extra mirror delay. out is in phase with inp.
* Ports: vddd vss ibias inp inn out. ibias: 25 uA sourced by bias into the diode XMD.
* Current at tt 1.8 V: ~0.2 mA, vddd plus the 25 uA ibias (benches/cml2cmos.sp, schematic).
* Input load: ~6 fF a side at 625 MHz (AC at the CML common mode, tt, schematic), plus the MIM
* bottom plate's parasitic, which the kit's model leaves out.
.subckt cml2cmos vddd vss ibias inp inn out

* --- bias ---
* 25 uA diode; L=1 for low mismatch and high output resistance in the tail copy
XMD ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail: four copies of the diode, 100 uA (50 uA doubled the duty spread under mismatch)
XMT tail ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
* gate bias vb = 0.6 vddd (~1.08 V): ~200 kOhm in all, ~9 uA; a ratio, so it holds over corners
XR1 vddd vb vss sky130_fd_pr__res_high_po_0p35 l=80
XR2 vb vss vss sky130_fd_pr__res_high_po_0p35 l=120

* --- input coupling: bottom plate (c1) on the low-impedance CML side ---
* 6 x 6 um MIM, ~75 fF: ten times the pair's gate, so the input loses < 10 %
XCP gp inp sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCN gn inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* ~61 kOhm from vb to each gate: high-pass at ~33 MHz, duty settled (0.3 %) in ~20 ns
XRBP vb gp vss sky130_fd_pr__res_high_po_0p35 l=60
XRBN vb gn vss sky130_fd_pr__res_high_po_0p35 l=60

* --- input pair: short L for low gate load; W=4 rather than 2 cut the duty spread 20 % ---
XMA da gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB db gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- PMOS diode loads and mirrors: the kit's pfet has its lowest |Vt| and small mismatch
* (~10 mV) at L=0.15; at L=0.25 Vsg at 25 uA rises from 0.93 to 1.17 V ---
XPA da da vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB db db vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* push: side A 1:1 into x (a 2:1 mirror loads da more and gave no smaller duty spread)
XPU x da vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* side B copied 1:1 down to the NMOS diode
XPC nb db vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* NMOS mirror: lvt 1/0.35 keeps nb fast and mismatch low (an nfet_01v8 1/0.15 has ~23 mV sigma)
XNC nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull: 1:1 out of x, equal to the push
XND x nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --- inverters ---
* first: PMOS 4/0.15 against NMOS 0.84/0.15 sets the trip point high, centring the duty
* (1/0.15 gave ~53 % at tt); NMOS not at 0.42 um, whose mismatch is ~55 mV
XI1P y x vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI1N y x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output: drives tspc_div2's clk and its wire (~7 fF). pfet 2.5 um: at 2 um the rise was 72 ps at
* ss, 1.71 V, -40 C (docs/notes/crossings-cml2cmos.md); at 2.5 um the edges are 34-65 ps at tt, slow,
* fast and the four crossing corners (benches/cml2cmos.sp, schematic)
XI2P out y vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XI2N out y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cml2cmos
