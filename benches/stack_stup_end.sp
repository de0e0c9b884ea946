* stack tail at the end of the start-up window (design review R11): supplies and en ramp from 0 together
* (every node at 0, uic); while stup is high the bias block sinks 8x i_vco into the stack's diode and 7
* more, and the tail filter is bypassed; when stup falls the bypass opens first and the boost ends ~15 ns
* later. The oscillator and the ring are damped still (nothing here needs them: the tail gate is set
* by the diode), so the run can take coarse steps to several us. Bias block, stack, coil, band code 7, vctrl 0.85 V.
* Figures: stup_fall_ns (stup crossing vdd/2), i_tail_before_ma and i_tail_after_ma (the stack's
* supply current less i_vco, i.e. the tail's, 50-10 ns before stup falls and 1.4-1.5 us after),
* tail_step_pct (their difference in % of the latter), tg_step_mv (the tail gate's move across the same
* instants).
* Run by hand from the repository root (tt); for another corner replace the .lib line as the sign-off
* tool's header does.
.param vdd=1.8
.param coil_q=11
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/stack.spice
.include design/bias.spice
.include design/coil.spice
.param tramp=50n

Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vstk vstk 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 {tramp} {vdd})
Ven en 0 pwl(0 0 {tramp} {vdd})
Xben en 0 0 vddd vddd en_b sky130_fd_sc_hd__buf_1
Xbias vdda 0 en_b i_vcob i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_i_vco i_vco 0 45f
* i_vco's current, to take the diodes' share out of the stack's supply current
Vmi i_vco i_vcob 0
cw_vvar vvar 0 45f
cw_va va 0 45f
cw_stup stup 0 45f
Xbb3 0 0 0 vddd vddd b3_b sky130_fd_sc_hd__buf_1
Xbb2 vddd 0 0 vddd vddd b2_b sky130_fd_sc_hd__buf_1
Xbb1 vddd 0 0 vddd vddd b1_b sky130_fd_sc_hd__buf_1
Xbb0 vddd 0 0 vddd vddd b0_b sky130_fd_sc_hd__buf_1
Vctl vctl_src 0 pwl(0 0 {tramp} 0.85)
Rctl vctl_src vctrl 1k
c_lpf_c2 vctrl 0 0.67p
Xstack vstk 0 i_vco vctrl vvar va stup b3_b b2_b b1_b b0_b tank_p tank_n ctap div_ip div_in div_qp div_qn stack
Xcoil tank_p tank_n ctap coil
cw_tank_p tank_p 0 43.5f
cw_tank_n tank_n 0 43.5f
* differential damping across the tank and the ring's outputs holds both still (no DC effect: the
* nodes of each pair sit at the same DC), so coarse steps are safe
Rdt tank_p tank_n 100
Rdi div_ip div_in 100
Rdq div_qp div_qn 100

.options method=gear
.tran 1n 5.2u 0 2n uic

.control
run
let vh = v(vdda)[length(v(vdda))-1]/2
meas tran st_f when v(stup)=$&vh fall=1
let stup_fall_ns = st_f*1e9
let tb1 = st_f - 50e-9
let tb2 = st_f - 10e-9
let ta1 = st_f + 1.4e-6
let ta2 = st_f + 1.5e-6
let itail = -i(vstk) - i(vmi)
meas tran ib avg itail from=$&tb1 to=$&tb2
meas tran ia avg itail from=$&ta1 to=$&ta2
meas tran gb avg v(xstack.tg) from=$&tb1 to=$&tb2
meas tran ga avg v(xstack.tg) from=$&ta1 to=$&ta2
let i_tail_before_ma = ib*1e3
let i_tail_after_ma = ia*1e3
let tail_step_pct = 100*(ia - ib)/ia
let tg_step_mv = 1e3*(ga - gb)
echo "stup_fall_ns = $&stup_fall_ns"
echo "i_tail_before_ma = $&i_tail_before_ma"
echo "i_tail_after_ma = $&i_tail_after_ma"
echo "tail_step_pct = $&tail_step_pct"
echo "tg_step_mv = $&tg_step_mv"
.endc
.end
