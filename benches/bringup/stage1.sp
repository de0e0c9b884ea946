* bring-up stage 1: the loop closed on the behavioural oscillator-and-divider
* (design/behavioural/vcodiv_beh.spice) with the transistor bias, pfd, lockdet, cpump and lpf.
* The oscillator is set 0.1 % slow at the start (f0 = 4.995 GHz at 0.85 V, 200 MHz/V): the loop
* must pull vctrl up by ~25 mV and hold 5.00 GHz. Run from the repository root's sourcepath.
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/bias.spice
.include design/pfd.spice
.include design/lockdet.spice
.include design/cpump.spice
.include design/lpf.spice
.include design/behavioural/vcodiv_beh.spice
.param tref={1/156.25e6}
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vref r0 0 pulse(0 {vdd} 1.5n 80p 80p {tref/2-80p} {tref})
Xbref r0 0 0 vdrv vdrv ref_in sky130_fd_sc_hd__buf_2
Ven en 0 {vdd}
Xbias vdda 0 en i_vco i_div_hi i_div_lo i_c2c i_buf i_cp vpreset vvar va stup bias
Xrv i_vco i_vco vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xrh i_div_hi i_div_hi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrl i_div_lo i_div_lo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrc i_c2c i_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrb i_buf i_buf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpfden pfd_en0 0 pwl(0 0 200n 0 200.1n {vdd})
Xbpe pfd_en0 0 0 vddd vddd pfd_en sky130_fd_sc_hd__buf_2
Xosc vctrl fb vddd 0 vcodiv_beh f0=4.995e9 v0=0.85 kv=200e6 n=32
Xpfd vddd 0 ref_in fb pfd_en up upb dn dnb pfd
Xld vddd 0 ref_in fb up dn lk lockdet
Vpre preset 0 0
Vt2 t2 0 {vdd}
Vt1 t1 0 0
Vt0 t0 0 0
* boost low: the pump at its normal current (design/cpump.spice)
Vbst boost 0 0
Xcp vdda 0 i_cp up upb dn dnb preset vpreset t2 t1 t0 vctrl boost cpump
Xlpf vctrl 0 lpf
.ic v(vctrl)=0.85 v(xlpf.nz)=0.85 v(xosc.x)=1 v(xosc.y)=0
.options method=trap
.tran 10p 4u 0 20p
.control
set wr_vecnames
set wr_singlescale
run
wrdata stage1.txt v(ref_in) v(fb) v(vctrl) v(lk)
rusage totiter accept trantime
.endc
.end
