* edge-noise bench of the jitter budget (benches/blocknoise.py): the divider chain after the ILFD as
* design/pll_top.spice wires and loads it (cml_div2 hi and lo, cml2cmos, two tspc_div2, the feedback's
* loads), bias as transistors, each stage's output held at its crossing in one operating point; a
* .noise at each stage's output gives the noise voltage at its crossing (the chain run's edges give the
* slews). No stage's input noise reaches the next: each stage's input is held, so each .noise is that
* stage's own.
*  - cml_div2 hi and lo: the clock pair's gates held @AG@ V either side of the cell's gate bias vcg with ckp
*    high (through 1 MH, so only in the operating point: each gate is free above it, loaded and driven
*    through its coupling capacitor as in the chain): the master transparent, as when it makes its output
*    edge; the slave's outputs (the master's data) shorted, so the master's output sits at its crossing
*    by symmetry
*  - cml2cmos: out at vdd/2, its second inverter's input y held by a servo; two copies of the cell beside
*    the chain (inputs at the lo divider's common mode) give its inner nodes: x (the mirrors' node into
*    the first inverter) at that inverter's threshold, by a servo current into each input gate's bias
*    resistor, and y at the second inverter's threshold, x held by a servo
*  - tspc_div2 (both): q at vdd/2, the output inverter's input nd held by a servo
* Each servo is an ideal gain behind an LC low-pass at 0.16 mHz: it sets the operating point and is an
* AC ground (or open) from 1 kHz up, where .noise looks; inductors, capacitors and controlled sources
* make no noise.
* Filled in by benches/blocknoise.py: @HEADER@ @NETLIST@ @AG@ @OUT@
.include @HEADER@
.include @NETLIST@
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vmid vmid 0 {vdd/2}
* the .noise analyses' input source (their output is all this bench reads): an ac source on its own
Vnin nin 0 dc 0 ac 1
Rnin nin 0 1k
Xbias vdda 0 vddd i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrp i_cp i_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* the cml2cmos copies' bias: two more copies of the i_c2c receiver's current, from i_div_hi's line
* (25 uA each, as i_c2c)
Fc2x vddd ibx Vmhi 1
Fc2y vddd iby Vmhi 1
Vmhi i_div_hi i_div_hi_m 0

* ---- hi: its clock from the ILFD's outputs (an AC ground here: the gates are held), 80 um of route
Vdiv divcm 0 0.55
Rdivp divcm div_ip 200
Rdivn divcm div_in 200
cw_div_ip div_ip 0 12f
cw_div_in div_in 0 12f
Xhi vddd 0 i_div_hi_m div_ip div_in hq_p hq_n hqb_p hqb_n cml_div2
Vhgp hgp xhi.vcg dc @AG@
Lhgp hgp xhi.gcp 1e6
Vhgn hgn xhi.vcg dc -@AG@
Lhgn hgn xhi.gcn 1e6
Vhqb hqb_p hqb_n 0
cw_hq_p hq_p 0 3f
cw_hq_n hq_n 0 3f

* ---- lo
Xlo vddd 0 i_div_lo hq_p hq_n lq_p lq_n lqb_p lqb_n cml_div2
Vlgp lgp xlo.vcg dc @AG@
Llgp lgp xlo.gcp 1e6
Vlgn lgn xlo.vcg dc -@AG@
Llgn lgn xlo.gcn 1e6
Vlqb lqb_p lqb_n 0
cw_lq_p lq_p 0 3f
cw_lq_n lq_n 0 3f

* ---- cml2cmos in the chain: y held so that out sits at vdd/2
Xc2c vddd 0 i_c2c lq_p lq_n c2c_out cml2cmos
Eey ey 0 c2c_out vmid 1e4
Ley ey ly 1e6
Cey ly 0 1
Ehy xc2c.y 0 ly 0 1
cw_c2c_out c2c_out 0 3f

