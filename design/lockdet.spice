* lockdet: phase lock detector of ebepll (design review R5, and case S1 of docs/design-review.md).
* up is sampled by a kit flip-flop at ref delayed by ~1.1 ns, dn by a second one at fb delayed alike;
* lk = 1 (a clean cycle) only when both samples are low. An up (dn) pulse still high one delay after
* its own edge means the reference (feedback) led by more than the delay less the detector's own
* delay and reset (~0.35 ns) and the flop's setup: a clean window of about +-0.8 ns. Sampling dn at
* the feedback's own delayed edge is what lets a feedback edge that LEADS the reference be seen: the
* reset after the reference edge clears dn before any sample taken from the reference.
* The delay also bounds the clean window: a railed loop 0.3 % off walks through +-0.8 ns in ~85
* reference cycles, ~42 logic clocks, short of the 64 consecutive clean cycles that assert lock.
* Budget 0.05 mA. Samplers and gate: kit cells sky130_fd_sc_hd dfxtp_1 and nor2_1.
* Ports: vddd vss ref fb up dn lk
.subckt lockdet vddd vss ref fb up dn lk
* Delay ~1.1 ns each: an inverter, an RC of res_high_po and MIM, and a second inverter (non-inverting).
* Three kit dlygate4sd3_1 in series did the same (0.92-1.25 ns over corners) with 24 transistors a
* path; the loop's whole transient evaluates every toggling device each 4 ps step, so this path has 4
* (docs/notes/lockdet-delay-cost.md). Two kit delay cells (0.76 ns) left too narrow a clean window
* (docs/notes/lockdet-window.md). Measured ref to ref_d: 1.12 ns tt, 1.16 ns slow, 0.97 ns fast
* (benches/lockdet.sp, schematic), inside both limits: ~0.6 ns below (the detector's delay and reset
* plus setup), ~1.6 ns above (a loop railed 0.3 % off would then see 64 clean cycles).
* first inverter: minimum size, it only drives the resistor
XP1R rb ref vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1R rb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* RC: ~30 kOhm (0.35 um x 30 um of res_high_po) into ~55 fF (6 x 5 um MIM plus the inverter's gate)
XRR rb rr vss sky130_fd_pr__res_high_po_0p35 l=30
XCR rr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* second inverter: restores a sharp edge for the flip-flop's clock
XP2R ref_d rr vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2R ref_d rr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the feedback's path, the same
XP1F fbb fb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1F fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRF fbb fr vss sky130_fd_pr__res_high_po_0p35 l=30
XCF fr vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XP2F fb_d fr vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2F fb_d fr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The samplers: minimum kit flip-flops (rising edge)
XFU ref_d up vss vss vddd vddd qu sky130_fd_sc_hd__dfxtp_1
XFD fb_d dn vss vss vddd vddd qd sky130_fd_sc_hd__dfxtp_1
* lk = not (qu or qd): clean only when neither pump output was still on
XNOR qu qd vss vss vddd vddd lk sky130_fd_sc_hd__nor2_1
.ends lockdet
