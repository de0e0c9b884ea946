* cml2cmos's inner edges for the jitter budget (benches/blocknoise.py): the cell driven by the chain
* run's own lo-divider outputs (chain.sp's v(lq_p), v(lq_n) from its window, replayed as sources: the
* input as the cell saw it in the chain), bias as transistors, out loaded as in design/pll_top.spice
* (the first tspc_div2 and its route). The transient gives the slews of x (the mirrors' node into the
* first inverter), y and out, each where the next stage switches.
* Filled in by benches/blocknoise.py: @HEADER@ @NETLIST@ @PWLP@ @PWLN@ @TSTOP@ @OUT@
.include @HEADER@
.include @NETLIST@
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Xbias vdda 0 vddd i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vinp lq_p 0 pwl(
@PWLP@
+ )
Vinn lq_n 0 pwl(
@PWLN@
+ )
Xc2c vddd 0 i_c2c lq_p lq_n c2c_out cml2cmos
cw_c2c_out c2c_out 0 3f
Xt1 vddd 0 c2c_out t1q tspc_div2
cw_t1q t1q 0 3f
.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran 2p @TSTOP@ 0 2p
rusage accept
wrdata @OUT@ v(lq_p) v(lq_n) v(xc2c.x) v(xc2c.y) v(c2c_out)
.endc
.end
