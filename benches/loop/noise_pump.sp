* pump noise bench of the jitter budget (benches/blocknoise.py): the pump's output noise current into
* vctrl held at the lock point, up and dn both on, as the locked loop has them for the detector's reset
* overlap each cycle; bias and cpump as transistors, so the bias block's i_cp noise is in it. The current
* into vctrl runs through the 0 V source Vsense; Hsense turns it into a voltage at node ni (1 V per A),
* which .noise reads: the output noise at ni is the pump's short-circuit noise current (A/sqrt(Hz)).
* One operating point with each switch pair held static (pump.sp's form), one .noise, no KLU.
* Filled in by benches/blocknoise.py: @HEADER@ @NETLIST@ @VCTRL@ @OUT@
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
* up and dn both on (the pfd's outputs at their levels during the reset overlap)
Vup up 0 {vdd}
Vupb upb 0 0
Vdn dn 0 {vdd}
Vdnb dnb 0 0
Vpre preset 0 0
* trim code 4, the nominal (design/cpump.spice)
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Vbst boost 0 0
Xcp vdda 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl boost cpump
Vsense vctrl vc 0
Vctl vc 0 dc @VCTRL@ ac 1
Hsense ni 0 Vsense 1
.control
set wr_vecnames
set wr_singlescale
op
* the net current into vctrl with both on (up less down: small), and the pump's supply current
let i_net = i(Vsense)
let i_vdda = -i(Vdda)
echo "noise_pump_i_net_a = $&i_net"
echo "noise_pump_i_vdda_a = $&i_vdda"
noise v(ni) Vctl dec 10 1e3 2e10
* the analysis's two plots: noise1 (the spectrum), noise2 (its integral)
setplot noise1
wrdata @OUT@ onoise_spectrum
setplot noise2
let tot = onoise_total
echo "noise_pump_total_a = $&tot"
.endc
.end
