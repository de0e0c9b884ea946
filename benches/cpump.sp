* cpump bench: pump currents over the vctrl window, leakage with both pumps off, trim step, residual
* charge into the lpf, preset settling and supply current (schematic, junction areas, wire loads from
* the cell).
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
set noaskquit
let icp_nom = 125e-6

* ---- 1. supply current at rest (both pumps on the dump), vctrl held at 0.85 V ----
op
let wv = -i(vdda)*1e3
echo "i_cpump_idle_ma = $&wv"
let wv = v(i_cp)
echo "v_icp_v = $&wv"

* ---- 2. at rest (up and dn off): the dump buffer follows vctrl across the window, and the pump's
* leakage into vctrl (i_leak_na, positive out of the pump) at 0.35, 0.85 and 1.35 V, vpreset 0.85 V ----
dc vhold 0.35 1.35 0.05
let dump_off = (v(xdut.dump) - v(vl))*1e3
let wv = vecmax(abs(dump_off))
echo "dump_offset_mv_max = $&wv"
let ileak = i(vam)*1e9
let wv = ileak[0]
echo "i_leak_na_0p35 = $&wv"
let wv = ileak[10]
echo "i_leak_na_0p85 = $&wv"
let wv = ileak[20]
echo "i_leak_na_1p35 = $&wv"

* ---- 3. static up and down currents over the window, code 4 ----
alter vcup dc = 1
dc vhold 0.35 1.35 0.05
let iup = i(vam)
set p_up = $curplot
alter vcup dc = 0
alter vcdn dc = 1
dc vhold 0.35 1.35 0.05
let idn = -i(vam)
alter vcdn dc = 0
let iupv = {$p_up}.iup
let i_up_ua_0p35 = iupv[0]*1e6
let i_up_ua_0p85 = iupv[10]*1e6
let i_up_ua_1p35 = iupv[20]*1e6
let i_dn_ua_0p35 = idn[0]*1e6
let i_dn_ua_0p85 = idn[10]*1e6
let i_dn_ua_1p35 = idn[20]*1e6
echo "i_up_ua_0p35 = $&i_up_ua_0p35"
echo "i_up_ua_0p85 = $&i_up_ua_0p85"
echo "i_up_ua_1p35 = $&i_up_ua_1p35"
echo "i_dn_ua_0p35 = $&i_dn_ua_0p35"
echo "i_dn_ua_0p85 = $&i_dn_ua_0p85"
echo "i_dn_ua_1p35 = $&i_dn_ua_1p35"
let mism = 200*abs(iupv - idn)/(iupv + idn)
let mismatch_pct = vecmax(mism)
echo "mismatch_pct = $&mismatch_pct"
let wv = mism[10]
echo "mismatch_pct_0p85 = $&wv"
set iu085 = "$&i_up_ua_0p85"
set id085 = "$&i_dn_ua_0p85"

* ---- 4. trim: up current at vctrl = 0.85 V for codes 0, 3, 5, 7 (kept in variables across plots) ----
alter vcup dc = 1
alter vct2 dc = 0
op
let wv = i(vam)*1e6
set iu_c0 = "$&wv"
alter vct1 dc = 1
alter vct0 dc = 1
op
let wv = i(vam)*1e6
set iu_c3 = "$&wv"
alter vct2 dc = 1
alter vct1 dc = 0
op
let wv = i(vam)*1e6
set iu_c5 = "$&wv"
alter vct1 dc = 1
op
let wv = i(vam)*1e6
set iu_c7 = "$&wv"
alter vct1 dc = 0
alter vct0 dc = 0
alter vcup dc = 0
let trim_step_pct = ($iu_c5 - $iu_c3)/2/(icp_nom*1e6)*100
echo "trim_step_pct = $&trim_step_pct"
echo "i_up_ua_code0 = $iu_c0"
echo "i_up_ua_code7 = $iu_c7"

* ---- 5. switching, vctrl held at 0.85 V: one pump pulsing alone ----
* turn-on: from the input's mid-rail crossing to 90 % of the static current (1 ns pulses, third one);
* charge of a lone 200 ps pulse (third one) against current x 200 ps.
alter @vcdn[pulse] = [ 0 0 12n 40p 40p 160p 6.4n ]
alter @vcup[pulse] = [ 0 1 12n 40p 40p 960p 6.4n ]
tran 1p 30n 0 5p
let thr = 0.9e-6*$iu085
meas tran t_upin when v(up)=v(vmid) rise=3
meas tran t_up90 when i(vam)=$&thr rise=1 td=24n
let wv = (t_up90 - t_upin)*1e12
echo "turn_on_up_ps = $&wv"
alter @vcup[pulse] = [ 0 1 12n 40p 40p 160p 6.4n ]
tran 1p 31n 0 5p
meas tran q_up1 integ i(vam) from=23.8n to=30.2n
let wv = q_up1*1e15
echo "q_up_200ps_fc = $&wv"
let wv = 100*q_up1/($iu085*1e-6*200e-12)
echo "q_up_200ps_pct = $&wv"
alter @vcup[pulse] = [ 0 0 12n 40p 40p 160p 6.4n ]
alter @vcdn[pulse] = [ 0 1 12n 40p 40p 960p 6.4n ]
tran 1p 30n 0 5p
let thr = -0.9e-6*$id085
meas tran t_dnin when v(dn)=v(vmid) rise=3
meas tran t_dn90 when i(vam)=$&thr fall=1 td=24n
let wv = (t_dn90 - t_dnin)*1e12
echo "turn_on_dn_ps = $&wv"
alter @vcdn[pulse] = [ 0 1 12n 40p 40p 160p 6.4n ]
tran 1p 31n 0 5p
meas tran q_dn1 integ i(vam) from=23.8n to=30.2n
let wv = -q_dn1*1e15
echo "q_dn_200ps_fc = $&wv"
let wv = -100*q_dn1/($id085*1e-6*200e-12)
echo "q_dn_200ps_pct = $&wv"
alter @vcup[pulse] = [ 0 1 12n 40p 40p 160p 6.4n ]

