* Probe: does the kit's subcircuit honour mult= or m= under ngspice? (docs/notes/kit-mult-ignored.md)
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
V1 d1 0 {vdd}
V2 d2 0 {vdd}
V3 d3 0 {vdd}
Vg g 0 0.9
X1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
X2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2
X3 d3 g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Va a 0 dc 0 ac 1
XC1 a 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=4
Vb b 0 dc 0 ac 1
XC2 b 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
.control
op
let i_one_ua = -i(V1)*1e6
let i_mult2_ua = -i(V2)*1e6
let i_m2_ua = -i(V3)*1e6
echo "i_one_ua = $&i_one_ua"
echo "i_mult2_ua = $&i_mult2_ua"
echo "i_m2_ua = $&i_m2_ua"
ac lin 1 1e6 1e6
let c_mult4_pf = imag(-i(Va))/(2*pi*1e6)*1e12
let c_m4_pf = imag(-i(Vb))/(2*pi*1e6)*1e12
echo "c_mult4_pf = $&c_mult4_pf"
echo "c_m4_pf = $&c_m4_pf"
.endc
.end
