* tspc_div2 bench: the first TSPC stage of the feedback chain at 625 MHz, driving a second one
* (the clock period tck is a parameter: 1.6 ns unless set; clk_ref2's stage sees 150 MHz, 6.667 ns,
* the slowest clock of the four uses, where the dynamic nodes hold longest)
* Stand-ins: the 625 MHz clock comes from a pulse source through sky130_fd_sc_hd__buf_2 (real edges,
* as cml2cmos gives); the last stage's output carries the fb load: pfd fb and lockdet fb inputs and a
* tspc_div2 clock (estimate 10 fF, named cl_fb_inputs) plus 150 um of wire (22 fF).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include design/tspc_div2.spice
.param tck=1.6n
.csparam tckc={tck}
Vdd vddd 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 0.2n 80p 80p {tck/2-80p} {tck})
Vdrv vdrv 0 {vdd}
Xdrv ck0 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
X1 vddd 0 clk q1 tspc_div2
X2 vddd 0 q1 q2 tspc_div2
cl_fb_inputs q2 0 10f
cw_fb q2 0 22f
.ic v(x1.nd)=0 v(x2.nd)=0
* 25 clock cycles (40 ns at 1.6 ns); the current over the last 75 % of them
.tran 2p {25*tck}
.control
run
let t_from = 6.25*tckc
let t_to = 25*tckc
let vh = mean(v(vddd))/2
meas tran tq1a when v(q1)=$&vh rise=3
meas tran tq1b when v(q1)=$&vh rise=11
meas tran tq2a when v(q2)=$&vh rise=2
meas tran tq2b when v(q2)=$&vh rise=6
meas tran tck_a when v(clk)=$&vh rise=10
meas tran tck_b when v(clk)=$&vh rise=20
meas tran idd avg i(Vdd) from=$&t_from to=$&t_to
let f_clk_mhz = 10/(tck_b-tck_a)/1e6
let f_q1_mhz = 8/(tq1b-tq1a)/1e6
let f_q2_mhz = 4/(tq2b-tq2a)/1e6
let ratio = f_clk_mhz/f_q2_mhz
let i_two_ua = -idd*1e6
echo "f_clk_mhz = $&f_clk_mhz"
echo "f_q1_mhz = $&f_q1_mhz"
echo "f_q2_mhz = $&f_q2_mhz"
echo "ratio = $&ratio"
echo "i_two_stages_ua = $&i_two_ua"
.endc
.end
