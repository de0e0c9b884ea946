* a known ripple on ngspice's own uneven time steps, for tests/test_measure_spur.py: a 156.25 MHz
* tone of 50 uV peak plus a 20 uV tone at 312.5 MHz and a 10 uV tone at half the rate, on 0.85 V
* with a 2 mV/us ramp, sampled where the solver steps (a current pulse train on an RC node sets
* uneven steps). Written by ngspice; the test reads tone_ramp.txt.
Bv a 0 V = 0.85 + 2e3*time + 50e-6*sin(2*pi*156.25e6*time + 0.3) + 20e-6*cos(2*pi*312.5e6*time) + 10e-6*sin(pi*156.25e6*time)
Ra a 0 1k
Ip 0 b pulse(0 100u 1n 20p 20p 200p 6.4n)
Rb b 0 10k
Cb b 0 0.5p
.tran 10p 30n 0 40p
.control
set wr_vecnames
set wr_singlescale
run
wrdata tone_ramp.txt v(a) v(b)
.endc
.end
