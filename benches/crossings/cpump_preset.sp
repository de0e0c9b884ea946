* cpump preset probe: the pump's leakage into vctrl at rest, the step that the preset switch's release
* leaves on vctrl, and the preset settling from 1.35 V (docs/notes/crossings-cpump.md). Schematic.
* The circuit is benches/cpump.sp's (the pump, its stand-in drivers and bias, the lpf and the wells'
* estimate); only the analyses differ:
*   leak_0p35_na, leak_0p85_na, leak_1p35_na: current out of the pump into vctrl held at 0.35, 0.85,
*     1.35 V, up and dn off, preset low (as the bench's i_leak_na_*)
*   release_uv_0.35, _0.85, _1.35: vctrl's move at preset's fall, vpreset at that voltage, no pump
*     pulses, the filter free: the mean of vctrl over 30-40 ns less its value at 4 ns (preset falls at 5 ns)
*   settle_ns_1p35: preset rising with vctrl at 1.35 V and vpreset at 0.85 V, to the last crossing of
*     0.8585 V (1 %), pumps idle
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/cpump.spice
.include design/lpf.spice

* ---- supplies: the pump's own vdda, the drivers (stand-ins for the pfd and the logic) on vddd ----
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
* mid-rail reference for edge timing
Bmid vmid 0 v = {vdd}/2
* i_cp: stands in for bias's i_cp output (31.25 uA sourced into the pump's NMOS diode)
Iicp vdda i_cp dc 31.25u

* ---- logic stimuli: 0/1 control sources scaled to the rail, each through a kit cell ----
* up/upb and dn/dnb: complementary pairs, each phase from its own inv_2 (as a pfd's output stage).
* Reset pulses 200 ps at 50 % at 156.25 MHz, starting at 12 ns.
Vcup cup 0 dc 0 pulse(0 1 12n 40p 40p 160p 6.4n)
Vcdn cdn 0 dc 0 pulse(0 1 12n 40p 40p 160p 6.4n)
Bupn upn 0 v = {vdd}*(1-v(cup))
Bupp upp 0 v = {vdd}*v(cup)
Bdnn dnn 0 v = {vdd}*(1-v(cdn))
Bdnp dnp 0 v = {vdd}*v(cdn)
Xiu1 upn 0 0 vddd vddd up sky130_fd_sc_hd__inv_2
Xiu2 upp 0 0 vddd vddd upb sky130_fd_sc_hd__inv_2
Xid1 dnn 0 0 vddd vddd dn sky130_fd_sc_hd__inv_2
Xid2 dnp 0 0 vddd vddd dnb sky130_fd_sc_hd__inv_2
* pfd-to-pump wires, ~20 um each (adjacent cells)
cw_up up 0 3f
cw_upb upb 0 3f
cw_dn dn 0 3f
cw_dnb dnb 0 3f
* static bits through sky130_fd_sc_hd__buf_2 from rail levels, as the logic drives them
Vcpre cpre 0 dc 0 pwl(0 0 1 0)
Vct2 ct2 0 dc 1
Vct1 ct1 0 dc 0
Vct0 ct0 0 dc 0
Bpre pre_a 0 v = {vdd}*v(cpre)
Bt2 t2_a 0 v = {vdd}*v(ct2)
Bt1 t1_a 0 v = {vdd}*v(ct1)
Bt0 t0_a 0 v = {vdd}*v(ct0)
Xbp pre_a 0 0 vddd vddd preset sky130_fd_sc_hd__buf_2
Xb2 t2_a 0 0 vddd vddd t2 sky130_fd_sc_hd__buf_2
Xb1 t1_a 0 0 vddd vddd t1 sky130_fd_sc_hd__buf_2
Xb0 t0_a 0 0 vddd vddd t0 sky130_fd_sc_hd__buf_2
* boost low (the pump at its normal current), through a buffer as the logic drives it
Vcbst cbst 0 dc 0
Bbst bst_a 0 v = {vdd}*v(cbst)
Xbbst bst_a 0 0 vddd vddd boost sky130_fd_sc_hd__buf_2
* vpreset: stands in for bias's vpreset, a ~10 kOhm source (res_high_po, 0.69 x 21 um ~ 30 squares)
Vvp vp_src 0 dc 0.85 pwl(0 0.85 1 0.85)
XRvp vp_src vpreset 0 sky130_fd_pr__res_high_po_0p69 l=21

* ---- device under test ----
Xdut vdda 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 vc boost cpump
* ammeter: the pump's output current into the filter node
Vam vc vl 0
* load: the lpf, the stack's varactor wells (estimate until the stack's bench gives it) and the wire
Xlpf vl 0 lpf
c_vco_wells vl 0 0.5p
cw_vctrl vl 0 30f
* vctrl hold for the static and turn-on measurements; Rhold is opened (1 TOhm) for the filter runs
Vhold vh 0 dc 0.85
Rhold vh vl 1m

.options method=trap
.control
* a failed meas keeps the value set before it: each figure is printed only when its measures ran
* (a sentinel of -1 left in place means the figure is not printed, and the run reads 'not measured')
* ---- leakage at rest, vctrl held ----
dc vhold 0.35 1.35 0.5
let il = i(vam)*1e9
if length(il) = 3
  let a = il[0]
  let b = il[1]
  let c = il[2]
  echo "leak_0p35_na = $&a"
  echo "leak_0p85_na = $&b"
  echo "leak_1p35_na = $&c"
end
* ---- release step: preset high to 5 ns, no pump pulses, the filter free ----
alter rhold = 1e12
alter @vcup[pulse] = [ 0 0 12n 40p 40p 160p 6.4n ]
alter @vcdn[pulse] = [ 0 0 12n 40p 40p 160p 6.4n ]
alter @vcpre[pwl] = [ 0 1 5n 1 5.05n 0 ]
foreach vp 0.35 0.85 1.35
  alter @vvp[pwl] = [ 0 $vp 1 $vp ]
  tran 1p 40n 0 5p
  let v0 = -1
  let v1 = -1
  meas tran v0 find v(vl) at=4n
  meas tran v1 avg v(vl) from=30n to=40n
  if v0 > 0 & v1 > 0
    let st = (v1 - v0)*1e6
    echo "release_uv_$vp = $&st"
  end
end
* ---- preset settling from 1.35 V, as section 7 of the bench (pumps idle here) ----
alter @vcpre[pwl] = [ 0 1 1n 1 1.05n 0 10n 0 10.05n 1 ]
alter @vvp[pwl] = [ 0 1.35 2n 1.35 2.1n 0.85 ]
tran 10p 3u 0 1n
let t_pre_hi = -1
let t_set_hi = -1
meas tran t_pre_hi when v(preset)=v(vmid) rise=1 td=9n
meas tran t_set_hi when v(vl)=0.8585 cross=last
if t_pre_hi > 0 & t_set_hi > t_pre_hi
  let wv = (t_set_hi - t_pre_hi)*1e9
  echo "settle_ns_1p35 = $&wv"
end
.endc
.end
