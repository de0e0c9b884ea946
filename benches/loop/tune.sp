* tuning bench of the loop script: the stack on one code at one control voltage, from the operating
* point with a 1 fC kick (each point is a fresh process: docs/notes/loop-tune-fresh-op.md).
* Filled in by benches/pll.py: @HEADER@ @NETLIST@ @BENCH@ @TSTOP@ @TSTART@ @OUT@
.include @HEADER@
.include @NETLIST@
.include design/coil.spice
.include @BENCH@
* start-up kick: 1 fC into the tank and into the ring (in silicon, noise and mismatch start them)
Ikick tank_n tank_p pulse(0 20u 0.2n 10p 10p 50p 1)
Ikickr div_in div_ip pulse(0 20u 0.2n 10p 10p 50p 1)
.options method=trap
.control
set wr_vecnames
set wr_singlescale
tran 4p @TSTOP@ @TSTART@ 4p
wrdata @OUT@ v(tank_p) v(tank_n) v(div_ip) v(div_in)
.endc
.end
