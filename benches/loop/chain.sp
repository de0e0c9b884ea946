* divider-chain bench of the bench scripts (benches/corner.py, chain_delay): the stack on its bench
* circuit (stack_bench.inc) at one code and control voltage, and the rest of the divider chain as
* design/pll_top.spice wires it (lo CML divider, cml2cmos, two tspc_div2, the feedback's loads: the
* pfd's and lockdet's fb inputs stood in by the logic-clock tspc_div2 and the route). Each stage's edges
* give the chain's delay from a tank edge to the feedback edge, a loop delay of the sampled model.
* Filled in by benches/corner.py: @HEADER@ @NETLIST@ @BENCH@ @TSTOP@ @TSTART@ @OUT@
.include @HEADER@
.include @NETLIST@
.include design/coil.spice
.include @BENCH@
* the rest of the chain's bias (the bench circuit sinks i_div_lo and i_c2c in stand-ins: these are
* extra copies of the same diodes' currents from the bench's own reference, so the cells run as in pll_top)
Xdivlo vddd 0 i_div_lo hq_p hq_n lq_p lq_n lqb_p lqb_n cml_div2
Xc2c vddd 0 i_c2c lq_p lq_n c2c_out cml2cmos
cw_lq_p lq_p 0 3f
cw_lq_n lq_n 0 3f
Xtspc1 vddd 0 c2c_out t1q tspc_div2
cw_c2c_out c2c_out 0 3f
Xtspc2 vddd 0 t1q fb tspc_div2
cw_t1q t1q 0 3f
* fb's loads as in pll_top: the pfd and lockdet fb inputs (kit flip-flop clocks, ~2 fF each), the
* logic-clock divider and ~150 um of route
Xtspc_fb vddd 0 fb fb_div2 tspc_div2
c_fb_in fb 0 4f
cw_fb fb 0 22.5f
cw_fb_div2 fb_div2 0 22.5f
* start-up kicks, as benches/stackrun.py and the loop deck give them (in silicon, noise and mismatch
* start the tank and the ring): 200 fC into the tank at 0.2 ns, 2 fC into the ring at 0.2, 4.2 and 8.2 ns
Ikick tank_n tank_p pulse(0 10m 0.2n 5p 5p 20p 1)
Ikickr div_in div_ip pulse(0 0.1m 0.2n 5p 5p 20p 4n 3)
.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran 4p @TSTOP@ @TSTART@ 4p
wrdata @OUT@ v(tank_p) v(tank_n) v(div_ip) v(div_in) v(hq_p) v(hq_n) v(lq_p) v(lq_n) v(c2c_out) v(t1q) v(fb)
.endc
.end
