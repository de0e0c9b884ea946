* Probe: delay of kit delay cells (sky130_fd_sc_hd) into 5 fF, driven by buf_2; picks lockdet's delay
.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd vdd 0 {vdd}
Vin a0 0 pulse(0 {vdd} 1n 80p 80p 3n 6.4n)
Xb a0 0 0 vdd vdd a sky130_fd_sc_hd__buf_2
X1 a 0 0 vdd vdd y1 sky130_fd_sc_hd__dlygate4sd3_1
X2 a 0 0 vdd vdd y2 sky130_fd_sc_hd__dlymetal6s2s_1
X3 a 0 0 vdd vdd y3 sky130_fd_sc_hd__clkdlybuf4s50_1
X4 a 0 0 vdd vdd y4 sky130_fd_sc_hd__dlygate4sd1_1
C1 y1 0 5f
C2 y2 0 5f
C3 y3 0 5f
C4 y4 0 5f
.tran 2p 10n
.control
run
let vh = mean(v(vdd))/2
meas tran d1 trig v(a) val=$&vh rise=1 targ v(y1) val=$&vh rise=1
meas tran d2 trig v(a) val=$&vh rise=1 targ v(y2) val=$&vh rise=1
meas tran d3 trig v(a) val=$&vh rise=1 targ v(y3) val=$&vh rise=1
meas tran d4 trig v(a) val=$&vh rise=1 targ v(y4) val=$&vh rise=1
meas tran f1 trig v(a) val=$&vh fall=1 targ v(y1) val=$&vh fall=1
.endc
.end
