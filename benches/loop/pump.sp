* pump bench of the loop script: the pump's up and down currents at the lock point's control voltage,
* from the bias block's own i_cp (bias and cpump as transistors), each switch pair held static. The
* current into vctrl is the branch current of the source holding it (positive from + to - inside it):
* up = i_upon - i_off, down = i_off - i_dnon; then the same with the pump's boost high.
* Filled in by benches/pll.py: @HEADER@ @NETLIST@ @VCTRL@ @VDD@
.include @HEADER@
.include @NETLIST@
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Xbias vdda 0 vddd i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
* the other bias outputs into their receivers' stand-ins (diodes), so the reference runs as in the loop
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vpre preset 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
* boost low: the pump at its normal current (design/cpump.spice)
Vbst boost 0 0
Xcp vdda 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl boost cpump
Vctl vctrl 0 dc @VCTRL@ ac 1
.control
* each operating point is its own plot: echo its current at once (a vector does not outlive its plot)
op
let i_off = i(Vctl)
echo "pump_i_off_a = $&i_off"
* the pump's own capacitance on vctrl, switches off
ac lin 1 1e6 1e6
let c_out = imag(-i(Vctl))/(2*pi*1e6)
echo "pump_c_out_f = $&c_out"
alter Vup dc = @VDD@
alter Vupb dc = 0
op
let i_up = i(Vctl)
echo "pump_i_upon_a = $&i_up"
alter Vup dc = 0
alter Vupb dc = @VDD@
alter Vdn dc = @VDD@
alter Vdnb dc = 0
op
let i_dn = i(Vctl)
echo "pump_i_dnon_a = $&i_dn"
* boost high (design/cpump.spice): the same three points at twice the sources' current
alter Vbst dc = @VDD@
op
let i_dnb = i(Vctl)
echo "pump_i_dnon_boost_a = $&i_dnb"
alter Vdn dc = 0
alter Vdnb dc = @VDD@
op
let i_offb = i(Vctl)
echo "pump_i_off_boost_a = $&i_offb"
alter Vup dc = @VDD@
alter Vupb dc = 0
op
let i_upb = i(Vctl)
echo "pump_i_upon_boost_a = $&i_upb"
.endc
.end
