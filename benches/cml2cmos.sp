* cml2cmos bench: the second cml_div2's output (625 MHz, 0.4 V a side, top at vdd) through the CML
* load's resistance into cml2cmos; out loaded with tspc_div2's clock input and 20 um of wire.
* Prints f_out_mhz, duty_pct (at vdd/2, mean of 10 cycles), tr_ps, tf_ps (10-90 %, mean of 10),
* i_c2c_ma (mean vddd current over 10 cycles plus the ibias current the cell receives).
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/cml2cmos.spice

.param fin=625e6 vsw=0.4 tedge=150p
.param per={1/fin}

Vddd vddd 0 {vdd}
* stand-in for bias's i_c2c output: 25 uA sourced from its own supply into the cell's NMOS diode
Vbsup bsup 0 {vdd}
Ibias bsup ibias 25u

* stand-in for cml_div2 lo: its switched tail current into the 700 ohm load from vdd, as the
* Thevenin equivalent (vdd - I*R behind R): trapezoid vdd-vsw..vdd, 150 ps edges
Vcml_p srcp 0 PULSE({vdd-vsw} {vdd} 0 {tedge} {tedge} {per/2-tedge} {per})
Vcml_n srcn 0 PULSE({vdd} {vdd-vsw} 0 {tedge} {tedge} {per/2-tedge} {per})
Rcml_load_p srcp inp 700
Rcml_load_n srcn inn 700

X1 vddd 0 ibias inp inn out cml2cmos

* load: tspc_div2 clk input (estimate 4 fF) and 20 um of wire at 0.15 fF/um
Ctspc_clk out 0 4f
cw_out out 0 3f

.options method=trap
* 200 steps a cycle, 40 input cycles; output cycles 28-38 are measured: the input coupling's
* time constant is ~5 ns and the duty is within 0.1 % of its final value after ~30 ns
.tran {per/200} {40*per}
.control
run
let vsup = v(vddd)[0]
let vh = vsup/2
let v10 = vsup*0.1
let v90 = vsup*0.9
let nok = 0
let tsum = 0
let trsum = 0
let tfsum = 0
let k = 0
let t_first = 0
let t_last = 0
while k < 11
  let ke = k + 28
  let t_r = -1
  meas tran t_r when v(out)=$&vh rise=$&ke
  if t_r > 0
    if k = 0
      let t_first = t_r
    end
    let t_last = t_r
    if k < 10
      let t_f = -1
      meas tran t_f when v(out)=$&vh fall=1 td=$&t_r
      let a10 = -1
      let a90 = -1
      meas tran a10 when v(out)=$&v10 rise=1 td=$&t_f
      meas tran a90 when v(out)=$&v90 rise=1 td=$&t_f
      let b90 = -1
      let b10 = -1
      meas tran b90 when v(out)=$&v90 fall=1 td=$&t_r
      meas tran b10 when v(out)=$&v10 fall=1 td=$&t_r
      if t_f > 0 & a90 > a10 & a10 > 0 & b10 > b90 & b90 > 0
        let tsum = tsum + (t_f - t_r)
        let trsum = trsum + (a90 - a10)
        let tfsum = tfsum + (b10 - b90)
        let nok = nok + 1
      end
    end
  end
  let k = k + 1
end
* a failed meas keeps the value set before it: the sentinels (-1 for times, +1 A for the supply
* currents, which only flow out of the sources) show a measure that did not run
let ivdd = 1
let ibsup = 1
if nok = 10
  meas tran ivdd avg i(Vddd) from=$&t_first to=$&t_last
  meas tran ibsup avg i(Vbsup) from=$&t_first to=$&t_last
end
if nok = 10 & ivdd < 0 & ibsup < 0
  let per_meas = (t_last - t_first)/10
  let f_out_mhz = 1e-6/per_meas
  let duty_pct = 100*tsum/10/per_meas
  let tr_ps = 1e12*trsum/10
  let tf_ps = 1e12*tfsum/10
  let i_c2c_ma = -1e3*(ivdd + ibsup)
  echo "f_out_mhz = $&f_out_mhz"
  echo "duty_pct = $&duty_pct"
  echo "tr_ps = $&tr_ps"
  echo "tf_ps = $&tf_ps"
  echo "i_c2c_ma = $&i_c2c_ma"
else
  echo "cml2cmos: $&nok of 10 output cycles measured, or a supply measure failed: no figures"
end
.endc
.end
