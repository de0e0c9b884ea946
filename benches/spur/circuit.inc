* The spur bench's circuit (benches/spur.py): bias, pump, filter, window comparator, detector and
* lock detector as transistors, wired and loaded as design/pll_top.spice has them around vctrl,
* ref_in and fb. The stimulus (supplies, clocks, static bits, the detector or its stand-in) is the
* including deck's.
* Instance order: each transistor's mismatch draw follows its place in the deck (the kit's AGAUSS is
* evaluated instance by instance from the header's seed), so every deck of one run includes this
* file first and adds its own transistors after it: the bias, pump and filter then get the same draw
* in every process of a run. en's kit buffer and the bias block come first, as in the stack's bench
* circuit (benches/stackrun.py), so the bias block's draw is the same there too.
* Nets the including deck drives: vdda, vddd, vdrv (the clock buffers' supply), en, preset, pfd_en,
* t2 t1 t0, boost (through the kit buffers here), cr (the reference's clock source) and cf (the
* feedback divider's clock source); it adds the detector between ref_in, fb, pfd_en_b and up upb dn
* dnb.
Xben en 0 0 vddd vddd en_b sky130_fd_sc_hd__buf_1
Xbias vdda 0 en_b i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xcp vdda 0 i_cp up upb dn dnb preset_b vpreset t2_b t1_b t0_b vcp boost_b cpump
* a 0 V ammeter between the pump and vctrl: the pump's current into the node
Vm_cp vcp vctrl 0
Xlpf vctrl 0 lpf
* the window comparator on vctrl (gates only, a few fF and its leakage), as in pll_top
Xvwin vdda 0 en_b vctrl vhi vlo vwin
* bias outputs of the blocks not here into stand-ins of their receivers (diodes, as
* benches/loop/pfd_offset.sp has them)
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bias row wires as in pll_top
cw_i_vco i_vco 0 45f
cw_vvar vvar 0 45f
cw_va va 0 45f
cw_stup stup 0 45f
cw_i_div_hi i_div_hi 0 30f
cw_i_div_lo i_div_lo 0 30f
cw_i_c2c i_c2c 0 30f
cw_i_buf i_buf 0 45f
cw_i_cp i_cp 0 8f
cw_vpreset vpreset 0 8f
* static bits through the logic's kit buffers and their ~300 um to the pump row, as in pll_top
Xbpr preset 0 0 vddd vddd preset_b sky130_fd_sc_hd__buf_1
Xbpe pfd_en 0 0 vddd vddd pfd_en_b sky130_fd_sc_hd__buf_1
Xbt2 t2 0 0 vddd vddd t2_b sky130_fd_sc_hd__buf_1
Xbt1 t1 0 0 vddd vddd t1_b sky130_fd_sc_hd__buf_1
Xbt0 t0 0 0 vddd vddd t0_b sky130_fd_sc_hd__buf_1
Xbbs boost 0 0 vddd vddd boost_b sky130_fd_sc_hd__buf_1
cw_preset preset_b 0 45f
cw_pfd_en pfd_en_b 0 45f
cw_t2 t2_b 0 45f
cw_t1 t1_b 0 45f
cw_t0 t0_b 0 45f
cw_boost boost_b 0 45f
* the reference through a kit buffer, as the benches drive ref_in; its loads as in pll_top: the
* logic-clock divider and ~50 um of wire (the detector's and the lock detector's gates are theirs)
Xbr cr 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2
Xtspc_ref vddd 0 ref_in clk_ref2 tspc_div2
cw_ref_in ref_in 0 7.5f
cw_clk_ref2 clk_ref2 0 22.5f
c_logic_clk_ref2 clk_ref2 0 2f
* the feedback from the chain's last tspc_div2 (its output stage sets fb's edge), clocked through a
* kit buffer as the chain's tspc_div2 before it would drive it; fb's loads as in pll_top: the
* fb_div2 divider and ~150 um of wire
Xbf cf 0 0 vdrv vdrv t1q sky130_fd_sc_hd__buf_2
cw_t1q t1q 0 3f
Xtspc2 vddd 0 t1q fb tspc_div2
cw_fb fb 0 22.5f
Xtspc_fb vddd 0 fb fb_div2 tspc_div2
cw_fb_div2 fb_div2 0 22.5f
c_logic_fb_div2 fb_div2 0 2f
* the lock detector on ref_in, fb, up and dn, its output to the logic
Xlockdet vddd 0 ref_in fb up dn lk lockdet
cw_lk lk 0 22.5f
c_logic_lk lk 0 2f
* pfd to pump ~30 um
cw_up up 0 4.5f
cw_upb upb 0 4.5f
cw_dn dn 0 4.5f
cw_dnb dnb 0 4.5f
* vwin's outputs to the logic (~300 um each)
cw_vhi vhi 0 45f
cw_vlo vlo 0 45f
c_logic_vhi vhi 0 2f
c_logic_vlo vlo 0 2f
