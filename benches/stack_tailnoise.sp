* stack tail-current noise (design review R13): the bias block's i_vco, the stack's PMOS diode, the
* tail filter (1.25 MOhm into the tail's gate) and the 1:200 tail, at the operating point of band code
* 7 and vctrl = 0.85 V, with the coil and the next stages as in design/pll_top.spice. .noise of the
* tail gate tg gives the noise that the resistor, the diode and the bias block (its mirrors, the
* temperature-rising part of i_vco) put on it; times the tail's gm it is tail-current noise (the tail's
* own channel noise, about sqrt(4kT gm), is not in it). Figures:
*   tg_noise_nv_1mhz   noise on the tail gate at 1 MHz (nV/rtHz)
*   gm_tail_ms         the tail's transconductance (its 200 copies) at the operating point
*   i_tail_noise_pa_1mhz  tg noise x gm_tail: the filter's and the mirror's share (pA/rtHz)
*   tg_noise_nv_10khz  noise on the tail gate at 10 kHz, near the filter's corner
*   i_stack_ma         the stack's supply current at the operating point
* Run by hand from the repository root (tt); for another corner replace the .lib line by the corner's
* models, temperature and .param vdd/coil_q (as the sign-off tool's header does). No KLU (.noise).
.param vdd=1.8
.param coil_q=11
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/stack.spice
.include design/bias.spice
.include design/outbuf.spice
.include design/cml_div2.spice
.include design/coil.spice

Vdda vdda 0 {vdd}
Vstk vstk 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Xben en 0 0 vddd vddd en_b sky130_fd_sc_hd__buf_1
Xbias vdda 0 en_b i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_i_vco i_vco 0 45f
cw_vvar vvar 0 45f
cw_va va 0 45f
cw_stup stup 0 45f
* band code 7 (0111) through the logic's kit buffers
Vb3 b3 0 0
Vb2 b2 0 {vdd}
Vb1 b1 0 {vdd}
Vb0 b0 0 {vdd}
Xbb3 b3 0 0 vddd vddd b3_b sky130_fd_sc_hd__buf_1
Xbb2 b2 0 0 vddd vddd b2_b sky130_fd_sc_hd__buf_1
Xbb1 b1 0 0 vddd vddd b1_b sky130_fd_sc_hd__buf_1
Xbb0 b0 0 0 vddd vddd b0_b sky130_fd_sc_hd__buf_1
Vctl vctrl 0 0.85
* .noise needs an input source with an AC value: a dummy one, loaded by 1 kOhm (input-referred figures
* are not used)
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
* the stack on its own supply source, so that its current reads alone
Xstack vstk 0 i_vco vctrl vvar va stup b3_b b2_b b1_b b0_b tank_p tank_n ctap div_ip div_in div_qp div_qn stack
Xcoil tank_p tank_n ctap coil
cw_tank_p tank_p 0 13.5f
cw_tank_n tank_n 0 13.5f
Xobuf vdda 0 i_buf tank_p tank_n clk_out_p clk_out_n outbuf
c_conv_in clk_out_p clk_out_n 200f
Xdivhi vddd 0 i_div_hi div_ip div_in hq_p hq_n hqb_p hqb_n cml_div2
Xdivq vddd 0 0 div_qp div_qn dq_p dq_n dqb_p dqb_n cml_div2
cw_hq_p hq_p 0 3f
cw_hq_n hq_n 0 3f

.control
op
let gm_t = @m.xstack.xpt.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_t = @m.xstack.xpt.msky130_fd_pr__pfet_01v8_lvt[id]
let i_stack_ma = -i(vstk)*1e3
set gmts = "$&gm_t"
set idts = "$&id_t"
set istk = "$&i_stack_ma"
* dec 10 from 1 kHz: point 20 is 100 kHz, point 30 is 1 MHz, point 10 is 10 kHz
noise v(xstack.tg) vnin dec 10 1k 10meg
setplot noise1
let tg_noise_nv_1mhz = 1e9*onoise_spectrum[30]
let tg_noise_nv_10khz = 1e9*onoise_spectrum[10]
let noise_f_check_hz = frequency[30]
let gm_tail_ms = $gmts*1e3
let id_tail_ma = $idts*1e3
let i_tail_noise_pa_1mhz = onoise_spectrum[30]*$gmts*1e12
echo "tg_noise_nv_1mhz = $&tg_noise_nv_1mhz"
echo "tg_noise_nv_10khz = $&tg_noise_nv_10khz"
echo "noise_f_check_hz = $&noise_f_check_hz"
echo "gm_tail_ms = $&gm_tail_ms"
echo "id_tail_ma = $&id_tail_ma"
echo "i_tail_noise_pa_1mhz = $&i_tail_noise_pa_1mhz"
echo "i_stack_ma = $istk"
.endc
.end
