* ebepll chain bench deck (benches/chain.py): the whole divider chain counted against the tank. The
* stack on its bench circuit (benches/loop/stack_bench.inc, filled as benches/corner.py's chain_delay
* fills it: the real bias block, the coil, the output buffer into 200 fF, the hi CML divider and the
* Q phases' dummy, the band bits through the logic's kit buffers) at one code and control voltage, and
* the rest of the chain as design/pll_top.spice wires it: the lo CML divider, cml2cmos, two
* tspc_div2, and fb's loads (the logic-clock tspc_div2, the pfd's and lockdet's fb inputs, the route).
* The same circuit as benches/loop/chain.sp (the model bench's delay deck, kept as it is); this one
* runs longer, records from @TSTART@ on, and keeps the coil's half currents (the stack's current) and
* the temperature ngspice uses.
* Filled in by benches/chain.py: @HEADER@ @NETLIST@ @BENCH@ @TSTOP@ @TSTART@ @OUT@
.include @HEADER@
.include @NETLIST@
.include design/coil.spice
.include @BENCH@
* the rest of the chain's bias: the bench circuit's reference feeds i_div_lo and i_c2c straight into
* these two cells (its stand-in diodes left out by the filling), as in pll_top
Xdivlo vddd 0 i_div_lo hq_p hq_n lq_p lq_n lqb_p lqb_n cml_div2
Xc2c vddd 0 i_c2c lq_p lq_n c2c_out cml2cmos
* hi divider to lo divider, lo divider to cml2cmos, ~20 um each (pll_top)
cw_lq_p lq_p 0 3f
cw_lq_n lq_n 0 3f
Xtspc1 vddd 0 c2c_out t1q tspc_div2
cw_c2c_out c2c_out 0 3f
Xtspc2 vddd 0 t1q fb tspc_div2
cw_t1q t1q 0 3f
* fb's loads as in pll_top: the pfd's and lockdet's fb inputs stood in by 4 fF (a kit flip-flop
* clock input ~2 fF each), the logic-clock divider and ~150 um of route to the pfd/lockdet row
Xtspc_fb vddd 0 fb fb_div2 tspc_div2
c_fb_in fb 0 4f
cw_fb fb 0 22.5f
cw_fb_div2 fb_div2 0 22.5f
* start-up kicks as benches/stackrun.py and the loop deck give them (in silicon, noise and mismatch
* start the tank and the ring): 200 fC into the tank at 0.2 ns, 2 fC into the ring at 0.2, 4.2, 8.2 ns
Ikick tank_n tank_p pulse(0 10m 0.2n 5p 5p 20p 1)
Ikickr div_in div_ip pulse(0 0.1m 0.2n 5p 5p 20p 4n 3)
* the temperature ngspice uses, read back by the script
Btmon tmon 0 V=temper
Rtmon tmon 0 1meg
.options method=trap
* what the count needs: the tank, the ring (I phase), both CML dividers, cml2cmos, the TSPC stages,
* and the coil's half currents (their difference is the current into the centre tap: the stack's)
.save v(tank_p) v(tank_n) v(div_ip) v(div_in) v(hq_p) v(hq_n) v(lq_p) v(lq_n) v(c2c_out) v(t1q) v(fb)
+ v(ctap) i(l.xcoil.l1) i(l.xcoil.l2) v(tmon)
.control
set wr_vecnames
set wr_singlescale
* trap, 4 ps at most (50 steps a 5 GHz cycle); nothing kept before @TSTART@ (the start)
tran 4p @TSTOP@ @TSTART@ 4p
rusage all
wrdata @OUT@ v(tank_p) v(tank_n) v(div_ip) v(div_in) v(hq_p) v(hq_n) v(lq_p) v(lq_n) v(c2c_out) v(t1q) v(fb) v(ctap) i(l.xcoil.l1) i(l.xcoil.l2) v(tmon)
.endc
.end
