* reset-time bench of the loop script: the detector with the reference and feedback edges aligned,
* driving the pump's inputs (pfd and cpump as transistors, with the bias block): the time both
* outputs are high each cycle is the pump's overlap, the model's t_rst.
* Filled in by benches/pll.py: @HEADER@ @NETLIST@ @FREF@ @VDD@ @OUT@
.include @HEADER@
.include @NETLIST@
.param tref={1/@FREF@}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Xbias vdda 0 vddd i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* reference and feedback edges from one source, each through its own kit buffer (real edges)
Vclk c0 0 pulse(0 {vdd} 1n 80p 80p {tref/2-80p} {tref})
Xbr c0 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
Xbf c0 0 0 vdrv vdrv fb sky130_fd_sc_hd__buf_2
Xpfd vddd 0 ref fb vddd up upb dn dnb pfd
Xld vddd 0 ref fb up dn lk lockdet
Vpre preset 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Xcp vdda 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl cpump
Xlpf vctrl 0 lpf
.ic v(vctrl)=0.85 v(xlpf.nz)=0.85
.tran 2p {1n+4*tref} 0 2p
.control
set wr_vecnames
set wr_singlescale
run
wrdata @OUT@ v(up) v(dn) v(ref) v(fb)
.endc
.end
