* tuning staircase of the bench scripts (benches/corner.py): the stack on its bench circuit
* (stack_bench.inc: the stack with its coil, bias and next stages), one transient in which the
* control voltage and the band code step through plateaus (one operating point, at the start: a
* second one in a session can land elsewhere, docs/notes/loop-tune-fresh-op.md). The source Vctl
* holds vctrl; the charge it delivers on each step is the capacitance the stack puts on vctrl with
* the tank oscillating.
* Filled in by benches/corner.py: @HEADER@ @NETLIST@ @TEMPLINE@ @BENCH@ @TSTOP@ @OUT@
.include @HEADER@
.include @NETLIST@
@TEMPLINE@
.include design/coil.spice
.include @BENCH@
* start-up kick: 1 fC into the tank and into the ring (in silicon, noise and mismatch start them)
Ikick tank_n tank_p pulse(0 20u 0.2n 10p 10p 50p 1)
Ikickr div_in div_ip pulse(0 20u 0.2n 10p 10p 50p 1)
.options method=trap
.control
set wr_vecnames
set wr_singlescale
save v(tank_p) v(tank_n) v(div_ip) v(div_in) i(Vctl)
tran 4p @TSTOP@ 0 4p
wrdata @OUT@ v(tank_p) v(tank_n) v(div_ip) v(div_in) i(Vctl)
rusage accept
.endc
.end
