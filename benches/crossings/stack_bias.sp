* stack fed by the bias block: benches/stack.sp with its bias stand-ins (the fixed 24 uA i_vco, vvar
* and va through their estimated filters, the start-up flag from a buffer) replaced by design/bias.spice
* itself, enabled, at its operating point (its start-up timer run out: stup low), so that the stack
* draws the current, and sees the varactor biases, that the bias block gives at the corner run
* (i_vco rises with temperature and goes as 1/R by design). The bias block's other current outputs
* drive NMOS diodes (nfet_01v8 w 4 l 1, as in benches/bias.sp), vpreset a wire. Everything else,
* code 6 at vctrl 0.85 V, the loads, kicks and measures, is benches/stack.sp's. Schematic.
.param vdd=1.8
.param coil_q=11
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/stack.spice
.include design/bias.spice
.include design/coil.spice

* operating point of this run: vctrl = vpreset = 0.85 V and code 6, the code nearest 5.0 GHz there
* (4.97 GHz at tt in the run-folder sweep of 2026-12-21); code 0 is the highest frequency
* (design/stack.spice)
.param c3=0 c2=1 c1=1 c0=0

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
* the bias block, enabled from a rail level through a kit buffer as the controller drives en
Ven en_in 0 {vdd}
XBEN en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
* on its own source of the same rail, so that i_stack_ma stays the stack's current; i_vco through a
* 0 V ammeter
Vddb vddb 0 {vdd}
XBIAS vddb 0 en i_vco_b i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Vmvc i_vco i_vco_b 0
* a start for the operating point's Newton iteration at the varactor gates: from 0 V there its first
* step overflowed the kit varactor's cosh (gmin stepping then converged, but an error voids the run)
.nodeset v(vvar)=0.85 v(va)=1.45
* its other outputs into the blocks' NMOS diodes (stand-ins, as in benches/bias.sp)
XRdh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRdl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRc2 i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRbf i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRcp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the control voltage from the bench through 1 kOhm, with the loop filter's C2 (0.67 pF) on the node
.param vctrl_v=0.85
Vctl vctl_src 0 {vctrl_v}
Rctl vctl_src vctrl 1k
c_lpf_c2 vctrl 0 0.67p
* wires from the bias block to the stack and the blocks, ~150 um each at 0.15 fF/um
cw_i_vco i_vco 0 22f
cw_vvar vvar 0 22f
cw_va va 0 22f
cw_stup stup 0 22f
cw_vpreset vpreset 0 22f
cw_div_hi i_div_hi 0 22f
cw_div_lo i_div_lo 0 22f
cw_c2c i_c2c 0 22f
cw_buf i_buf 0 22f
cw_cp i_cp 0 22f

* code bits from rail levels through the kit's logic buffers, as the controller drives them
Vb3 b3_in 0 {c3*vdd}
Vb2 b2_in 0 {c2*vdd}
Vb1 b1_in 0 {c1*vdd}
Vb0 b0_in 0 {c0*vdd}
XB3 b3_in 0 0 vddd vddd b3 sky130_fd_sc_hd__buf_2
XB2 b2_in 0 0 vddd vddd b2 sky130_fd_sc_hd__buf_2
XB1 b1_in 0 0 vddd vddd b1 sky130_fd_sc_hd__buf_2
XB0 b0_in 0 0 vddd vddd b0 sky130_fd_sc_hd__buf_2
* the band bits' route from the controller, ~450 um
cw_b3 b3 0 68f
cw_b2 b2 0 68f
cw_b1 b1 0 68f
cw_b0 b0 0 68f

XDUT vdda 0 i_vco vctrl vvar va stup b3 b2 b1 b0 tank_p tank_n ctap div_ip div_in div_qp div_qn stack
Xcoil tank_p tank_n ctap coil

* loads: outbuf input on each tank node (estimate 30 fF), 30 um of wire to the coil
c_outbuf_in_p tank_p 0 30f
c_outbuf_in_n tank_n 0 30f
cw_tank_p tank_p 0 4.5f
cw_tank_n tank_n 0 4.5f
* cml_div2 hi input on div_ip/in and an equal dummy on div_qp/qn (estimate 20 fF each), 80 um of wire
c_cmldiv_ckp div_ip 0 20f
c_cmldiv_ckn div_in 0 20f
c_dummy_ckp div_qp 0 20f
c_dummy_ckn div_qn 0 20f
cw_div_ip div_ip 0 12f
cw_div_in div_in 0 12f
cw_div_qp div_qp 0 12f
cw_div_qn div_qn 0 12f

