* headroom bench (design review R2, R8): every block's current from the bias block's mirrors, the
* pump's current times R1, and the stack's node voltages while it oscillates, on the band code 7 at
* vctrl = vpreset. Each block has its own supply source so that its current reads alone; the blocks,
* the coil and the wire loads are wired as in design/pll_top.spice.
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/coil.spice
Vbias vbias 0 {vdd}
Vstack vstack 0 {vdd}
Vobuf vobuf 0 {vdd}
Vdivhi vdivhi 0 {vdd}
Vdivq vdivq 0 {vdd}
Vdivlo vdivlo 0 {vdd}
Vc2c vc2c 0 {vdd}
Vcp vcp 0 {vdd}
Vlogic vlogic 0 {vdd}
Ven en 0 {vdd}
Xben en 0 0 vlogic vlogic en_b sky130_fd_sc_hd__buf_2
Xbias vbias 0 en_b i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
* band code 7 (0111) through the logic's buffers
Vb3 b3 0 0
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Xbb3 b3 0 0 vlogic vlogic b3_b sky130_fd_sc_hd__buf_2
Xbb2 b2 0 0 vlogic vlogic b2_b sky130_fd_sc_hd__buf_2
Xbb1 b1 0 0 vlogic vlogic b1_b sky130_fd_sc_hd__buf_2
Xbb0 b0 0 0 vlogic vlogic b0_b sky130_fd_sc_hd__buf_2
Vctl vctrl 0 0.85
Xstack vstack 0 i_vco vctrl vvar va stup b3_b b2_b b1_b b0_b tank_p tank_n ctap div_ip div_in div_qp div_qn stack
Xcoil tank_p tank_n ctap coil
cw_tank_p tank_p 0 13.5f
cw_tank_n tank_n 0 13.5f
Xobuf vobuf 0 i_buf tank_p tank_n clk_out_p clk_out_n outbuf
c_conv_in clk_out_p clk_out_n 200f
Xdivhi vdivhi 0 i_div_hi div_ip div_in hq_p hq_n hqb_p hqb_n cml_div2
Xdivq vdivq 0 0 div_qp div_qn dq_p dq_n dqb_p dqb_n cml_div2
Xdivlo vdivlo 0 i_div_lo hq_p hq_n lq_p lq_n lqb_p lqb_n cml_div2
Xc2c vc2c 0 i_c2c lq_p lq_n c2c_out cml2cmos
Xtspc1 vlogic 0 c2c_out t1q tspc_div2
cw_div_ip div_ip 0 12f
cw_div_in div_in 0 12f
cw_div_qp div_qp 0 12f
cw_div_qn div_qn 0 12f
* the pump with its switches held: up on for the first operating point, off for the second
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vpre preset 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
* boost low: the pump at its normal current (design/cpump.spice)
Vbst boost 0 0
Vcpo cpo 0 0.85
Xcp vcp 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 cpo boost cpump
* the loop filter alone, for R1 from its admittance at 1 GHz (C1 and C2 nearly shorts there)
Vr1 r1p 0 dc 0.85 ac 1
Xlpf r1p 0 lpf
Ikick tank_n tank_p pulse(0 20u 0.2n 10p 10p 50p 1)
Ikickr div_in div_ip pulse(0 20u 0.2n 10p 10p 50p 1)
.options method=trap
.control
* the transient first, from a fresh operating point (a later one starts from the previous
* analysis's state: docs/notes/loop-tune-fresh-op.md); then the pump's and the filter's points
tran 4p 60n 0 4p
meas tran i_stack avg i(Vstack) from=40n to=60n
meas tran i_obuf avg i(Vobuf) from=40n to=60n
meas tran i_divhi avg i(Vdivhi) from=40n to=60n
meas tran i_divq avg i(Vdivq) from=40n to=60n
meas tran i_divlo avg i(Vdivlo) from=40n to=60n
meas tran i_c2c avg i(Vc2c) from=40n to=60n
meas tran i_cp avg i(Vcp) from=40n to=60n
meas tran i_bias avg i(Vbias) from=40n to=60n
meas tran v_tail avg v(xstack.vt) from=40n to=60n
meas tran v_ctap avg v(ctap) from=40n to=60n
meas tran v_s1 avg v(xstack.s1) from=40n to=60n
meas tran v_s2 avg v(xstack.s2) from=40n to=60n
meas tran v_dip avg v(div_ip) from=40n to=60n
meas tran tp_max max v(tank_p) from=40n to=60n
meas tran tp_min min v(tank_p) from=40n to=60n
let i_stack_ma = -i_stack*1e3
let i_outbuf_ma = -i_obuf*1e3
let i_div_hi_ma = -i_divhi*1e3
let i_div_dummy_ma = -i_divq*1e3
let i_div_lo_ma = -i_divlo*1e3
let i_c2c_ma = -i_c2c*1e3
let i_cpump_ma = -i_cp*1e3
let i_bias_ma = -i_bias*1e3
let vds_tail_v = v(vstack)[0] - v_tail
let swing_tank_vpk = (tp_max - tp_min)/2
echo "i_stack_ma = $&i_stack_ma"
echo "i_outbuf_ma = $&i_outbuf_ma"
echo "i_div_hi_ma = $&i_div_hi_ma"
echo "i_div_dummy_ma = $&i_div_dummy_ma"
echo "i_div_lo_ma = $&i_div_lo_ma"
echo "i_c2c_ma = $&i_c2c_ma"
echo "i_cpump_ma = $&i_cpump_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "v_tail_v = $&v_tail"
echo "vds_tail_v = $&vds_tail_v"
echo "v_ctap_v = $&v_ctap"
echo "v_ring_src1_v = $&v_s1"
echo "v_ring_src2_v = $&v_s2"
echo "v_div_ip_dc_v = $&v_dip"
echo "swing_tank_vpk = $&swing_tank_vpk"
* each analysis is its own plot: carry values across them as strings. reset first: from the
* transient's end state the operating point failed at ss, 1.71 V, -40 C (every stepping method,
* docs/notes/stack-headroom-op-after-tran.md); from the netlist's own start it converges
reset
op
let vddv = v(vlogic)
let ioff = i(Vcpo)
set vdd_s = "$&vddv"
set ioff_s = "$&ioff"
alter Vup dc = $vdd_s
alter Vupb dc = 0
op
let icp_up_ua = (i(Vcpo) - $ioff_s)*1e6
set icp_s = "$&icp_up_ua"
echo "icp_up_ua = $&icp_up_ua"
alter Vup dc = 0
alter Vupb dc = $vdd_s
ac lin 1 1e9 1e9
let r1_kohm = 1e-3/real(-i(Vr1))
let icp_r1_v = $icp_s*1e-6*r1_kohm*1e3
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1_v"
.endc
.end
