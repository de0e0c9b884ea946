* static-offset bench of the bench scripts (benches/corner.py, static_offset): the detector and the
* pump with vctrl held at the lock point, the feedback source stepped @DSTEP@ a cycle against the
* reference source over about -55 to +30 ps (the feedback's heavier route puts its node ~55 ps later
* than its source); the pump's charge each cycle against the edge offset gives the offset at which
* the charge is zero, the loop's phase error in lock (the model's t_offset); the difference of two
* cycles' currents with the feedback early places the pump's turn-on; up and dn both high give the
* detector's reset overlap. pfd, lockdet, cpump and bias as transistors; the loads on ref_in and fb
* as in pll_top (lockdet, a tspc_div2 each, wire).
* Filled in by benches/corner.py: @HEADER@ @NETLIST@ @FREF@ @VCTRL@ @DSTEP@ @FBSTART@ @NCYC@ @TSTEP@ @OUT@
.include @HEADER@
.include @NETLIST@
.param tref={1/@FREF@}
.param dstep=@DSTEP@
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Xbias vdda 0 vddd i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the reference through a kit buffer, as the loop bench drives ref_in; the feedback from a
* tspc_div2 as in pll_top (its output stage sets fb's edge), clocked at twice the reference through a
* kit buffer. The clock's period is dstep/2 longer than half the reference's, so the feedback's edge
* moves dstep a cycle against the reference. @FBSTART@ places the first feedback edge (the
* divider's starting state picks one of two clock edges; the script tries both).
Vclkr cr 0 pulse(0 {vdd} 2n 80p 80p {tref/2-80p} {tref})
Vclkf cf 0 pulse(0 {vdd} {2n+@FBSTART@} 80p 80p {tref/4-80p} {tref/2+dstep/2})
Xbr cr 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
Xbf cf 0 0 vdrv vdrv t1q sky130_fd_sc_hd__buf_2
Cw1 t1q 0 3f
Xt2 vddd 0 t1q fb tspc_div2
* loads as in pll_top: the logic-clock dividers and the route capacitance
Xtr vddd 0 ref ref2 tspc_div2
Xtf vddd 0 fb fb2 tspc_div2
Cwr ref 0 7.5f
Cwf fb 0 22.5f
Cwr2 ref2 0 22.5f
Cwf2 fb2 0 22.5f
Ven pfd_en 0 {vdd}
Xpfd vddd 0 ref fb pfd_en up upb dn dnb pfd
Xld vddd 0 ref fb up dn lk lockdet
Vpre preset 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
* boost low: the pump at its normal current (design/cpump.spice)
Vbst boost 0 0
Xcp vdda 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl boost cpump
Vctl vctrl 0 dc @VCTRL@
* @TSTEP@ steps: 2 ps, and 1 ps again where ngspice stops on a clock edge at 2 ps ("timestep too
* small", seen at tt on the 16-cycle deck of commit 7ea6911); 2 ps and 1 ps gave the same offset to
* 0.02 ps at tt (2026-12-21, schematic)
.tran @TSTEP@ {2n+@NCYC@.5*tref} 0 @TSTEP@
.control
set wr_vecnames
set wr_singlescale
run
wrdata @OUT@ v(ref) v(fb) i(Vctl) v(up) v(dn)
.endc
.end