* start-up kick: 1 fC into the tank (20 uA for 50 ps at 0.2 ns), about 1 mV differential
Ikick tank_n tank_p pulse(0 20u 0.2n 10p 10p 50p 1)
* and 1 fC into the ring every 10 ns up to 30 ns, a stand-in for the noise and mismatch that start it
* in silicon (none falls in the 40-58 ns measuring window)
Ikickr div_in div_ip pwl(0 0 0.2n 0 0.21n 20u 0.26n 20u 0.27n 0 10.2n 0 10.21n 20u 10.26n 20u 10.27n 0
+ 20.2n 0 20.21n 20u 20.26n 20u 20.27n 0 30.2n 0 30.21n 20u 30.26n 20u 30.27n 0)

.options method=trap
.tran 4p 60n 0 4p

.control
run
let vd = v(tank_p) - v(tank_n)
let vdi = v(div_ip) - v(div_in)
let vdq = v(div_qp) - v(div_qn)
* divider: 40 cycles from 40 ns; oscillator: 80 cycles from the divider's first rise
meas tran td1 when vdi=0 rise=1 td=40n
meas tran td2 when vdi=0 rise=41 td=40n
meas tran to1 when vd=0 rise=1 td=td1
meas tran to2 when vd=0 rise=81 td=td1
meas tran tq1 when vdq=0 rise=1 td=40n
let f_osc_ghz = 80/(to2-to1)/1e9
let f_div_ghz = 40/(td2-td1)/1e9
let div_ratio = f_osc_ghz/f_div_ghz
* quadrature: Q's rise after I's, in degrees of the divided clock
let iq_phase_deg = ((tq1-td1)*f_div_ghz*1e9 - floor((tq1-td1)*f_div_ghz*1e9))*360
meas tran vp_max max v(tank_p) from=40n to=58n
meas tran vp_min min v(tank_p) from=40n to=58n
let swing_tank_vpk = (vp_max-vp_min)/2
meas tran vdi_max max vdi from=40n to=58n
meas tran vdi_min min vdi from=40n to=58n
let swing_div_vppd = vdi_max-vdi_min
meas tran i_avg avg i(vdda) from=40n to=58n
let i_stack_ma = -i_avg*1e3
meas tran v_ctap avg v(ctap) from=40n to=58n
meas tran v_vt avg v(xdut.vt) from=40n to=58n
meas tran v_vdda avg v(vdda) from=40n to=58n
let vds_tail = v_vdda - v_vt
meas tran v_ring_src1 avg v(xdut.s1) from=40n to=58n
meas tran v_ring_src2 avg v(xdut.s2) from=40n to=58n
meas tran v_div_dc avg v(div_ip) from=40n to=58n
* the bias block's outputs as the stack loads them
meas tran m_vvar avg v(vvar) from=40n to=58n
meas tran m_va avg v(va) from=40n to=58n
meas tran m_stup avg v(stup) from=40n to=58n
meas tran m_ivco avg i(vmvc) from=40n to=58n
let v_vvar = m_vvar
let v_va = m_va
let v_stup = m_stup
let i_vco_ua = m_ivco*1e6
* start-up: first instant after which every 10-cycle frequency (1 ns steps to 38 ns) is within 0.1 %
* of the final f_osc; the kick is at 0.2 ns
let t_stable_ns = 0
let k = 38
let ok = 1
while k > 0
  let tdk = k*1e-9
  meas tran ta when vd=0 rise=1 td=$&tdk
  meas tran tb when vd=0 rise=11 td=$&tdk
  let fk = 10/(tb-ta)/1e9
  if abs(fk/f_osc_ghz - 1) > 1e-3
    let ok = 0
  end
  if ok > 0
    let t_stable_ns = k
  end
  let k = k - 1
end
echo "f_osc_ghz = $&f_osc_ghz"
echo "f_div_ghz = $&f_div_ghz"
echo "div_ratio = $&div_ratio"
echo "iq_phase_deg = $&iq_phase_deg"
echo "swing_tank_vpk = $&swing_tank_vpk"
echo "swing_div_vppd = $&swing_div_vppd"
echo "i_stack_ma = $&i_stack_ma"
echo "v_ctap = $&v_ctap"
echo "vds_tail = $&vds_tail"
echo "v_ring_src1 = $&v_ring_src1"
echo "v_ring_src2 = $&v_ring_src2"
echo "v_div_dc = $&v_div_dc"
echo "t_stable_ns = $&t_stable_ns"
echo "i_vco_ua = $&i_vco_ua"
echo "v_vvar = $&v_vvar"
echo "v_va = $&v_va"
echo "v_stup = $&v_stup"
.endc
.end
