* lockdet bench: the phase detector and the lock detector together, five fixed reference-to-feedback
* offsets side by side (one copy each), 156.25 MHz. A cycle is clean (lk = 1) only when both up and
* dn have ended one delay after their own edges.
* Cases: offsets of 0 and +-300 ps must read clean; +1.5 ns (feedback late: the reference leads) and
* -1.5 ns (feedback early: it leads the reference, as on a loop railed fast; docs/design-review.md
* case S1) must read unclean.
* Stand-ins: ref and fb edges from pulse sources through sky130_fd_sc_hd__buf_2 (real edges); each
* pump input is loaded by an estimate of the pump's switch gates (cl_pump_*, 6 fF) and 30 um of wire.
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/pfd.spice
.include design/lockdet.spice
.param tref=6.4n
Vdd vddd 0 {vdd}
Vdrv vdrv 0 {vdd}
Ven en 0 {vdd}
Vref r0 0 pulse(0 {vdd} 2n 80p 80p {tref/2-80p} {tref})
.subckt ldcase vddd vss vdrv r0 en lk delay=0
* each case has its own reference buffer, so every copy sees the same edge
Xbr r0 vss vss vdrv vdrv ref sky130_fd_sc_hd__buf_2
Vfb f0 vss pulse(0 {vdd} {2n+delay} 80p 80p {6.4n/2-80p} 6.4n)
Xbf f0 vss vss vdrv vdrv fb sky130_fd_sc_hd__buf_2
Xpfd vddd vss ref fb en up upb dn dnb pfd
Xld vddd vss ref fb up dn lk lockdet
cl_pump_up up vss 6f
cl_pump_upb upb vss 6f
cl_pump_dn dn vss 6f
cl_pump_dnb dnb vss 6f
cw_up up vss 4.5f
cw_dn dn vss 4.5f
.ends ldcase
Xc0 vddd 0 vdrv r0 en lk_0 ldcase delay=0
Xc1 vddd 0 vdrv r0 en lk_p300 ldcase delay=300p
Xc2 vddd 0 vdrv r0 en lk_m300 ldcase delay=-300p
Xc3 vddd 0 vdrv r0 en lk_p1500 ldcase delay=1.5n
Xc4 vddd 0 vdrv r0 en lk_m1500 ldcase delay=-1.5n
.tran 5p 60n
.control
run
let vh = mean(v(vddd))/2
* lk averaged over the last five reference cycles: 1 when it stays high, 0 when it stays low
meas tran a0 avg v(lk_0) from=28n to=60n
meas tran a1 avg v(lk_p300) from=28n to=60n
meas tran a2 avg v(lk_m300) from=28n to=60n
meas tran a3 avg v(lk_p1500) from=28n to=60n
meas tran a4 avg v(lk_m1500) from=28n to=60n
let lk_aligned = a0/(2*vh)
let lk_fb_late_300ps = a1/(2*vh)
let lk_fb_early_300ps = a2/(2*vh)
let lk_fb_late_1500ps = a3/(2*vh)
let lk_fb_early_1500ps = a4/(2*vh)
echo "lk_aligned = $&lk_aligned"
echo "lk_fb_late_300ps = $&lk_fb_late_300ps"
echo "lk_fb_early_300ps = $&lk_fb_early_300ps"
echo "lk_fb_late_1500ps = $&lk_fb_late_1500ps"
echo "lk_fb_early_1500ps = $&lk_fb_early_1500ps"
meas tran idd avg i(Vdd) from=28n to=60n
.endc
.end
