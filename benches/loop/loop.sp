* transistor loop of ebepll (design review R10): pll_top, every analog block as transistors, with the
* coil model and the inter-block wire loads. It starts on the band code and control voltage that the
* same run's tuning sweep gives for 5.00 GHz and holds pfd_en low; one transient, one pass: the
* control section stops at the hold's end, measures the feedback's phase and period and the
* reference buffer's delay, places the release 1 ns after a feedback edge and the reference's next
* edge a phase step ahead of the feedback's next (alter), and resumes to a length after the release
* fixed before the run (benches/pll.py, release_control).
* Filled in by benches/pll.py: @HEADER@ @NETLIST@ @B3@..@B0@ @VCTRL0@ @FREF@ @TMAX@ @OUT@ @SOLVER@ and
* the control lines of the hold, the release and the main stretch (RELEASE, inside .control)
.include @HEADER@
.include @NETLIST@
.include design/coil.spice
.include design/pll_top.spice
.param tref={1/@FREF@}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
* the reference: a pulse through a kit buffer on its own supply (a real source with real edges)
Vdrv vdrv 0 {vdd}
Vref r0 0 pulse(0 {vdd} 0 80p 80p {tref/2-80p} {tref})
Xbref r0 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2
* the logic's outputs, held as it holds them after its search: enabled, the band code, no preset,
* trim at its nominal 100, no boost; pfd_en low until the release (its delay is set at the hold's end)
Ven en 0 {vdd}
Vb3 b3 0 {@B3@*vdd}
Vb2 b2 0 {@B2@*vdd}
Vb1 b1 0 {@B1@*vdd}
Vb0 b0 0 {@B0@*vdd}
Vpre preset 0 0
Vpfden pfd_en 0 pulse(0 {vdd} 1 100p 100p 1 2)
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Vbst boost 0 0
Xtop vdda vddd 0 ref_in en b3 b2 b1 b0 preset pfd_en t2 t1 t0 boost clk_out_p clk_out_n fb fb_div2 clk_ref2 lk vctrl vhi vlo pll_top
* loads: the converter's 200 fF differential clock input; the logic's inputs (kit flip-flop clocks
* and data, about 2 fF each)
c_conv_in clk_out_p clk_out_n 200f
c_logic_fb_div2 fb_div2 0 2f
c_logic_clk_ref2 clk_ref2 0 2f
c_logic_lk lk 0 2f
c_logic_vhi vhi 0 2f
c_logic_vlo vlo 0 2f
* start-up kicks, as benches/stackrun.py gives them (in silicon, noise and mismatch start the tank and
* the ring): 200 fC into the tank at 0.2 ns, so that it reaches its swing within a few ns at every
* corner (docs/notes/loop-tune-slow-start.md); 2 fC into the ring at 0.2, 4.2 and 8.2 ns
Ikick xtop.tank_n xtop.tank_p pulse(0 10m 0.2n 5p 5p 20p 1)
Ikickr xtop.div_in xtop.div_ip pulse(0 0.1m 0.2n 5p 5p 20p 4n 3)
* the filter starts charged to the control voltage for 5.00 GHz (both capacitors)
.ic v(vctrl)=@VCTRL0@ v(xtop.xlpf.nz)=@VCTRL0@
.options method=trap
* the linear solver: the default, or KLU where the default failed (benches/pll.py, PASS_SOLVERS)
@SOLVER@
.tran 4p @TMAX@ 0 4p
.control
set wr_vecnames
set wr_singlescale
save v(ref_in) v(fb) v(vctrl) v(xtop.xlpf.nz) v(lk) v(pfd_en) i(Vdda) i(Vddd) v(xtop.tank_p) v(xtop.tank_n) v(xtop.div_ip) v(xtop.div_in)
@RELEASE@
wrdata @OUT@ v(ref_in) v(fb) v(vctrl) v(xtop.xlpf.nz) v(lk) i(Vdda) i(Vddd) v(xtop.tank_p) v(xtop.tank_n) v(xtop.div_ip) v(xtop.div_in)
rusage totiter accept traniter trantime
.endc
.end
