# Planted fault: the feedback chain's second TSPC stage on the wrong clock (a loop that does not lock)

**The fault** (`tests/faults/loop_fb_divider_clock.patch`, a deliberate test bug, design review R10):
in `design/pll_top.spice` the second TSPC stage of the feedback chain is clocked from `c2c_out`, the
first stage's clock, instead of from the first stage's output `t1q`. The chain divides by 16, so at
5.00 GHz the feedback runs at twice the reference. Its row is lock_typ (the loop bench at tt only).

**Which run it reaches.** The loop bench's tuning, pump, filter and static-offset decks do not hold
pll_top, so they read as on the clean design (code 8, vctrl 1.008 V, Icp 99.7/100.7 uA). The
transistor pass holds pll_top. The settling run of the two-run form does not (it wires the detector,
pump and filter itself), but its behavioural oscillator and dividers are fitted to the pass's
free-running feedback at the release, so the slip reaches it as a 10.006 GHz oscillator divided by 32.

**Seen** (run fault_loop_tt: `signoff sim signoff/ebepll.toml loop --corner tt` on a patched copy, tt,
27 C, extracted stack, other cells schematic, commit 5616617 patched): the bench ran to its end and
printed every figure at tstop, in 6.4 min wall.
- The transistor pass: before the release the feedback ran at 312.5 MHz (f_free_ghz 10.006). After
  the release the detector pumped down on every cycle. vctrl fell from 1.006 V to ~0.1 V within
  ~50 ns, one step of pump pulses a cycle, and read 0.07 V at the pass's end (124.8 ns). The feedback slowed to 304.6 MHz (a 4.87 GHz
  tank), still two edges in every reference cycle: fb_edges_last10 = 20, correction_sign_ok = 0,
  lk_high_pct 29.8, model_error_tran_pct 918.
- The settling run: vctrl was pumped to 4-18 mV within ~0.1 us. The filter's nz followed it with
  R1 C1's ~0.26 us, and both stayed at the bottom to the end (2.07 us). The behavioural oscillator
  holds its tuning fit's lower end (vctrl clamped at the sweep's 0.90 V), so the feedback stayed at
  312.4 MHz: two edges in every reference cycle to the end. freq_err_ppm = 999 538 (the feedback at
  1.9995 times the reference): lock_typ and lock_all fail at tt, and model_match too (918 %).

**Why it cannot lock:** a feedback at twice the reference pulls the detector's down output on
every cycle. The oscillator cannot fall to 2.5 GHz, the frequency at which a divide-by-16 feedback
would meet the reference, so vctrl rails at the bottom. The settling run's figure holds the
oscillator at its fit's lower end. On transistors the tank reached ~4.87 GHz at vctrl 0.07 V, a
feedback at 1.95 times the reference: either way the error is of order 10^6 ppm, not 20.

**Cost:** one loop bench at tt: 6.4 min wall, 9.8 min of ngspice, at most two ngspice processes
(31 467 steps of 4 ps in the pass at 8.0 ms a step, 47 349 in the settling run) on this machine,
lightly loaded. The clean bench took 21.4 min in sign-off run Y (commit 710187a), the machine full.
