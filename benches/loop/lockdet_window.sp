* lock-detector window deck of the model bench (benches/corner.py, lockdet_window): the detector and
* the lock detector as transistors, the feedback's edge walked @DSTEP@ a cycle against the
* reference's from @FBSTART@ (a negative step walks it earlier), so that each cycle's lk tells
* whether that cycle's edge offset reads clean. The widest offsets each side that still read clean are the lock
* detector's window in the model's terms (model/plant.py samples up and dn t_lockdet after their own
* edges). Loads: the pump's switch gates on up, upb, dn, dnb (6 fF each, as benches/lockdet.sp) and
* 30 um of wire on up and dn.
* Filled in by benches/corner.py: @HEADER@ @NETLIST@ @TEMP@ @FREF@ @DSTEP@ @FBSTART@ @NCYC@ @OUT@
.include @HEADER@
* temperature set by this deck (the corner's or the range's other end), read back by the script
.temp @TEMP@
Btmon tmon 0 V=temper
Rtmon tmon 0 1meg
.include @NETLIST@
.param tref={1/@FREF@}
.param dstep=@DSTEP@
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 {vdd}
* reference and feedback from pulse sources through kit buffers (real edges); the feedback's period
* is dstep longer, so its edge moves dstep later each cycle (earlier for a negative step)
Vclkr r0 0 pulse(0 {vdd} 2n 80p 80p {tref/2-80p} {tref})
Vclkf f0 0 pulse(0 {vdd} {2n+@FBSTART@} 80p 80p {tref/2-80p} {tref+dstep})
Xbr r0 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
Xbf f0 0 0 vdrv vdrv fb sky130_fd_sc_hd__buf_2
Xpfd vddd 0 ref fb en up upb dn dnb pfd
Xld vddd 0 ref fb up dn lk lockdet
cl_pump_up up 0 6f
cl_pump_upb upb 0 6f
cl_pump_dn dn 0 6f
cl_pump_dnb dnb 0 6f
cw_up up 0 4.5f
cw_dn dn 0 4.5f
* 10 ps steps at most: the window's edge read with 10 ps steps lay 0-20 ps from that with 5 ps
* steps at tt (20 ps a cycle; hand runs of 2026-12-21, schematic), at a seventh of the cost
.tran 10p {2n+@NCYC@*tref+tref} 0 10p
.control
set wr_vecnames
set wr_singlescale
run
let tm = v(tmon)[0]
echo "deck_temp = $&tm"
wrdata @OUT@ v(ref) v(fb) v(lk)
.endc
.end
