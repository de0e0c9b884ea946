* stack power-up (design review R11): supplies and en ramp from 0 together (every node at 0, uic), the
* bias block starts, its start-up flag stup bypasses the stack's tail filter and boosts the tail gate's
* slewing, and the oscillator and the ILFD start. The stack with its coil, the bias block and the next
* stages as in design/pll_top.spice (output buffer into 200 fF, hi CML divider, Q dummy); band code 7,
* vctrl held at 0.85 V through 1 kOhm with the filter's C2. The run lasts 1 us, inside stup's window
* (it ends 2.1-3.5 us after en); benches/stack_stup_end.sp shows what the tail does when it ends.
* Figures: swing_end_vpk (tank_p's single-ended peak over the last 20 ns), t_swing_ns (end of the last
* 5 ns window whose peak swing is under 90 % of swing_end_vpk), t_div_ns (end of the last 20 ns window
* in which 8 periods of the divided clock do not span exactly 16 of the tank's, within 0.3 %),
* t_start_ns (the later of the two), div_ok (1 when the last 20 ns divide), swing_min_after_vpk (the
* least window swing after t_swing), i_stack_end_ma, stup_end (stup's level at the end, in V: still
* high).
* Run by hand from the repository root (tt); for another corner replace the .lib line as the sign-off
* tool's header does.
.param vdd=1.8
.param coil_q=11
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/stack.spice
.include design/bias.spice
.include design/outbuf.spice
.include design/cml_div2.spice
.include design/coil.spice

.param tramp=50n

Vdda vdda 0 pwl(0 0 {tramp} {vdd})
Vstk vstk 0 pwl(0 0 {tramp} {vdd})
Vddd vddd 0 pwl(0 0 {tramp} {vdd})
Ven en 0 pwl(0 0 {tramp} {vdd})
Xben en 0 0 vddd vddd en_b sky130_fd_sc_hd__buf_1
Xbias vdda 0 en_b i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_i_vco i_vco 0 45f
cw_vvar vvar 0 45f
cw_va va 0 45f
cw_stup stup 0 45f
* band code 7 (0111) through the logic's kit buffers, on the ramping logic supply
Xbb3 0 0 0 vddd vddd b3_b sky130_fd_sc_hd__buf_1
Xbb2 vddd 0 0 vddd vddd b2_b sky130_fd_sc_hd__buf_1
Xbb1 vddd 0 0 vddd vddd b1_b sky130_fd_sc_hd__buf_1
Xbb0 vddd 0 0 vddd vddd b0_b sky130_fd_sc_hd__buf_1
cw_b3 b3_b 0 68f
cw_b2 b2_b 0 68f
cw_b1 b1_b 0 68f
cw_b0 b0_b 0 68f
Vctl vctl_src 0 pwl(0 0 {tramp} 0.85)
Rctl vctl_src vctrl 1k
c_lpf_c2 vctrl 0 0.67p
Xstack vstk 0 i_vco vctrl vvar va stup b3_b b2_b b1_b b0_b tank_p tank_n ctap div_ip div_in div_qp div_qn stack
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
* a 1 fC kick into the tank and into the ring after the ramp (noise stands in: the netlist is symmetric)
Ikick tank_n tank_p pulse(0 20u 60n 10p 10p 50p 1)
Ikickr div_in div_ip pulse(0 20u 60n 10p 10p 50p 1)

.options method=trap
.tran 5p 1u 0 5p uic

.control
run
let tstop = 1e-6
let t_end0 = tstop - 20e-9
meas tran pmax max v(tank_p) from=t_end0 to=tstop
meas tran pmin min v(tank_p) from=t_end0 to=tstop
let swing_end_vpk = (pmax - pmin)/2
let thr = 0.9*swing_end_vpk
* 5 ns windows from 50 ns to the end: the last one under 90 % of the final swing
let t_swing_ns = 0
let swing_min_after_vpk = 10
let nw = floor((tstop - 50e-9)/5e-9)
let k = 0
while k < nw
  let ta = 50e-9 + k*5e-9
  let tb = ta + 5e-9
  meas tran wmax max v(tank_p) from=$&ta to=$&tb
  meas tran wlo min v(tank_p) from=$&ta to=$&tb
  let wsw = (wmax - wlo)/2
  if wsw < thr
    let t_swing_ns = tb*1e9
  end
  let k = k + 1
end
* the least window swing after t_start
let k = 0
while k < nw
  let ta = 50e-9 + k*5e-9
  let tb = ta + 5e-9
  if ta*1e9 >= t_swing_ns
    meas tran wmax max v(tank_p) from=$&ta to=$&tb
    meas tran wlo min v(tank_p) from=$&ta to=$&tb
    let wsw = (wmax - wlo)/2
    if wsw < swing_min_after_vpk
      let swing_min_after_vpk = wsw
    end
  end
  let k = k + 1
end
let vd = v(tank_p) - v(tank_n)
let vdi = v(div_ip) - v(div_in)
* division in 20 ns windows from 50 ns: 8 divided periods against 16 of the tank's
let t_div_ns = 0
let nw2 = floor((tstop - 50e-9)/20e-9) - 1
let k = 0
while k < nw2
  let ta = 50e-9 + k*20e-9
  let d1 = -1
  let d9 = -1
  let o1 = -1
  let o17 = -1
  meas tran d1 when vdi=0 rise=1 td=$&ta
  meas tran d9 when vdi=0 rise=9 td=$&ta
  meas tran o1 when vd=0 rise=1 td=$&d1
  meas tran o17 when vd=0 rise=17 td=$&d1
  let okw = 0
  if d1 > 0
    if d9 > 0
      if o1 > 0
        if o17 > 0
          if abs((d9 - d1)/(o17 - o1) - 1) < 3e-3
            let okw = 1
          end
        end
      end
    end
  end
  if okw < 1
    let t_div_ns = (ta + 20e-9)*1e9
  end
  let k = k + 1
end
let div_ok = okw
let t_start_ns = t_swing_ns
if t_div_ns > t_swing_ns
  let t_start_ns = t_div_ns
end
meas tran stup_end find v(stup) at=tstop
meas tran istk avg i(vstk) from=t_end0 to=tstop
let i_stack_end_ma = -istk*1e3
echo "swing_end_vpk = $&swing_end_vpk"
echo "t_swing_ns = $&t_swing_ns"
echo "t_div_ns = $&t_div_ns"
echo "t_start_ns = $&t_start_ns"
echo "swing_min_after_vpk = $&swing_min_after_vpk"
echo "div_ok = $&div_ok"
echo "stup_end = $&stup_end"
echo "i_stack_end_ma = $&i_stack_end_ma"
.endc
.end
