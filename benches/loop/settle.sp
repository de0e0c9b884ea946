* settling run of the loop bench's two-run form: the loop of pll_top with the stack, its coil, the
* output buffer and the whole divider chain replaced by the behavioural oscillator-and-divider
* (design/behavioural/vcodiv_beh.spice), fitted to the same run's tuning sweep and to the transistor
* loop's free-running frequency; bias, pfd, lockdet, cpump, lpf, vwin and the logic-clock dividers are
* the transistor cells, wired and loaded as in design/pll_top.spice. It starts from the transistor
* loop's state at the release (filter voltages, feedback phase; the time shifted so that the release
* falls at 8 ns) and runs to the end of the full form. A first run of the same deck to the release
* only gives the behavioural feedback's and the reference buffer's delays, which the bench takes out
* of the second run's starting phases (benches/pll.py, settle_run).
* Filled in by benches/pll.py: @HEADER@ @NETLIST@ @F0@ @V0@ @KV@ @KV2@ @VMIN@ @VMAX@ @VC@ @V1@
* @X0@ @Y0@ @FREF@ @REFDELAY@ @TREL@ @TSTOP@ @OUT@ @CSTACK@
.include @HEADER@
.include @NETLIST@
.include design/behavioural/vcodiv_beh.spice
.param tref={1/@FREF@}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref r0 0 pulse(0 {vdd} @REFDELAY@ 80p 80p {tref/2-80p} {tref})
Xbref r0 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2
Ven en 0 {vdd}
Vpre preset 0 0
Vpfden pfd_en 0 pwl(0 0 @TREL@ 0 {@TREL@+100p} {vdd})
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
* boost low: the pump at its normal current (design/cpump.spice)
Vbst boost 0 0
Xben en 0 0 vddd vddd en_b sky130_fd_sc_hd__buf_1
Xbpr preset 0 0 vddd vddd preset_b sky130_fd_sc_hd__buf_1
Xbpe pfd_en 0 0 vddd vddd pfd_en_b sky130_fd_sc_hd__buf_1
Xbt2 t2 0 0 vddd vddd t2_b sky130_fd_sc_hd__buf_1
Xbt1 t1 0 0 vddd vddd t1_b sky130_fd_sc_hd__buf_1
Xbt0 t0 0 0 vddd vddd t0_b sky130_fd_sc_hd__buf_1
Xbbst boost 0 0 vddd vddd boost_b sky130_fd_sc_hd__buf_1
Xbias vdda 0 en_b i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
* the bias outputs of the replaced blocks into stand-ins of their receivers (diodes)
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the reference's wire as pll_top has it (~50 um)
cw_ref_in ref_in 0 7.5f
Xosc vctrl fb_beh vddd 0 vcodiv_beh f0=@F0@ v0=@V0@ kv=@KV@ kv2=@KV2@ n=32 vmin=@VMIN@ vmax=@VMAX@
* the divided clock reaches fb through a kit buffer, as the transistor divider's last stage drives it:
* a real edge on the detector's input (the behavioural output's own 1 kOhm edge read 3-9 fC a cycle
* where the detector gives 6-12 fC: docs/notes/loop-settle-model-gap.md); its delay is the
* calibration run's to take out
Xbfb fb_beh 0 0 vddd vddd fb sky130_fd_sc_hd__buf_2
cw_fb fb 0 22.5f
Xtspc_fb vddd 0 fb fb_div2 tspc_div2
Xtspc_ref vddd 0 ref_in clk_ref2 tspc_div2
* the logic clocks' wires to the logic (~150 um each) and its inputs (~2 fF), as in pll_top and loop.sp
cw_fb_div2 fb_div2 0 22.5f
cw_clk_ref2 clk_ref2 0 22.5f
c_logic_fb_div2 fb_div2 0 2f
c_logic_clk_ref2 clk_ref2 0 2f
Xpfd vddd 0 ref_in fb pfd_en_b up upb dn dnb pfd
Xlockdet vddd 0 ref_in fb up dn lk lockdet
Xcp vdda 0 i_cp up upb dn dnb preset_b vpreset t2_b t1_b t0_b vctrl boost_b cpump
cw_up up 0 4.5f
cw_upb upb 0 4.5f
cw_dn dn 0 4.5f
cw_dnb dnb 0 4.5f
cw_lk lk 0 22.5f
c_logic_lk lk 0 2f
Xlpf vctrl 0 lpf
* the window comparator on vctrl, its outputs to the logic (~300 um each), as in pll_top
Xvwin vdda 0 en_b vctrl vhi vlo vwin
cw_vhi vhi 0 45f
cw_vlo vlo 0 45f
c_logic_vhi vhi 0 2f
c_logic_vlo vlo 0 2f
* the stack's capacitance on vctrl (varactor wells, the 150 um route), measured by the same run at the lock
* point (benches/loop/stack_cv.sp): the behavioural oscillator has none of its own
c_stack_load vctrl 0 @CSTACK@
.ic v(vctrl)=@VC@ v(xlpf.nz)=@V1@ v(xosc.x)=@X0@ v(xosc.y)=@Y0@
.options method=trap
* 50 ps steps at most: 128 a cycle of the behavioural divided oscillator (156 MHz); the transistor
* detector's and pump's edges set their own shorter steps
.tran 10p @TSTOP@ 0 50p
.control
set wr_vecnames
set wr_singlescale
save v(ref_in) v(fb) v(vctrl) v(xlpf.nz) v(lk)
run
wrdata @OUT@ v(ref_in) v(fb) v(vctrl) v(xlpf.nz) v(lk)
rusage totiter accept traniter trantime
.endc
.end
