* pll_top: the level above the cells of ebepll. It instantiates every cell, the coil's model and the
* inter-block wire loads. It is .include'd by decks and never listed as a cell.
* Static control inputs (en, band b3..b0, preset, pfd_en, trim t2..t0, the pump's boost) arrive through
* sky130_fd_sc_hd__buf_1 cells, as the synthesized logic drives them.
* Wire loads cw_*: estimated route length from the floor plan at ~0.15 fF/um (metal 1-3):
*   coil 250 x 250 um at the east edge, stack beside it (tank nets <= 30 um), outbuf north of the
*   stack (<= 60 um), CML dividers west of the stack (<= 80 um), pfd, lockdet, cpump, lpf and bias
*   in a row further west (<= 150 um), the logic at the west end.
* Ports: vdda vddd vss ref_in en b3 b2 b1 b0 preset pfd_en t2 t1 t0 boost clk_out_p clk_out_n
*        fb fb_div2 clk_ref2 lk vctrl vhi vlo
.subckt pll_top vdda vddd vss ref_in en b3 b2 b1 b0 preset pfd_en t2 t1 t0 boost clk_out_p clk_out_n
+ fb fb_div2 clk_ref2 lk vctrl vhi vlo

* ---- control inputs through kit buffers (the logic's output drivers) ----
Xben en vss vss vddd vddd en_b sky130_fd_sc_hd__buf_1
Xbb3 b3 vss vss vddd vddd b3_b sky130_fd_sc_hd__buf_1
Xbb2 b2 vss vss vddd vddd b2_b sky130_fd_sc_hd__buf_1
Xbb1 b1 vss vss vddd vddd b1_b sky130_fd_sc_hd__buf_1
Xbb0 b0 vss vss vddd vddd b0_b sky130_fd_sc_hd__buf_1
Xbpr preset vss vss vddd vddd preset_b sky130_fd_sc_hd__buf_1
Xbpe pfd_en vss vss vddd vddd pfd_en_b sky130_fd_sc_hd__buf_1
Xbt2 t2 vss vss vddd vddd t2_b sky130_fd_sc_hd__buf_1
Xbt1 t1 vss vss vddd vddd t1_b sky130_fd_sc_hd__buf_1
Xbt0 t0 vss vss vddd vddd t0_b sky130_fd_sc_hd__buf_1
Xbbs boost vss vss vddd vddd boost_b sky130_fd_sc_hd__buf_1
* logic at the west end: band bits run ~450 um to the stack, the others ~300 um to the pump row
cw_b3 b3_b vss 68f
cw_b2 b2_b vss 68f
cw_b1 b1_b vss 68f
cw_b0 b0_b vss 68f
cw_en en_b vss 45f
cw_preset preset_b vss 45f
cw_pfd_en pfd_en_b vss 45f
cw_t2 t2_b vss 45f
cw_t1 t1_b vss 45f
cw_t0 t0_b vss 45f
cw_boost boost_b vss 45f

* ---- bias: currents to every block, vpreset, vvar, va and the start-up flag stup ----
Xbias vdda vss en_b i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
* bias row to the stack ~300 um, to the dividers ~200 um, to the pump ~50 um
cw_i_vco i_vco vss 45f
cw_vvar vvar vss 45f
cw_va va vss 45f
cw_stup stup vss 45f
cw_i_div_hi i_div_hi vss 30f
cw_i_div_lo i_div_lo vss 30f
cw_i_c2c i_c2c vss 30f
cw_i_buf i_buf vss 45f
cw_i_cp i_cp vss 8f
cw_vpreset vpreset vss 8f

* ---- the current-reuse stack (LC oscillator over the injection-locked divide-by-2) and its coil ----
Xstack vdda vss i_vco vctrl vvar va stup b3_b b2_b b1_b b0_b tank_p tank_n ctap div_ip div_in div_qp div_qn stack
Xcoil tank_p tank_n ctap coil
* tank to coil <= 30 um and to the output buffer <= 60 um: 90 um a side
cw_tank_p tank_p vss 13.5f
cw_tank_n tank_n vss 13.5f

* ---- output buffer into the converter's clock input ----
Xobuf vdda vss i_buf tank_p tank_n clk_out_p clk_out_n outbuf

* ---- divider chain: ILFD (in the stack) / 2, CML / 2, CML / 2, cml2cmos, TSPC / 2, TSPC / 2 ----
Xdivhi vddd vss i_div_hi div_ip div_in hq_p hq_n hqb_p hqb_n cml_div2
* the Q phases' dummy: the same cell with no bias current presents the I phases' load
Xdivq vddd vss vss div_qp div_qn dq_p dq_n dqb_p dqb_n cml_div2
* stack to the CML dividers <= 80 um
cw_div_ip div_ip vss 12f
cw_div_in div_in vss 12f
cw_div_qp div_qp vss 12f
cw_div_qn div_qn vss 12f
Xdivlo vddd vss i_div_lo hq_p hq_n lq_p lq_n lqb_p lqb_n cml_div2
* abutting dividers: ~20 um
cw_hq_p hq_p vss 3f
cw_hq_n hq_n vss 3f
Xc2c vddd vss i_c2c lq_p lq_n c2c_out cml2cmos
cw_lq_p lq_p vss 3f
cw_lq_n lq_n vss 3f
Xtspc1 vddd vss c2c_out t1q tspc_div2
cw_c2c_out c2c_out vss 3f
Xtspc2 vddd vss t1q fb tspc_div2
cw_t1q t1q vss 3f
* fb runs from the divider column to the pfd/lockdet row: ~150 um
cw_fb fb vss 22.5f

* ---- logic clocks: fb / 2 for the band search counter, ref / 2 for the logic ----
Xtspc_fb vddd vss fb fb_div2 tspc_div2
Xtspc_ref vddd vss ref_in clk_ref2 tspc_div2
* to the logic at the west end: ~150 um each
cw_fb_div2 fb_div2 vss 22.5f
cw_clk_ref2 clk_ref2 vss 22.5f
cw_ref_in ref_in vss 7.5f

* ---- detector, lock detector, pump, filter ----
Xpfd vddd vss ref_in fb pfd_en_b up upb dn dnb pfd
Xlockdet vddd vss ref_in fb up dn lk lockdet
Xcp vdda vss i_cp up upb dn dnb preset_b vpreset t2_b t1_b t0_b vctrl boost_b cpump
* pfd to pump ~30 um
cw_up up vss 4.5f
cw_upb upb vss 4.5f
cw_dn dn vss 4.5f
cw_dnb dnb vss 4.5f
cw_lk lk vss 22.5f
Xlpf vctrl vss lpf
* pump and filter row to the stack's varactor wells: ~150 um
cw_vctrl vctrl vss 22.5f

* ---- control-voltage window comparator: tells the logic when vctrl nears an end of its window
* ---- (drift tracking, design review R12; docs/blocks.md) ----
Xvwin vdda vss en_b vctrl vhi vlo vwin
* vwin sits in the pump row; its outputs run to the logic at the west end: ~300 um each
cw_vhi vhi vss 45f
cw_vlo vlo vss 45f
.ends pll_top
