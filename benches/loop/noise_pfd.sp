* PFD edge-noise bench of the jitter budget (benches/blocknoise.py): the detector's four outputs held at
* their crossings in one operating point, each loaded as in design/pll_top.spice (the pump's switch gates
* with vctrl held at the lock point, lockdet's samplers on up and dn, 30 um of route), bias as
* transistors; a .noise at each output gives the noise voltage at its crossing (the static-offset run's
* edges give the slews). The pump's charge is set by the two rising edges of up and upb and the two
* falling edges of dn and dnb (design/cpump.spice), each its own output inverter's: each inverter's
* input (ya for up and dn; yb1, the register's port yb1_u or yb1_d, for upb and dnb) is held by a servo
* that puts its output at vdd/2, so each .noise is that inverter's own. Each servo is an ideal gain
* behind an LC low-pass at 0.16 mHz: it sets the operating point and is an AC ground from 1 kHz up,
* where .noise looks; it makes no noise.
* ref and fb held low (the registers precharged), pfd_en high.
* Filled in by benches/blocknoise.py: @HEADER@ @NETLIST@ @VCTRL@ @OUT@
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
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vref ref 0 0
Vfb fb 0 0
Ven pfd_en 0 {vdd}
Xpfd vddd 0 ref fb pfd_en up upb dn dnb pfd
Xld vddd 0 ref fb up dn lk lockdet
cw_up up 0 4.5f
cw_upb upb 0 4.5f
cw_dn dn 0 4.5f
cw_dnb dnb 0 4.5f
cw_lk lk 0 22.5f
Vpre preset 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
Vbst boost 0 0
Xcp vdda 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl boost cpump
Vctl vctrl 0 @VCTRL@
* servos: each output at vdd/2 (an inverter's output falls as its input rises)
Eu eu 0 up vmid 1e4
Lu eu lu 1e6
Cu lu 0 1
Ehu xpfd.xru.ya 0 lu 0 1
Eub eub 0 upb vmid 1e4
Lub eub lub 1e6
Cub lub 0 1
Ehub xpfd.yb1_u 0 lub 0 1
Ed ed 0 dn vmid 1e4
Ld ed ld 1e6
Cd ld 0 1
Ehd xpfd.xrd.ya 0 ld 0 1
Edb edb 0 dnb vmid 1e4
Ldb edb ldb 1e6
Cdb ldb 0 1
Ehdb xpfd.yb1_d 0 ldb 0 1
.control
set wr_vecnames
set wr_singlescale
op
let v_up = v(up)
let v_upb = v(upb)
let v_dn = v(dn)
let v_dnb = v(dnb)
echo "pfd_up_v = $&v_up"
echo "pfd_upb_v = $&v_upb"
echo "pfd_dn_v = $&v_dn"
echo "pfd_dnb_v = $&v_dnb"
* the k-th .noise writes the plots noise(2k-1) (the spectrum) and noise(2k) (its integral)
noise v(up) Vnin dec 10 1e3 1e11
setplot noise1
wrdata @OUT@_up.txt onoise_spectrum
noise v(upb) Vnin dec 10 1e3 1e11
setplot noise3
wrdata @OUT@_upb.txt onoise_spectrum
noise v(dn) Vnin dec 10 1e3 1e11
setplot noise5
wrdata @OUT@_dn.txt onoise_spectrum
noise v(dnb) Vnin dec 10 1e3 1e11
setplot noise7
wrdata @OUT@_dnb.txt onoise_spectrum
.endc
.end
