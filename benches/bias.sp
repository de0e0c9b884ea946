* bias bench: the V/R reference driving its receivers, operating point and power-up transient
* Each sourced output drives an NMOS diode (stand-in for the blocks' receivers: nfet_01v8 w=4 l=1);
* i_vco is sunk from a PMOS diode (stand-in for the stack's: pfet_01v8_lvt w=24 l=1, with 7 more
* switched in while stup is high) on its own supply.
* vpreset drives the loop filter through a transmission gate (stand-in for the pump's preset switch,
* held on); vvar and va each drive a stand-in varactor-gate bias: one res_high_po into a MIM plate, and
* the stack's 1.6 pF of decoupling; stup drives the stack's input inverter (stand-in: a minimum one).
* Every output carries 150 um of wire (22 fF). A second copy of the block with en low shows the off state.
* R1's geometry (res_high_po w 0.69 l 55) is measured in the same run: icp_r1_v = 4 i_cp R1.
* Power-up: supplies and en ramp 0 -> vdd in 50 ns (uic); start_ns is the time i_cp first reaches 90 %
* of its operating-point value, settle_ns the time it last leaves +-5 % of it; vvar_settle_ns and
* preset_settle_ns the times vvar and the filter's vctrl (through the preset switch) last leave
* +-1 mV and +-5 mV of their operating points, va_settle_ns the time va last leaves +-2 mV of its own;
* stup_rise_ns and stup_fall_ns the times stup crosses vdd/2 rising and falling (the start-up flag's
* window). Noise: vvar's and va's output noise densities at 1 MHz (.noise).
* The corner header (the signoff one, or the kit line below at tt) sets {vdd} and the temperature.
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/bias.spice
.include design/lpf.spice

* supplies: the block's own (vdda), the i_vco receiver's (vrx) and the logic's (vdig); each is {vdd}
* at the operating point and ramps from 0 in the transient
Vdda vdda 0 dc {vdd} pwl(0 0 50n {vdd})
Vrx vrx 0 dc {vdd} pwl(0 0 50n {vdd})
Vdig vdig 0 dc {vdd} pwl(0 0 50n {vdd})
* en from the logic through a kit buffer, high (and a second one low for the off copy)
Ven en0 0 dc {vdd} pwl(0 0 50n {vdd})
Xben en0 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
Xboff 0 0 0 vdig vdig enoff sky130_fd_sc_hd__buf_2

Xdut vdda 0 en i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias

* receivers (stand-ins), each through a 0 V ammeter
Vmdh i_div_hi rdh 0
XRdh rdh rdh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmdl i_div_lo rdl 0
XRdl rdl rdl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmc2 i_c2c rc2 0
XRc2 rc2 rc2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmbf i_buf rbf 0
XRbf rbf rbf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmcp i_cp rcp 0
XRcp rcp rcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vmvc rvc i_vco 0
* i_vco's receiver as in the stack: its lvt diode, and 7 more switched to the supply while stup is high
XRvc rvc rvc vrx vrx sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XRvb rvs rvc vrx vrx sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=7
XRvs rvs stupb rvc vrx sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
* wires to the blocks, ~150 um each at 0.15 fF/um
cw_div_hi i_div_hi 0 22f
cw_div_lo i_div_lo 0 22f
cw_c2c i_c2c 0 22f
cw_buf i_buf 0 22f
cw_cp i_cp 0 22f
cw_vco i_vco 0 22f
cw_vpreset vpreset 0 22f
cw_vvar vvar 0 22f
cw_va va 0 22f
cw_stup stup 0 22f

* vpreset -> preset switch (stand-in: transmission gate held on) -> loop filter
* lvt halves (w 2 and 4, l 0.35): with regular-Vt devices the gate is nearly off at 0.85 V at ss, -40 C
XSn vpreset vdig vctrl 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSp vpreset 0 vctrl vdig sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlpf vctrl 0 lpf
* vvar -> varactor gate bias (stand-in: one res_high_po into a 10 x 10 um MIM plate)
XRvg vvar vg 0 sky130_fd_pr__res_high_po_0p69 l=55
XCvg vg 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCvd vvar 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* va -> the same stand-in, with the stack's 1.6 pF of decoupling on va
XRag va vag 0 sky130_fd_pr__res_high_po_0p69 l=55
XCag vag 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCad va 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
* stup -> a minimum inverter, as in the stack
XIsp stupb stup vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIsn stupb stup 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* off copy: en low, same receivers on its current outputs
Xoff vdda 0 enoff o_vco o_dh o_dl o_c2 o_bf o_cp o_vp o_vv o_va o_st bias
Vodh o_dh odh 0
XOdh odh odh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vodl o_dl odl 0
XOdl odl odl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Voc2 o_c2 oc2 0
XOc2 oc2 oc2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vobf o_bf obf 0
XObf obf obf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vocp o_cp ocp 0
XOcp ocp ocp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vovc ovc o_vco 0
XOvc ovc ovc vrx vrx sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* R1's geometry, measured at 1 V (its ac 1 only names an input for .noise)
Vr1 r1 0 dc 1 ac 1
XR1 r1 0 0 sky130_fd_pr__res_high_po_0p69 l=55

.control
op
let i_div_hi_ua = i(vmdh)*1e6
let i_div_lo_ua = i(vmdl)*1e6
let i_c2c_ua = i(vmc2)*1e6
let i_buf_ua = i(vmbf)*1e6
let i_cp_ua = i(vmcp)*1e6
let i_vco_ua = i(vmvc)*1e6
let vpreset = v(vpreset)
let vvar = v(vvar)
let va = v(va)
let stup_op = v(stup)
* the block's draw: its vdda supply (the off copy adds only leakage) plus the i_vco current it sinks
let i_bias_total_ua = -i(vdda)*1e6 + i_vco_ua
let r1_kohm = -1/i(vr1)/1e3
let icp_r1_v = 4*i(vmcp)*(-1/i(vr1))
let i_off_max_ua = 1e6*maximum(abs(i(vodh)), abs(i(vodl)))
let i_off_max_ua = maximum(i_off_max_ua, 1e6*abs(i(vobf)))
let i_off_max_ua = maximum(i_off_max_ua, 1e6*abs(i(voc2)))
let i_off_max_ua = maximum(i_off_max_ua, 1e6*abs(i(vocp)))
let i_off_max_ua = maximum(i_off_max_ua, 1e6*abs(i(vovc)))
let v_pg = v(xdut.pg)
let v_na = v(xdut.na)
let v_ns = v(xdut.ns)
let v_y = v(xdut.y)
let v_nd = v(xdut.nd)
echo "i_vco_ua = $&i_vco_ua"
echo "i_div_hi_ua = $&i_div_hi_ua"
echo "i_div_lo_ua = $&i_div_lo_ua"
echo "i_c2c_ua = $&i_c2c_ua"
echo "i_buf_ua = $&i_buf_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "i_bias_total_ua = $&i_bias_total_ua"
echo "vpreset = $&vpreset"
echo "vvar = $&vvar"
echo "va = $&va"
echo "stup_op = $&stup_op"
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1_v"
echo "i_off_max_ua = $&i_off_max_ua"
echo "v_pg = $&v_pg"
echo "v_na = $&v_na"
echo "v_ns = $&v_ns"
echo "v_y = $&v_y"
echo "v_nd = $&v_nd"
let icp0 = i(vmcp)
let thr90 = 0.9*icp0
let band5 = 0.05*icp0
set thr90v = $&thr90
set band5v = $&band5
set icp0v = $&icp0
set vvar0v = $&vvar
set vpre0v = $&vpreset
set va0v = $&va
let vhalf = v(vdda)/2
set vhalfv = $&vhalf
tran 0.2n 6u uic
* a failed measure leaves -1 (printed as a negative time)
let start_s = -1
let settle_s = -1
let vvar_s = -1
let pre_s = -1
let va_s = -1
let st_r = -1
let st_f = -1
meas tran start_s when i(vmcp)=$thr90v rise=1
let dev = abs(i(vmcp) - $icp0v)
meas tran settle_s when dev=$band5v cross=last
let dvv = abs(v(vvar) - $vvar0v)
meas tran vvar_s when dvv=1m cross=last
let dvp = abs(v(vctrl) - $vpre0v)
meas tran pre_s when dvp=5m cross=last
let dva = abs(v(va) - $va0v)
meas tran va_s when dva=2m cross=last
meas tran st_r when v(stup)=$vhalfv rise=1
meas tran st_f when v(stup)=$vhalfv fall=1
meas tran va_end avg v(va) from=5.8u to=6u
meas tran ivco_boost avg i(vmvc) from=1u to=1.2u
meas tran ivco_boost_early avg i(vmvc) from=0.35u to=0.45u
meas tran ivco_end avg i(vmvc) from=5.8u to=6u
meas tran icp_end avg i(vmcp) from=5.8u to=6u
meas tran icp_peak max i(vmcp)
let start_ns = start_s*1e9
let settle_ns = settle_s*1e9
let vvar_settle_ns = vvar_s*1e9
let preset_settle_ns = pre_s*1e9
let va_settle_ns = va_s*1e9
let stup_rise_ns = st_r*1e9
let stup_fall_ns = st_f*1e9
let i_cp_end_ua = icp_end*1e6
let i_cp_peak_ua = icp_peak*1e6
echo "start_ns = $&start_ns"
echo "settle_ns = $&settle_ns"
echo "vvar_settle_ns = $&vvar_settle_ns"
echo "preset_settle_ns = $&preset_settle_ns"
echo "va_settle_ns = $&va_settle_ns"
echo "stup_rise_ns = $&stup_rise_ns"
echo "stup_fall_ns = $&stup_fall_ns"
echo "va_end = $&va_end"
let i_vco_boost_ua = ivco_boost*1e6
let i_vco_boost_early_ua = ivco_boost_early*1e6
let i_vco_end_ua = ivco_end*1e6
echo "i_vco_boost_ua = $&i_vco_boost_ua"
echo "i_vco_boost_early_ua = $&i_vco_boost_early_ua"
echo "i_vco_end_ua = $&i_vco_end_ua"
echo "i_cp_end_ua = $&i_cp_end_ua"
echo "i_cp_peak_ua = $&i_cp_peak_ua"
* dec 10 from 1 kHz: point 30 is 1 MHz, point 20 100 kHz
noise v(vvar) vr1 dec 10 1k 10meg
setplot noise1
let vvar_noise_nv_1mhz = 1e9*onoise_spectrum[30]
let vvar_noise_nv_100khz = 1e9*onoise_spectrum[20]
let noise_f_check_hz = frequency[30]
echo "vvar_noise_nv_1mhz = $&vvar_noise_nv_1mhz"
echo "vvar_noise_nv_100khz = $&vvar_noise_nv_100khz"
echo "noise_f_check_hz = $&noise_f_check_hz"
setplot const
noise v(va) vr1 dec 10 1k 10meg
setplot noise3
let va_noise_nv_1mhz = 1e9*onoise_spectrum[30]
let va_noise_nv_100khz = 1e9*onoise_spectrum[20]
let va_noise_f_check_hz = frequency[30]
echo "va_noise_nv_1mhz = $&va_noise_nv_1mhz"
echo "va_noise_nv_100khz = $&va_noise_nv_100khz"
echo "va_noise_f_check_hz = $&va_noise_f_check_hz"
.endc
.end
