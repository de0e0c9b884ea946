# pn bench: the ISF's linearity pairs compared at different phases

**Seen:** the first ISF transients (run folder pn_scratch/on1, slow, 125 C, code 6, vctrl 0.85 V,
extracted stack, other cells schematic) kicked each tank node twice at twice the charge, each
8 ns after the 10 fC kick it repeats. The pairs landed 22 deg apart (the 10 fC kick on tank_n at
93 deg, its 20 fC partner at 115 deg), and the ratio of their shifts read 0.02-0.40 where the
ISF is steep: no linearity could be judged.

**Cause:** the kicks are placed on the period of 5.00 GHz as the trapezoidal rule shows it at
1 ps steps (200.02 ps), where the oscillator ran at 199.71 ps (5.007 GHz with the bias block
stood in for): 40 periods later the planned phase had slipped by 12 ps. The node's other kicks
were interleaved between the two.

**Fix:** the 2x kick comes right after its partner (4 ns), and each is compared not with its
partner but with the Fourier series through the node's 1x kicks at its own measured phase
(oscnoise.isf_fits), judged where that series is at least 30 % of its peak. Run pn_a2: 0.994,
1.001, 1.012 and 0.997 (tank_p at 48 and 146 deg, tank_n at 48 and 147 deg).
