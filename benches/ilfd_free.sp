* ilfd_free bench: the stack's ring divider running free, on the stack's own current, with the tank
* damped so that the oscillator cannot start: the ring's self-oscillation frequency, times 2, is the
* centre of its locking range in tank frequency (design review R9: the range is budgeted at +-25 % of
* this centre after extraction). Otherwise the stack bench's circuit (benches/stack.sp): the coil
* model, the bias stand-in, the next stages' loads, the band bits through kit buffers. Defaults for
* running by hand; the corner header that replaces the .lib line sets vdd, coil_q and the temperature.
.param vdd=1.8
.param coil_q=11
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/stack.spice
.include design/coil.spice

* operating point of this run: vctrl = vpreset = 0.85 V and code 6, the code nearest 5.0 GHz there
* (4.97 GHz at tt in the run-folder sweep of 2026-12-21); code 0 is the highest frequency
* (design/stack.spice)
.param vctrl_v=0.85
.param vvar_v=0.85
.param c3=0 c2=1 c1=1 c0=0

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
* stand-in for the bias block: it sinks 24 uA (its value at tt, 27 C) from the stack's PMOS diode
Ivco i_vco 0 24u
* control voltage from the bench through 1 kOhm, with the loop filter's C2 (0.67 pF) on the node
Vctl vctl_src 0 {vctrl_v}
Rctl vctl_src vctrl 1k
c_lpf_c2 vctrl 0 0.67p
* varactor gate bias as the bias block gives it: 1.25 MOhm into 7.2 pF (estimate of its output filter)
Vvar vvar_src 0 {vvar_v}
Rvar vvar_src vvar 1.25meg
c_bias_vvar vvar 0 7.2p
* group A's gate bias as the bias block gives it: 2.5 MOhm into 7.2 pF (estimate of its output filter)
.param va_v=1.458
Vva va_src 0 {va_v}
Rva va_src va 2.5meg
c_bias_va va 0 7.2p
* start-up flag low (the bias block's timer has run out): from a rail level through a kit buffer
Vstup stup_in 0 0
XBS stup_in 0 0 vddd vddd stup sky130_fd_sc_hd__buf_2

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
* the damping: 20 Ohm across the tank, far below the pair's -2/gm (about -70 Ohm at tt), so the
* oscillator stays still; the coil already ties the tank nodes together at DC, so the stack's
* operating point (its current through the ring) is the same as when it oscillates
Rdamp tank_p tank_n 20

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

* 1 fC into the ring every 10 ns up to 30 ns starts it (none falls in the 40-58 ns window)
Ikickr div_in div_ip pwl(0 0 0.2n 0 0.21n 20u 0.26n 20u 0.27n 0 10.2n 0 10.21n 20u 10.26n 20u 10.27n 0
+ 20.2n 0 20.21n 20u 20.26n 20u 20.27n 0 30.2n 0 30.21n 20u 30.26n 20u 30.27n 0)

.options method=trap
.tran 4p 60n 0 4p

.control
run
let vdi = v(div_ip) - v(div_in)
let vd = v(tank_p) - v(tank_n)
* 20 ring cycles from 40 ns
meas tran td1 when vdi=0 rise=1 td=40n
meas tran td2 when vdi=0 rise=21 td=40n
let f_ring_ghz = 20/(td2-td1)/1e9
let f_centre_ghz = 2*f_ring_ghz
meas tran vdi_max max vdi from=40n to=58n
meas tran vdi_min min vdi from=40n to=58n
let swing_ring_vppd = vdi_max-vdi_min
meas tran vd_max max vd from=40n to=58n
meas tran vd_min min vd from=40n to=58n
let tank_still_vppd = vd_max-vd_min
meas tran i_avg avg i(vdda) from=40n to=58n
let i_stack_ma = -i_avg*1e3
echo "f_ring_ghz = $&f_ring_ghz"
echo "f_centre_ghz = $&f_centre_ghz"
echo "swing_ring_vppd = $&swing_ring_vppd"
echo "tank_still_vppd = $&tank_still_vppd"
echo "i_stack_ma = $&i_stack_ma"
.endc
.end
