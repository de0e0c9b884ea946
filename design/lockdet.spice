* lockdet: phase lock detector of ebepll (design review R5, and case S1 of docs/design-review.md).
* up is sampled by a kit flip-flop at ref delayed by ~1.2 ns, dn by a second one at fb delayed alike;
* lk = 1 (a clean cycle) only when both samples are low. An up (dn) pulse still high one delay after
* its own edge means the reference (feedback) led by more than the delay less the detector's own
* delay and reset (~0.35 ns) and the flop's setup: a clean window of about +-0.8 ns. Sampling dn at
* the feedback's own delayed edge is what lets a feedback edge that LEADS the reference be seen: the
* reset after the reference edge clears dn before any sample taken from the reference.
* The delay also bounds the clean window: a railed loop 0.3 % off walks through +-0.8 ns in ~85
* reference cycles, ~42 logic clocks, short of the 64 consecutive clean cycles that assert lock.
* Budget 0.05 mA. Kit cells only: sky130_fd_sc_hd (dlygate4sd3_1, dfxtp_1, nor2_1).
* Ports: vddd vss ref fb up dn lk
.subckt lockdet vddd vss ref fb up dn lk
* Three dlygate4sd3_1 in series: ~1.25 ns at tt, ~1.05 ns at slow, ~0.92 ns at fast (0.42, 0.35 and
* 0.31 ns a cell, benches/probes/delay_cells.sp, schematic). Two (0.76 ns) left a clean window of only
* ~0.3 ns, and a feedback edge 300 ps early read unclean (docs/notes/lockdet-window.md).
XDR1 ref vss vss vddd vddd rd1 sky130_fd_sc_hd__dlygate4sd3_1
XDR2 rd1 vss vss vddd vddd rd2 sky130_fd_sc_hd__dlygate4sd3_1
XDR3 rd2 vss vss vddd vddd ref_d sky130_fd_sc_hd__dlygate4sd3_1
XDF1 fb vss vss vddd vddd fd1 sky130_fd_sc_hd__dlygate4sd3_1
XDF2 fd1 vss vss vddd vddd fd2 sky130_fd_sc_hd__dlygate4sd3_1
XDF3 fd2 vss vss vddd vddd fb_d sky130_fd_sc_hd__dlygate4sd3_1
* The samplers: minimum kit flip-flops (rising edge)
XFU ref_d up vss vss vddd vddd qu sky130_fd_sc_hd__dfxtp_1
XFD fb_d dn vss vss vddd vddd qd sky130_fd_sc_hd__dfxtp_1
* lk = not (qu or qd): clean only when neither pump output was still on
XNOR qu qd vss vss vddd vddd lk sky130_fd_sc_hd__nor2_1
.ends lockdet
