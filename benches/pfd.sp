* pfd bench: reset pulse, up/dn widths versus ref-fb offset, transfer linearity, en hold, supply
* current, and up/upb, dn/dnb crossing skew. Schematic (design/pfd.spice), junction areas and
* estimated wire loads. ref and fb are 156.25 MHz pulses through sky130_fd_sc_hd__buf_2 cells.
* Offset toff > 0: fb after ref. Also checks frequency detection (fb 11 % slow and 14 % fast).
* Every transient is checked to have reached its stop time (an aborted run fails meas_ok).
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/pfd.spice

.param tper=6.4n  tfb=6.4n  toff=0  ten=2n
.csparam vddc={vdd}
.csparam tperc={tper}

* PFD supply alone (measured); the kit buffers that drive it have their own
Vddd vddd 0 {vdd}
Vbuf vbuf 0 {vdd}

* sources with 60 ps edges into kit buffers (real output impedance and edges at ref, fb, en)
Vref refs 0 pulse(0 {vdd} 5n 60p 60p {tper/2-60p} {tper})
Vfb  fbs  0 pulse(0 {vdd} {5n+toff} 60p 60p {tfb/2-60p} {tfb})
Ven  ens  0 pwl(0 0 {ten} 0 {ten+0.1n} {vdd})
Xbref refs 0 0 vbuf vbuf ref sky130_fd_sc_hd__buf_2
Xbfb  fbs  0 0 vbuf vbuf fb  sky130_fd_sc_hd__buf_2
Xben  ens  0 0 vbuf vbuf en  sky130_fd_sc_hd__buf_2

Xdut vddd 0 ref fb en up upb dn dnb pfd

* loads on each output: the pump's switch gates (estimate, 6 fF), the lock detector's input (2 fF;
* lockdet reads up and dn, the complements carry the same so each pair stays balanced) and 60 um of
* wire at 0.15 fF/um
c_cpgate_up  up  0 6f
c_cpgate_upb upb 0 6f
c_cpgate_dn  dn  0 6f
c_cpgate_dnb dnb 0 6f
c_lockdet_up  up  0 2f
c_lockdet_upb upb 0 2f
c_lockdet_dn  dn  0 2f
c_lockdet_dnb dnb 0 2f
cw_up  up  0 9f
cw_upb upb 0 9f
cw_dn  dn  0 9f
cw_dnb dnb 0 9f

.options method=trap
.control
let vh = vddc/2
let tp = tperc
* the fourth reference edge is the one measured; earlier ones settle the start-up state
let tedge = 5e-9 + 3*tp
let t0 = tedge - 1.5e-9
let t1 = tedge + 2.5e-9
* results carried across analyses live in the constants plot and are set by index
let ok = vector(1)
let ok[0] = 1
let reset_ps = vector(1)
let skew_up_rise_ps = vector(1)
let skew_up_fall_ps = vector(1)
let skew_dn_rise_ps = vector(1)
let skew_dn_fall_ps = vector(1)
let i_pfd_ua = vector(1)
let en_hold = vector(1)
let freq_detect = vector(1)
let fd_slow = vector(1)
let fd_fast = vector(1)
* negative entries in parentheses: compose reads a bare list as one expression
compose offs values (-500e-12) (-100e-12) (-50e-12) (-20e-12) (-10e-12) 0 10e-12 20e-12 50e-12 100e-12 500e-12
let nof = length(offs)
let upw = vector(nof)
let dnw = vector(nof)
let k = 0
while k < nof
  let tof = offs[k]
  alterparam toff = $&tof
  reset
  tran 1p 37n 0 2p
  let tlast = time[length(time)-1]
  if tlast < 36.99e-9
    let ok[0] = 0
    echo "transient aborted: offset $&tof"
  end
  let upr = -1
  let upf = -1
  let dnr = -1
  let dnf = -1
  meas tran upr when v(up)=$&vh rise=1 from=$&t0
  meas tran upf when v(up)=$&vh fall=1 from=$&t0
  meas tran dnr when v(dn)=$&vh rise=1 from=$&t0
  meas tran dnf when v(dn)=$&vh fall=1 from=$&t0
  if upr < 0 or upf < upr or dnr < 0 or dnf < dnr or upf > t1 or dnf > t1
    let ok[0] = 0
    echo "measure failed at offset $&tof"
  end
  let upw[k] = upf - upr
  let dnw[k] = dnf - dnr
  if tof = 0
    let tr = upr
    if dnr > upr
      let tr = dnr
    end
    let tf = upf
    if dnf < upf
      let tf = dnf
    end
    let reset_ps[0] = (tf - tr)*1e12
    * complements: crossing times at vdd/2, true minus complement
    let a1 = -1
    let a2 = -1
    let a3 = -1
    let a4 = -1
    meas tran a1 when v(upb)=$&vh fall=1 from=$&t0
    meas tran a2 when v(upb)=$&vh rise=1 from=$&t0
    meas tran a3 when v(dnb)=$&vh fall=1 from=$&t0
    meas tran a4 when v(dnb)=$&vh rise=1 from=$&t0
    if a1 < 0 or a2 < 0 or a3 < 0 or a4 < 0
      let ok[0] = 0
      echo "measure failed: complement crossings"
    end
    let skew_up_rise_ps[0] = (upr - a1)*1e12
    let skew_up_fall_ps[0] = (upf - a2)*1e12
    let skew_dn_rise_ps[0] = (dnr - a3)*1e12
    let skew_dn_fall_ps[0] = (dnf - a4)*1e12
    * supply current over two whole cycles in steady operation
    let ta = tedge - 1e-9
    let tb = ta + 2*tp
    meas tran iavg avg i(vddd) from=$&ta to=$&tb
    let i_pfd_ua[0] = -iavg*1e6
  end
  let k = k + 1
