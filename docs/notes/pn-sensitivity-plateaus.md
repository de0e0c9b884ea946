# pn bench: 12 ns plateaus read the varactor biases' sensitivities 30-40 % low

**Seen:** the tuning sensitivities at the 5.00 GHz lock point (slow, 125 C, code 6, vctrl
0.808 V, extracted stack, other cells schematic), read with the vco bench's method (+-20 mV
plateaus of 12 ns read over their last 3 ns, benches/vco.py), run pn_a1: Kvco 141.5 MHz/V where
the lock sweep's staircase read 148.9 MHz/V, kvvar -20.3 MHz/V and kva -37.0 MHz/V. With 30 ns
plateaus read over their last 4 ns (run pn_a2): Kvco 149.7, kvvar -29.0, kva -64.3 MHz/V, the
supply pushing -173 against -178 MHz/V, the tail -16.2 against -16.1 MHz/mA; each window's halves
within 0.08 MHz of each other.

**Cause:** a step on vctrl or on a varactor bias reaches the varactors' gates through their
8.1 kOhm bias resistors (the vco bench's own note gives ~9 ns for the gates' recovery, and the
bias block's output filter adds its own): 9-12 ns after the step the frequency has not arrived.
A monotone staircase keeps Kvco right (the same lag on every step), but a +-step pair does not.

**Fix:** the pn bench holds each plateau 30 ns (oscnoise.SENS_HOLD_S): vctrl's share (-112.1
dBc/Hz) rose 0.5 dB, va's 4.8 dB, vvar's 3.1 dB. benches/vco.py still reads its sensitivities on
12 ns plateaus: its kvvar_mhz_per_v and kva_mhz_per_v read low (not changed here).
