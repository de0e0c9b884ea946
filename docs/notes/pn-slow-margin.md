# pn bench: osc_pn met at slow by 0.07 dB, most of the rest of the budget vctrl's R1

**Seen:** run pn_slow (`make pn` on commit 3e934eb: ss, 1.71 V, 125 C, coil Q 10; extracted
stack, other cells schematic; the lock point code 6, vctrl 0.808 V, 5.001 GHz, 0.345 V of swing,
5.91 mA): pn_1mhz_dbc = -110.07 dBc/Hz against the limit of -110, an estimate from the ISF and
.noise (run pn_a2, before the kicks' fit changed: -110.09). The shares at 1 MHz:

| share | dBc/Hz | what sets it |
|---|---|---|
| tank_thermal | -114.9 | the pair -117.8, the coil -120.2, the ring divider -122.8, the bank -130.6, the varactors' loss -136.8 |
| vctrl | -112.1 | the filter's R1 with the loop open: 23.5 nV/rtHz (98 % R1) x Kvco 149.7 MHz/V |
| va | -128.2 | 8.6 nV/rtHz on group A's gates (88 % their own 8.1 kOhm bias resistors) x 64 MHz/V |
| tail | -127.2 | 38 pA/rtHz of tail current (its own channel noise mostly) x 16.2 MHz/mA |
| tank_flicker | -132.1 | the pair's flicker through the ISF's mean (vt's ISF is nearly all mean: -0.077) |
| vvar | -134.7 | 8.9 nV/rtHz on group B's gates x 29 MHz/V |
| without vctrl | -114.4 | pn_1mhz_no_vctrl_dbc |
| vdda (not in the sum) | -112.2 | an assumed 20 nV/rtHz x the pushing, -173 MHz/V |

**Cause (R20's arithmetic):** the coil's share alone, -120.2 dBc/Hz, is Leeson's
4kT R_p / V_d^2 (f0 / 2 Q f)^2 with R_p = Q w0 L = 308 Ohm, V_d = 0.69 V and Q = 10 (-120.6): the
tank's own white noise is 3.4 times that (the pair 1.7 times, the ring 0.5 times, the bank's and
the varactors' loss 0.1 times), R20's noise factor of 3-5. The swing (0.345 V a side) is what
R17's headroom leaves at slow. vctrl's share is the loop filter's resistor seen by the free-running
oscillator: R1's 4kT R1 (~30 kOhm at slow) on vctrl, times Kvco; in the locked loop the loop
shapes it, and the jitter budget counts it there, not here.

**Fix:** none in this part (the stack is redesigned elsewhere; R17's headroom gives the swing
back, and the tank's share falls 1 dB for each 12 % of swing). The row is met and taken out of
signoff/pending; its margin is smaller than the estimate's own uncertainty, so a change to the
stack, the coil's Q or the filter's R1 can flip it.