* ---- 6. residual: up and dn both pulse 200 ps at 156.25 MHz into the lpf ----
* preset holds vctrl at vpreset (0.85, 0.35 or 1.35 V) for the operating point and is released at
* 5 ns; pulses from 12 ns; the charge into the filter is integrated over 10 cycles, from between the
* pulses of cycle 4 to the same phase of cycle 14 (q_net_pct: in % of Icp x 200 ps).
* i_cpump_ma: mean supply current while pulsing, i_cp's 25 uA included.
alter rhold = 1e12
alter @vcpre[pwl] = [ 0 1 5n 1 5.05n 0 ]
alter @vvp[pwl] = [ 0 0.85 1 0.85 ]
tran 1p 105n 0 5p
meas tran q_ten_0p85 integ i(vam) from=36.6n to=100.6n
meas tran i_avg_0p85 avg i(vdda) from=36.6n to=100.6n
let wv = q_ten_0p85/10*1e15
echo "q_net_fc_0p85 = $&wv"
let wv = 100*q_ten_0p85/10/(icp_nom*200e-12)
echo "q_net_pct_0p85 = $&wv"
let wv = -i_avg_0p85*1e3
echo "i_cpump_ma = $&wv"
alter @vvp[pwl] = [ 0 0.35 1 0.35 ]
tran 1p 105n 0 5p
meas tran q_ten_0p35 integ i(vam) from=36.6n to=100.6n
let wv = q_ten_0p35/10*1e15
echo "q_net_fc_0p35 = $&wv"
let wv = 100*q_ten_0p35/10/(icp_nom*200e-12)
echo "q_net_pct_0p35 = $&wv"
alter @vvp[pwl] = [ 0 1.35 1 1.35 ]
tran 1p 105n 0 5p
meas tran q_ten_1p35 integ i(vam) from=36.6n to=100.6n
let wv = q_ten_1p35/10*1e15
echo "q_net_fc_1p35 = $&wv"
let wv = 100*q_ten_1p35/10/(icp_nom*200e-12)
echo "q_net_pct_1p35 = $&wv"

* ---- 7. preset settling from 0.35 and 1.35 V: preset rising to vctrl within 1 % of 0.85 V (8.5 mV);
* preset_dv_at_3us: vctrl - 0.85 V at 3 us (what is left of the settling, plus any pump leakage) ----
* the operating point holds vctrl at the start voltage through the preset switch; preset falls at 1 ns,
* the source moves to 0.85 V at 2 ns, preset rises again at 10 ns with up/dn still pulsing (steered
* to the dump: vctrl must settle on vpreset itself).
alter @vcpre[pwl] = [ 0 1 1n 1 1.05n 0 10n 0 10.05n 1 ]
alter @vvp[pwl] = [ 0 0.35 2n 0.35 2.1n 0.85 ]
tran 10p 3u 0 1n
meas tran t_pre_lo when v(preset)=v(vmid) rise=1 td=9n
meas tran t_set_lo when v(vl)=0.8415 cross=last
meas tran v_end_lo find v(vl) at=3u
let wv = (t_set_lo - t_pre_lo)*1e9
echo "preset_settle_ns_from_0p35 = $&wv"
let wv = (v_end_lo - 0.85)*1e3
echo "preset_dv_at_3us_mv_from_0p35 = $&wv"
alter @vvp[pwl] = [ 0 1.35 2n 1.35 2.1n 0.85 ]
tran 10p 3u 0 1n
meas tran t_pre_hi when v(preset)=v(vmid) rise=1 td=9n
meas tran t_set_hi when v(vl)=0.8585 cross=last
meas tran v_end_hi find v(vl) at=3u
let wv = (t_set_hi - t_pre_hi)*1e9
echo "preset_settle_ns_from_1p35 = $&wv"
let wv = (v_end_hi - 0.85)*1e3
echo "preset_dv_at_3us_mv_from_1p35 = $&wv"
.endc
.end