* ---- tspc 1 and 2: nd held so that q sits at vdd/2
Xt1 vddd 0 c2c_out t1q tspc_div2
Ee1 e1 0 t1q vmid 1e4
Le1 e1 l1 1e6
Ce1 l1 0 1
Eh1 xt1.nd 0 l1 0 1
cw_t1q t1q 0 3f
Xt2 vddd 0 t1q fb tspc_div2
Ee2 e2 0 fb vmid 1e4
Le2 e2 l2 1e6
Ce2 l2 0 1
Eh2 xt2.nd 0 l2 0 1
* fb's loads as in pll_top: the pfd's and lockdet's fb inputs, the logic-clock divider, ~150 um of route
Xtfb vddd 0 fb fb_div2 tspc_div2
c_fb_in fb 0 4f
cw_fb fb 0 22.5f
cw_fb_div2 fb_div2 0 22.5f

* ---- cml2cmos copy x: its input gates servoed (a current into each gate's bias resistor) so that y,
* the first inverter's output, sits at vdd/2: x at that inverter's threshold; its inputs on vddd (an AC
* ground behind the coupling capacitors, as the lo divider's low-impedance output), its output loaded
* as in the chain
Xc2x vddd 0 ibx vddd vddd xout cml2cmos
Eex ex 0 xc2x.y vmid 1e4
Lex ex lx 1e6
Cex lx 0 1
Gxp xc2x.vb xc2x.gp lx 0 1e-6
Gxn xc2x.gn xc2x.vb lx 0 1e-6
Xtx vddd 0 xout xq tspc_div2

* ---- cml2cmos copy y: x held so that y sits at vdd/2 (the first inverter alone)
Xc2y vddd 0 iby vddd vddd yout cml2cmos
Eeyy eyy 0 xc2y.y vmid 1e4
Leyy eyy lyy 1e6
Ceyy lyy 0 1
Ehyy xc2y.x 0 lyy 0 1
Xty vddd 0 yout yq tspc_div2

.control
set wr_vecnames
set wr_singlescale
op
* the operating point: each output at its crossing, each held node's level
let d_hq = v(hq_p) - v(hq_n)
let d_lq = v(lq_p) - v(lq_n)
let v_c2c = v(c2c_out)
let v_t1q = v(t1q)
let v_fb = v(fb)
let v_x = v(xc2x.x)
let v_xy = v(xc2x.y)
let v_yx = v(xc2y.x)
let v_yy = v(xc2y.y)
let v_y = v(xc2c.y)
let i_hi = -i(Vmhi)
echo "edges_d_hq_v = $&d_hq"
echo "edges_d_lq_v = $&d_lq"
echo "edges_c2c_out_v = $&v_c2c"
echo "edges_t1q_v = $&v_t1q"
echo "edges_fb_v = $&v_fb"
echo "edges_x_v = $&v_x"
echo "edges_x_y_v = $&v_xy"
echo "edges_y_x_v = $&v_yx"
echo "edges_y_y_v = $&v_yy"
echo "edges_c2c_y_v = $&v_y"
echo "edges_i_div_hi_a = $&i_hi"
* one .noise at each stage's output (each recomputes the same operating point); the k-th writes the
* plots noise(2k-1) (the spectrum) and noise(2k) (its integral)
noise v(hq_p,hq_n) Vnin dec 10 1e3 1e11
setplot noise1
wrdata @OUT@_hi.txt onoise_spectrum
noise v(lq_p,lq_n) Vnin dec 10 1e3 1e11
setplot noise3
wrdata @OUT@_lo.txt onoise_spectrum
noise v(xc2x.x) Vnin dec 10 1e3 1e11
setplot noise5
wrdata @OUT@_c2c_x.txt onoise_spectrum
noise v(xc2y.y) Vnin dec 10 1e3 1e11
setplot noise7
wrdata @OUT@_c2c_y.txt onoise_spectrum
noise v(c2c_out) Vnin dec 10 1e3 1e11
setplot noise9
wrdata @OUT@_c2c_out.txt onoise_spectrum
noise v(t1q) Vnin dec 10 1e3 1e11
setplot noise11
wrdata @OUT@_tspc1.txt onoise_spectrum
noise v(fb) Vnin dec 10 1e3 1e11
setplot noise13
wrdata @OUT@_tspc2.txt onoise_spectrum
.endc
.end
