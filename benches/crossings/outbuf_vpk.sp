* outbuf probe at the tank's floor: benches/outbuf.sp unchanged but for the tank stand-in's peak
* swing a side, which is the parameter vpk here rather than the fixed 0.35 V. The stack promises the
* buffer >= 0.3 V peak a side (docs/blocks.md): the rows outbuf_floor_* of
* benches/crossings/crossings.toml run it at that floor (vpk = 0.3) at every corner. Schematic.
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/outbuf.spice

.param fin=5e9
.param vpk=0.35
Vdda vdda 0 {vdd}
* bias block stand-in: 25 uA sourced into the cell's NMOS diode, from its own supply (not in i_buf)
Vbias_sup vbs 0 {vdd}
Ibias vbs ibias dc 25u

* tank stand-in: vpk peak a side around 0.75 V, antiphase, through 100 Ohm a side
Vtank_p tank_p_src 0 dc 0.75 sin(0.75 {vpk} {fin} 0 0 0) ac 1
Vtank_n tank_n_src 0 dc 0.75 sin(0.75 {vpk} {fin} 0 0 180) ac 1 180
Rsrc_tank_p tank_p_src inp 100
Rsrc_tank_n tank_n_src inn 100

Xdut vdda 0 ibias inp inn outp outn outbuf

* converter's differential clock input
Cload_conv outp outn 200f
* 60 um of wire a side from the buffer to the converter, 0.15 fF/um
cw_outp outp 0 9f
cw_outn outn 0 9f

.control
op
let out_cm_v = v(outp)
echo "out_cm_v = $&out_cm_v"
ac lin 1 5e9 5e9
let yin = (v(tank_p_src)-v(inp))/100/v(inp)
let cin_ss_ff = imag(yin)/(2*pi*5e9)*1e15
echo "cin_ss_ff = $&cin_ss_ff"
let rin_ss_kohm = 1/real(yin)/1e3
echo "rin_ss_kohm = $&rin_ss_kohm"
* 5.0 GHz: 2 ps steps (100 a cycle); the tail mirror's gate node (~3 pF on the 25 uA diode) settles
* under the 10 GHz common-mode ripple with ~10 ns, so the last 4 ns of 50 ns are measured (20 cycles)
tran 2p 50n
let vod = v(outp)-v(outn)
meas tran vod_max max vod from=46n to=50n
meas tran vod_min min vod from=46n to=50n
meas tran i_vdda avg i(Vdda) from=46n to=50n
* input admittance a side from the fundamentals of the current into inp and of v(inp)
let iin = (v(tank_p_src)-v(inp))/100
let ic = iin*cos(2*pi*5e9*time)
let is = iin*sin(2*pi*5e9*time)
let vc = v(inp)*cos(2*pi*5e9*time)
let vs = v(inp)*sin(2*pi*5e9*time)
meas tran ic_i integ ic from=46n to=50n
meas tran is_i integ is from=46n to=50n
meas tran vc_i integ vc from=46n to=50n
meas tran vs_i integ vs from=46n to=50n
let out_swing_vppd = vod_max - vod_min
let i_buf_ma = -i_vdda*1e3
let cin_ff = (vs_i*ic_i - vc_i*is_i)/(vc_i^2 + vs_i^2)/(2*pi*5e9)*1e15
echo "out_swing_vppd = $&out_swing_vppd"
echo "i_buf_ma = $&i_buf_ma"
let rin_kohm = (vc_i^2 + vs_i^2)/(vc_i*ic_i + vs_i*is_i)/1e3
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
* 4.8 GHz
alterparam fin=4.8e9
reset
tran 2p 50n
let vod48 = v(outp)-v(outn)
meas tran vod48_max max vod48 from=46n to=50n
meas tran vod48_min min vod48 from=46n to=50n
meas tran t48_a when vod48=0 rise=200
meas tran t48_b when vod48=0 rise=210
let f_4g8_ghz = 10/(t48_b - t48_a)/1e9
let out_swing_4g8_vppd = vod48_max - vod48_min
echo "out_swing_4g8_vppd = $&out_swing_4g8_vppd"
echo "f_4g8_ghz = $&f_4g8_ghz"
.endc
.end
