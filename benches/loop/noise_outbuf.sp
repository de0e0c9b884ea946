* output-buffer edge bench of the jitter budget (benches/blocknoise.py): outbuf, bias as transistors,
* into the converter's 200 fF and 60 um of wire a side, driven by a stand-in of the tank at the lock
* point: a differential sinusoid of the swing that the tuning run measured there (single-ended peak
* @AMP@ V at @FOUT@ Hz), through 100 Ohm a side and the tank's route as in design/pll_top.spice. The
* transient gives the differential output's slew at its crossings (from @TSTART@ s on: the tail
* mirror's gate settles with ~10 ns, benches/outbuf.sp); .noise at the operating point (the input
* AC-coupled inside the cell: the pairs balanced, the output at its crossing) the noise voltage there.
* Filled in by benches/blocknoise.py: @HEADER@ @NETLIST@ @AMP@ @FOUT@ @TSTOP@ @TSTART@ @OUT@
.include @HEADER@
.include @NETLIST@
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
* the .noise analysis's input source (its output is all this bench reads): an ac source on its own
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
Xbias vdda 0 vddd i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the tank's stand-in (its DC does not reach the cell's AC-coupled gates)
Vtp tp 0 dc 0.75 sin(0.75 @AMP@ @FOUT@ 0 0 0)
Vtn tn 0 dc 0.75 sin(0.75 @AMP@ @FOUT@ 0 0 180)
Rtp tp tank_p 100
Rtn tn tank_n 100
cw_tank_p tank_p 0 13.5f
cw_tank_n tank_n 0 13.5f
Xobuf vdda 0 i_buf tank_p tank_n clk_out_p clk_out_n outbuf
c_conv_in clk_out_p clk_out_n 200f
cw_outp clk_out_p 0 9f
cw_outn clk_out_n 0 9f
.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran 2p @TSTOP@ @TSTART@ 2p
rusage accept
wrdata @OUT@_tran.txt v(clk_out_p) v(clk_out_n)
op
let d_out = v(clk_out_p) - v(clk_out_n)
echo "outbuf_d_out_v = $&d_out"
noise v(clk_out_p,clk_out_n) Vnin dec 10 1e3 1e11
setplot noise1
wrdata @OUT@_noise.txt onoise_spectrum
.endc
.end
