* cml_div2 bench: hi -> lo chain as in the loop, schematic
* hi's clock: a differential sinusoid at fin (2.5 GHz unless set: the cell takes 2.35-2.55 GHz), 0.2 V
* peak a side on 0.55 V DC, through 500 Ohm a side
* (stand-in for the ILFD's output), plus the 80 um route from the stack. hi's qp/qn drive lo's clock;
* hi's and lo's qbp/qbn are unloaded (nothing downstream uses them); lo's qp/qn carry an estimate of the
* cml2cmos input.
* Figures: f_in_ghz, f_hi_ghz, f_lo_ghz, ratio_hi, ratio_lo, i_hi_ma, i_lo_ma (each cell's supply current
* plus its own bias current), swing_hi_v, swing_lo_v (single-ended swing of qp/qn, taken as half the
* differential peak to peak, so that common-mode kicks at the clock edges are not counted), all over
* 20-40 ns, after the start from the operating point.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/cml_div2.spice
* default for running by hand; the corner's own vdd follows
.param vdd=1.8
* hi's input frequency (a row's at = {fin = [...]} sweeps it)
.param fin=2.5e9

* supplies: one source a cell, so that each cell's current is read alone
Vddhi vdh 0 {vdd}
Vddlo vdl 0 {vdd}
* bench bias currents: the bias block sources 25 uA / 12.5 uA into the cells at tt, as V/R on res_high_po
* (design/bias.spice), so its currents follow the resistors' corner and temperature as the loads here
* do, and the swing I*R holds. Stand-in: 1 V across a res_high_po of R1's geometry (w 0.69 l 55,
* 26.43 kOhm at tt: 37.84 uA), copied x0.66075 (25 uA at tt) and x0.330375 (12.5 uA), each fed from
* the cell's own supply. (A fixed 25 uA read the swing at res high ~12 % high: at slow 0.474 V,
* against the 0.30-0.45 V that cml2cmos takes; docs/notes/crossings-cml_div2.md.)
Vrref vrref 0 1
Vmrref vrref vrr 0
XRref vrr 0 0 sky130_fd_pr__res_high_po_0p69 l=55
Fbhi vdh ibh Vmrref 0.66075
Fblo vdl ibl Vmrref 0.330375

* ILFD output stand-in: 0.2 V peak a side at fin, DC 0.55 V, 500 Ohm source resistance a side
Vsp sp 0 dc 0.55 sin(0.55 0.2 {fin} 0 0 0)
Vsn sn 0 dc 0.55 sin(0.55 0.2 {fin} 0 0 180)
Rilfd_p sp divp 500
Rilfd_n sn divn 500
* route from the stack to hi: ~80 um at 0.15 fF/um
cw_divp divp 0 12f
cw_divn divn 0 12f

Xhi vdh 0 ibh divp divn hqp hqn hqbp hqbn cml_div2
* route hi -> lo: ~20 um
cw_hqp hqp 0 3f
cw_hqn hqn 0 3f
Xlo vdl 0 ibl hqp hqn lqp lqn lqbp lqbn cml_div2
* route lo -> cml2cmos: ~20 um, and the cml2cmos input estimate, 10 fF a side
cw_lqp lqp 0 3f
cw_lqn lqn 0 3f
c_c2c_inp lqp 0 10f
c_c2c_inn lqn 0 10f

.tran 2p 40n 0 4p

* frequencies from rising zero crossings of the differential signals, after 20 ns
.meas tran tin1 when v(divp)=v(divn) rise=1 td=20n
.meas tran tin2 when v(divp)=v(divn) rise=41 td=20n
.meas tran thi1 when v(hqp)=v(hqn) rise=1 td=20n
.meas tran thi2 when v(hqp)=v(hqn) rise=21 td=20n
.meas tran tlo1 when v(lqp)=v(lqn) rise=1 td=20n
.meas tran tlo2 when v(lqp)=v(lqn) rise=11 td=20n
.meas tran f_in_ghz param='40/(tin2-tin1)/1e9'
.meas tran f_hi_ghz param='20/(thi2-thi1)/1e9'
.meas tran f_lo_ghz param='10/(tlo2-tlo1)/1e9'
.meas tran ratio_hi param='f_in_ghz/f_hi_ghz'
.meas tran ratio_lo param='f_hi_ghz/f_lo_ghz'
.meas tran ihi avg i(Vddhi) from=20n to=40n
.meas tran ilo avg i(Vddlo) from=20n to=40n
.meas tran i_hi_ma param='-ihi*1e3'
.meas tran i_lo_ma param='-ilo*1e3'
.meas tran dhi pp par('v(hqp)-v(hqn)') from=20n to=40n
.meas tran dlo pp par('v(lqp)-v(lqn)') from=20n to=40n
.meas tran swing_hi_v param='dhi/2'
.meas tran swing_lo_v param='dlo/2'
.end
