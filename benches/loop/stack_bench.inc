* the stack's bench circuit for the loop script's tuning and load decks (benches/loop/tune.sp,
* benches/loop/stack_cv.sp): the stack with its coil, its bias and its next stages (the output buffer
* into the converter's 200 fF, the hi CML divider, the Q phases' dummy), the band code through the
* logic's kit buffers and wire loads as in design/pll_top.spice; vctrl held by the source Vctl.
* Filled in by benches/corner.py: @RLO@ @RC2C@ @VB3@..@VB0@ (each band bit's source: a level, or a pwl when the
* code steps inside the transient) and @VCTRL@ (a level, or a level and a pwl staircase)
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Xben en 0 0 vddd vddd en_b sky130_fd_sc_hd__buf_1
Xbias vdda 0 en_b i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
* bias outputs whose blocks are not in this bench go into stand-ins of their receivers (diodes)
* (@RLO@ and @RC2C@: these two diodes, or a comment where the deck has the lo divider and cml2cmos)
@RLO@
@RC2C@
Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* band code through the logic's kit buffers, wire loads as in pll_top
Vb3 b3 0 @VB3@
Vb2 b2 0 @VB2@
Vb1 b1 0 @VB1@
Vb0 b0 0 @VB0@
Xbb3 b3 0 0 vddd vddd b3_b sky130_fd_sc_hd__buf_1
Xbb2 b2 0 0 vddd vddd b2_b sky130_fd_sc_hd__buf_1
Xbb1 b1 0 0 vddd vddd b1_b sky130_fd_sc_hd__buf_1
Xbb0 b0 0 0 vddd vddd b0_b sky130_fd_sc_hd__buf_1
cw_b3 b3_b 0 68f
cw_b2 b2_b 0 68f
cw_b1 b1_b 0 68f
cw_b0 b0_b 0 68f
cw_i_vco i_vco 0 45f
cw_vvar vvar 0 45f
* control voltage held by the bench at each point of the list, through the filter's C2 node
Vctl vctrl 0 dc @VCTRL@ ac 1
cw_vctrl vctrl 0 22.5f
Xstack vdda 0 i_vco vctrl vvar va stup b3_b b2_b b1_b b0_b tank_p tank_n ctap div_ip div_in div_qp div_qn stack
Xcoil tank_p tank_n ctap coil
cw_tank_p tank_p 0 13.5f
cw_tank_n tank_n 0 13.5f
Xobuf vdda 0 i_buf tank_p tank_n clk_out_p clk_out_n outbuf
c_conv_in clk_out_p clk_out_n 200f
Xdivhi vddd 0 i_div_hi div_ip div_in hq_p hq_n hqb_p hqb_n cml_div2
Xdivq vddd 0 0 div_qp div_qn dq_p dq_n dqb_p dqb_n cml_div2
cw_div_ip div_ip 0 12f
cw_div_in div_in 0 12f
cw_div_qp div_qp 0 12f
cw_div_qn div_qn 0 12f
cw_hq_p hq_p 0 3f
cw_hq_n hq_n 0 3f
