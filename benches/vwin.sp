* vwin bench: the control-voltage window comparator on a slow vctrl ramp up and down across
* 0.3-1.4 V with the tank's 5 GHz on vctrl; thresholds, hysteresis, chatter and supply current.
* Schematic. Defaults for running by hand; the corner header that replaces the .lib line sets vdd
* and the temperature.
*
* Sequence: en low for 1 us (i_en_low_na: vdda's current then, vctrl at 0.3 V), en high at 1 us (the
* start-up from the armed state), the ramp from 5 us: up 0.3 -> 1.4 V, 0.5 us at 1.4 V, back down.
* The ramp runs at 10 mV/us across the windows where a threshold may lie (0.46-0.54 V and
* 1.125-1.275 V: the +-5 % tolerance and 15 mV more each side) and at 0.2 V/us between them.
*
* The ripple: the tank's 5 GHz (stimulus Bstim_tank, 0.4 V peak) reaches vctrl through the wells'
* coupling (c_well_couple, 25 fF) into vctrl's load (c_wells, the wells and the filter's C2): 25 mV
* peak to peak on vctrl, printed as ripple_mvpp. Resolving 5 GHz costs ~30 points a ns, so the
* ramp runs twice, identically: a quiet pass that finds when each output switches, then the ripple
* pass with the ripple on from 150 ns before to 80 ns after each of those instants (the time a
* comparator on half a microamp takes to decide at 10 mV/us, and the hysteresis settling after
* it). Inside the windows the step control takes ~6 points a cycle (a probe with a 10 ps step read
* the same threshold within 0.04 mV: docs/notes/vwin-bench-ripple.md). Every figure but i_en_low_na
* and i_vctrl_pa comes from the ripple pass; each of its four switchings must fall inside a ripple
* window, or no figure is printed.
*
* Figures (threshold = the ramp's value, without the ripple, when an output crosses vdd/2):
*   vth_hi_rise_v  vhi rises (vctrl going up)     vth_hi_fall_v  vhi falls (vctrl going down)
*   vth_lo_fall_v  vlo falls (vctrl going up)     vth_lo_rise_v  vlo rises (vctrl going down)
*   hyst_hi_mv, hyst_lo_mv: rise minus fall of vhi, fall minus rise of vlo
*   i_supply_ua: vdda's mean current over the ramp (static and switching)
*   chatter_edges: output edges during the ramp beyond the four expected
*   i_en_low_na: vdda's mean current with en low; i_vctrl_pa: mean current drawn from vctrl over the ramp
*   (quiet pass); ripple_mvpp: the ripple on vctrl; shift_ripple_mv: largest threshold change from
*   the quiet pass to the ripple pass
.param vdd=1.8
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include design/vwin.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* en from the logic through the kit buffer pll_top puts on it, and pll_top's 300 um of wire
Ven en_in 0 pulse(0 {vdd} 1u 100p 100p 1 2)
Xben en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_1
cw_en en 0 45f

* vctrl: the ramp (stimulus: the loop filter's slow control voltage) through 1 kOhm
Vstim_ramp vr 0 pwl(0 0.3 5u 0.3 5.8u 0.46 13.8u 0.54 16.725u 1.125 31.725u 1.275 32.35u 1.4
+ 32.85u 1.4 33.475u 1.275 48.475u 1.125 51.4u 0.54 59.4u 0.46 60.2u 0.3)
Rsrc_vctrl vr vctrl 1k
* stand-in: the stack's varactor wells and the filter's C2 on vctrl (~0.77 pF)
c_wells vctrl 0 0.77p
* vctrl from the filter to the comparator's gates: ~50 um
cw_vctrl vctrl 0 7.5f
* stimulus: the tank's 5 GHz (0.4 V peak), on only inside the windows set by the control section
Venv env 0 pwl(0 0 1 0)
Bstim_tank tank 0 v = v(env)*0.4*sin(2*3.141592653589793*5e9*time)
* stand-in: the varactor wells' coupling of the tank onto vctrl
c_well_couple tank vctrl 25f

* ammeter for the comparator's input current
Vm_vctrl vctrl vctrl_in 0
Xdut vdda 0 en vctrl_in vhi vlo vwin

* outputs as in pll_top: ~300 um to the logic (45 fF) and a synchroniser's kit flip-flop (clock held low)
cw_vhi vhi 0 45f
cw_vlo vlo 0 45f
Xffh 0 vhi 0 0 vddd vddd qh sky130_fd_sc_hd__dfxtp_1
Xffl 0 vlo 0 0 vddd vddd ql sky130_fd_sc_hd__dfxtp_1

.control
* results that cross analyses: one-element vectors made before the first one, set by index
let q = vector(4)
let r = vector(4)
let tq = vector(4)
let res = vector(8)
let okq = 0
let okr = 0
let tramp = 5e-6
let tend = 60.2e-6
let tstopv = 60.7e-6
let wpre = 150e-9
let wpost = 80e-9
* the ripple windows' envelope corners (four a window)
let w = vector(16)

* ---- quiet pass: no ripple ----
tran 1n 60.7u 0 20n
let vh = v(vdda)[0]/2
let tlast = time[length(time)-1]
* sentinels: a measure that did not run leaves its sentinel
let a0 = -1
let a1 = -1
let a2 = -1
let a3 = -1
let b0 = -1
let b1 = -1
let b2 = -1
let b3 = -1
let ien = 1
let iin = 1
meas tran a0 when v(vlo)=$&vh fall=1 td=$&tramp
meas tran a1 when v(vhi)=$&vh rise=1 td=$&tramp
meas tran a2 when v(vhi)=$&vh fall=1 td=$&tramp
meas tran a3 when v(vlo)=$&vh rise=1 td=$&tramp
meas tran b0 find v(vr) when v(vlo)=$&vh fall=1 td=$&tramp
meas tran b1 find v(vr) when v(vhi)=$&vh rise=1 td=$&tramp
meas tran b2 find v(vr) when v(vhi)=$&vh fall=1 td=$&tramp
meas tran b3 find v(vr) when v(vlo)=$&vh rise=1 td=$&tramp
meas tran ien avg i(Vdda) from=0.2u to=0.9u
meas tran iin avg i(Vm_vctrl) from=$&tramp to=$&tend
if tlast >= tstopv & a0 > tramp & a1 > a0 & a2 > a1 & a3 > a2 & b0 > 0 & b1 > 0 & b2 > 0 & b3 > 0 & ien < 0.5 & iin < 0.5
  let okq = 1
  let tq[0] = a0
  let tq[1] = a1
  let tq[2] = a2
  let tq[3] = a3
  let q[0] = b0
  let q[1] = b1
  let q[2] = b2
  let q[3] = b3
  let res[0] = -1e9*ien
  let res[1] = 1e12*abs(iin)
end

if okq = 1
  * ripple windows around the quiet pass's four switchings (1 ns edges)
  let k = 0
  while k < 4
    let w[4*k] = tq[k] - wpre
    let w[4*k+1] = tq[k] - wpre + 1n
    let w[4*k+2] = tq[k] + wpost - 1n
    let w[4*k+3] = tq[k] + wpost
    let k = k + 1
  end
  * the corners as plain vectors of this plot, for the alter line
  let e0 = w[0]
  let e1 = w[1]
  let e2 = w[2]
  let e3 = w[3]
  let e4 = w[4]
  let e5 = w[5]
  let e6 = w[6]
  let e7 = w[7]
  let e8 = w[8]
  let e9 = w[9]
  let e10 = w[10]
  let e11 = w[11]
  let e12 = w[12]
  let e13 = w[13]
  let e14 = w[14]
  let e15 = w[15]
  alter @venv[pwl] = [ 0 0 $&e0 0 $&e1 1 $&e2 1 $&e3 0 $&e4 0 $&e5 1 $&e6 1 $&e7 0 $&e8 0 $&e9 1 $&e10 1 $&e11 0 $&e12 0 $&e13 1 $&e14 1 $&e15 0 1 0 ]
  * the envelope as altered: 18 corners, the first and last window edges where they were set
  let pv = @venv[pwl]
  if length(pv) = 36
    if abs(pv[2] - w[0]) < 1n & abs(pv[32] - w[15]) < 1n
      let okq = 2
    end
  end
  if okq < 2
    echo "vwin bench: the ripple envelope was not set"
  end
end

if okq = 2
  * ---- ripple pass: the same ramp with the ripple around each switching ----
  tran 1n 60.7u 0 20n
  let vh = v(vdda)[0]/2
  let tlast = time[length(time)-1]
  let a0 = -1
  let a1 = -1
  let a2 = -1
  let a3 = -1
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let isup = 1
  let rmax = -1
  let rmin = 1
  meas tran a0 when v(vlo)=$&vh fall=1 td=$&tramp
  meas tran a1 when v(vhi)=$&vh rise=1 td=$&tramp
  meas tran a2 when v(vhi)=$&vh fall=1 td=$&tramp
  meas tran a3 when v(vlo)=$&vh rise=1 td=$&tramp
  meas tran b0 find v(vr) when v(vlo)=$&vh fall=1 td=$&tramp
  meas tran b1 find v(vr) when v(vhi)=$&vh rise=1 td=$&tramp
  meas tran b2 find v(vr) when v(vhi)=$&vh fall=1 td=$&tramp
  meas tran b3 find v(vr) when v(vlo)=$&vh rise=1 td=$&tramp
  meas tran isup avg i(Vdda) from=$&tramp to=$&tend
  * the ripple on vctrl (vctrl less the ramp), inside the first window
  let rlo = w[1] + 20n
  let rhi = w[2] - 20n
  let rip = v(vctrl) - v(vr)
  meas tran rmax max rip from=$&rlo to=$&rhi
  meas tran rmin min rip from=$&rlo to=$&rhi
  * each switching inside its window, at least 20 ns from either edge
  let inw = 1
  if a0 < w[0] + 20n | a0 > w[3] - 20n | a1 < w[4] + 20n | a1 > w[7] - 20n
    let inw = 0
  end
  if a2 < w[8] + 20n | a2 > w[11] - 20n | a3 < w[12] + 20n | a3 > w[15] - 20n
    let inw = 0
  end
  if inw = 0
    echo "vwin bench: a switching of the ripple pass fell outside its ripple window"
  end
  * output edges: level changes of each output from the start of the ramp on
  let bh = v(vhi) gt vh
  let bl = v(vlo) gt vh
  let inr = time ge tramp
  let n = length(time)
  let eh = abs(bh[1,n-1] - bh[0,n-2]) * inr[1,n-1]
  let el = abs(bl[1,n-1] - bl[0,n-2]) * inr[1,n-1]
  let edges = floor(mean(eh)*length(eh) + mean(el)*length(el) + 0.5)
  if tlast >= tstopv & inw = 1 & b0 > 0 & b1 > 0 & b2 > 0 & b3 > 0 & isup < 0.5 & rmax > 0 & rmin < 0
    let okr = 1
    let r[0] = b0
    let r[1] = b1
    let r[2] = b2
    let r[3] = b3
    let res[2] = -1e6*isup
    let res[3] = edges - 4
    let res[4] = 1e3*(rmax - rmin)
  end
end

if okq = 2 & okr = 1
  let vth_lo_fall_v = r[0]
  let vth_hi_rise_v = r[1]
  let vth_hi_fall_v = r[2]
  let vth_lo_rise_v = r[3]
  let hyst_hi_mv = 1e3*(r[1] - r[2])
  let hyst_lo_mv = 1e3*(r[0] - r[3])
  let i_supply_ua = res[2]
  let chatter_edges = res[3]
  let i_en_low_na = res[0]
  let i_vctrl_pa = res[1]
  let ripple_mvpp = res[4]
  let shift_ripple_mv = 1e3*vecmax(abs(r - q))
  echo "vth_hi_rise_v = $&vth_hi_rise_v"
  echo "vth_hi_fall_v = $&vth_hi_fall_v"
  echo "vth_lo_rise_v = $&vth_lo_rise_v"
  echo "vth_lo_fall_v = $&vth_lo_fall_v"
  echo "hyst_hi_mv = $&hyst_hi_mv"
  echo "hyst_lo_mv = $&hyst_lo_mv"
  echo "i_supply_ua = $&i_supply_ua"
  echo "chatter_edges = $&chatter_edges"
  echo "i_en_low_na = $&i_en_low_na"
  echo "i_vctrl_pa = $&i_vctrl_pa"
  echo "ripple_mvpp = $&ripple_mvpp"
  echo "shift_ripple_mv = $&shift_ripple_mv"
else
  echo "vwin bench: quiet pass ok $&okq, ripple pass ok $&okr: a measure did not run, a transient stopped early or a switching was missing: no figures"
end
.endc
.end