end

* en held low through the run, fb 500 ps after ref: up and dn must stay low, upb and dnb high
alterparam toff = 500e-12
alterparam ten = 1
reset
tran 1p 37n 0 2p
let tlast = time[length(time)-1]
if tlast < 36.99e-9
  let ok[0] = 0
  echo "transient aborted: en hold"
end
let upmax = -1
let dnmax = -1
let upbmin = -1
let dnbmin = -1
meas tran upmax max v(up) from=6e-9 to=37e-9
meas tran dnmax max v(dn) from=6e-9 to=37e-9
meas tran upbmin min v(upb) from=6e-9 to=37e-9
meas tran dnbmin min v(dnb) from=6e-9 to=37e-9
if upmax < 0 or dnmax < 0 or upbmin < 0 or dnbmin < 0
  let ok[0] = 0
  echo "measure failed: en hold"
end
let en_hold[0] = 0
if upmax < 0.1*vddc and dnmax < 0.1*vddc and upbmin > 0.9*vddc and dnbmin > 0.9*vddc
  let en_hold[0] = 1
end

* frequency detection: fb at 138.9 MHz (slow) must give mostly up, at 178.6 MHz (fast) mostly dn.
* Periods on a 0.1 ns grid: ngspice 45 aborted (timestep too small) on 7.143 ns and 5.714 ns
alterparam toff = 0
alterparam ten = 2n
alterparam tfb = 7.2n
reset
tran 1p 120n 0 4p
let tlast = time[length(time)-1]
if tlast < 119.99e-9
  let ok[0] = 0
  echo "transient aborted: fb slow"
end
let fu = -1
let fd = -1
meas tran fu avg v(up) from=20e-9 to=120e-9
meas tran fd avg v(dn) from=20e-9 to=120e-9
if fu < 0 or fd < 0
  let ok[0] = 0
  echo "measure failed: frequency detection, fb slow"
end
let fd_slow[0] = (fu - fd)/vddc
alterparam tfb = 5.6n
reset
tran 1p 120n 0 4p
let tlast = time[length(time)-1]
if tlast < 119.99e-9
  let ok[0] = 0
  echo "transient aborted: fb fast"
end
let fu = -1
let fd = -1
meas tran fu avg v(up) from=20e-9 to=120e-9
meas tran fd avg v(dn) from=20e-9 to=120e-9
if fu < 0 or fd < 0
  let ok[0] = 0
  echo "measure failed: frequency detection, fb fast"
end
let fd_fast[0] = (fu - fd)/vddc
let freq_detect[0] = 0
if fd_slow > 0.2 and fd_fast < -0.2
  let freq_detect[0] = 1
end
echo "fd_up_minus_dn_fb_slow = $&fd_slow"
echo "fd_up_minus_dn_fb_fast = $&fd_fast"

* results
let upw_ps = upw*1e12
let dnw_ps = dnw*1e12
let diff_ps = upw_ps - dnw_ps
let offs_ps = offs*1e12
let dev = abs(diff_ps - offs_ps)
let transfer_dev_ps = vecmax(dev)
* gain through zero (+-10 ps) and over the wide span (+-500 ps): 1 for an ideal detector
let gain_zero = (diff_ps[6] - diff_ps[4])/20
let gain_wide = (diff_ps[10] - diff_ps[0])/1000
let dead_zone = 0
if gain_zero < 0.8
  let dead_zone = 1
end
echo "reset_ps = $&reset_ps"
let j = 0
while j < nof
  let o = offs_ps[j]
  let u = upw_ps[j]
  let d = dnw_ps[j]
  let df = diff_ps[j]
  echo "transfer at offset $&o ps: up $&u ps, dn $&d ps, up minus dn $&df ps"
  let j = j + 1
end
let x = upw_ps[0]
echo "up_w_m500_ps = $&x"
let x = dnw_ps[0]
echo "dn_w_m500_ps = $&x"
let x = upw_ps[1]
echo "up_w_m100_ps = $&x"
let x = dnw_ps[1]
echo "dn_w_m100_ps = $&x"
let x = upw_ps[5]
echo "up_w_0_ps = $&x"
let x = dnw_ps[5]
echo "dn_w_0_ps = $&x"
let x = upw_ps[9]
echo "up_w_p100_ps = $&x"
let x = dnw_ps[9]
echo "dn_w_p100_ps = $&x"
let x = upw_ps[10]
echo "up_w_p500_ps = $&x"
let x = dnw_ps[10]
echo "dn_w_p500_ps = $&x"
echo "transfer_dev_ps = $&transfer_dev_ps"
echo "gain_zero = $&gain_zero"
echo "gain_wide = $&gain_wide"
echo "dead_zone = $&dead_zone"
echo "skew_up_rise_ps = $&skew_up_rise_ps"
echo "skew_up_fall_ps = $&skew_up_fall_ps"
echo "skew_dn_rise_ps = $&skew_dn_rise_ps"
echo "skew_dn_fall_ps = $&skew_dn_fall_ps"
echo "en_hold = $&en_hold"
echo "freq_detect = $&freq_detect"
echo "i_pfd_ua = $&i_pfd_ua"
echo "meas_ok = $&ok"
.endc
.end
