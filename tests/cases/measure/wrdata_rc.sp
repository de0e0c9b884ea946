* Test input for measure.waveform.read_wrdata: a real ngspice wrdata file.
* A 1 GHz sine (0.9 V +- 0.9 V) drives a 1 kohm / 100 fF low-pass (tau = 100 ps); a 1 kohm load
* on a 1.8 V supply draws 1.8 mA, which ngspice reports as i(vdd) = -1.8 mA (current into the + node).
* Run from this folder: ngspice -b wrdata_rc.sp  (writes wrdata_rc.txt, 2 ns, uneven steps)
Vdd vdd 0 1.8
Vin a 0 sin(0.9 0.9 1G)
R1 a b 1k
C1 b 0 100f
R2 vdd 0 1k
.tran 100p 2n
.control
set wr_vecnames
set wr_singlescale
run
wrdata wrdata_rc.txt v(a) v(b) i(vdd)
.endc
.end
