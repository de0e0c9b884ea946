* stack start-up margin: for every band code at one control voltage, the oscillator's small-signal
* negative conductance over the tank's loss at its operating point (no oscillation), from .op and .ac.
* The stack with its coil, the bias block and its next stages as in design/pll_top.spice (output
* buffer into 200 fF, the hi CML divider and the Q phases' dummy), the band code through the logic's
* kit buffers. A differential AC current between tank_p and tank_n gives the tank's net admittance Y;
* f0_ss is where Im(Y) = 0 (small-signal resonance, a few % under the oscillating frequency), g_net
* its real part there (negative: the oscillator starts). The pair's gm and gds come from the operating
* point (@m...[gm]: schematic only). g_loss = g_net + gm/2 is everything but the pair's -gm/2 (coil,
* varactors, bank, bias resistors, ILFD injection, loads, the pair's gds/2); margin = (gm/2) / g_loss.
* Prints, for code NN (00..15): f0_ss_cNN (GHz), g_loss_cNN (mS), margin_cNN.
* Run by hand from the repository root (tt); for another corner replace the .lib line by the corner's
* models, temperature and .param vdd/coil_q (as the sign-off tool's header does). vctrl_v sets the point.
.param vdd=1.8
.param coil_q=11
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/stack.spice
.include design/bias.spice
.include design/outbuf.spice
.include design/cml_div2.spice
.include design/coil.spice
.param vctrl_v=1.35

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Xben en 0 0 vddd vddd en_b sky130_fd_sc_hd__buf_1
Xbias vdda 0 en_b i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
* the bias outputs whose blocks are not here go into stand-ins of their receivers (NMOS diodes)
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_i_vco i_vco 0 45f
cw_vvar vvar 0 45f
cw_va va 0 45f
cw_stup stup 0 45f
* band code through the logic's kit buffers (set by the loop below), ~450 um of wire each
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Xbb3 b3 0 0 vddd vddd b3_b sky130_fd_sc_hd__buf_1
Xbb2 b2 0 0 vddd vddd b2_b sky130_fd_sc_hd__buf_1
Xbb1 b1 0 0 vddd vddd b1_b sky130_fd_sc_hd__buf_1
Xbb0 b0 0 0 vddd vddd b0_b sky130_fd_sc_hd__buf_1
cw_b3 b3_b 0 68f
cw_b2 b2_b 0 68f
cw_b1 b1_b 0 68f
cw_b0 b0_b 0 68f
Vctl vctrl 0 {vctrl_v}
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
* the test current: 1 A AC from tank_n into tank_p's side of the tank, no DC
Iac tank_p tank_n dc 0 ac 1

.control
op
let vddv = v(vdda)
set vdds = "$&vddv"
* the loop counter lives in a variable: each op and ac makes a new plot, where vectors of the last
* one are not seen
set code = 0
repeat 16
  let k = $code
  let c3 = floor(k/8)
  let c2 = floor(k/4) - 2*floor(k/8)
  let c1 = floor(k/2) - 2*floor(k/4)
  let c0 = k - 2*floor(k/2)
  let v3 = c3*$vdds
  let v2 = c2*$vdds
  let v1 = c1*$vdds
  let v0 = c0*$vdds
  alter vb3 dc = $&v3
  alter vb2 dc = $&v2
  alter vb1 dc = $&v1
  alter vb0 dc = $&v0
  op
  let gm1 = @m.xstack.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
  set gms = "$&gm1"
  ac lin 601 3.5e9 6.5e9
  let y = -1/(v(tank_p) - v(tank_n))
  let gy = real(y)
  let by = imag(y)
  meas ac f0 when by=0 rise=1
  meas ac g0 find gy at=f0
  let gloss = g0 + $gms/2
  let margin = ($gms/2)/gloss
  let f0g = f0/1e9
  let glm = gloss*1e3
  let kk = $code
  if kk < 10
    echo "f0_ss_c0$code = $&f0g"
    echo "g_loss_c0$code = $&glm"
    echo "margin_c0$code = $&margin"
  else
    echo "f0_ss_c$code = $&f0g"
    echo "g_loss_c$code = $&glm"
    echo "margin_c$code = $&margin"
  end
  let kn = kk + 1
  set code = "$&kn"
end
.endc
.end
