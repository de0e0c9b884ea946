* vctrl's noise with the loop open: the filter's R1 (and C1, C2) and the pump with its switches off,
* biased by the bias block's own i_cp (bias, cpump, lpf as transistors and kit devices), loaded by the
* stack's capacitance on vctrl as the oscillator bench measured it (its varactor wells and ~150 um of
* wire, the tank oscillating). vctrl is held at the lock point's voltage at DC through 1 MH (the loop's
* place: the pump's leakage alone would let it float) and is free at the noise frequencies.
* .noise v(vctrl) at @F1@ and @F2@ Hz, per generator (no KLU: it breaks .noise).
* Filled in by benches/oscnoise.py: @HEADER@ @NETLIST@ @VCTRL@ @CWELL@ @VDD@ @F1@ @F2@ @OUT@ @LHOLD@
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
* the pump's switches off (up and dn low), preset low, trim at its nominal code 4, boost low
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vpre preset 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Vbst boost 0 0
Xcp vdda 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl boost cpump
Xlpf vctrl 0 lpf
* the stack's capacitance on vctrl (wells and wire), measured at the lock point
Cwell vctrl 0 @CWELL@
* the lock point's DC, through 1 MH
Vset vset 0 dc @VCTRL@
Lset vctrl vset @LHOLD@
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
.control
set wr_vecnames
set wr_singlescale
op
echo "vctrl_dc_v = $&v(vctrl)"
noise v(vctrl) vnin lin 2 @F1@ @F2@ 1
setplot noise1
wrdata @OUT@ all
.endc
.end
