# Model: bandwidth and margin from the sampled loop, not from G(s) (design review R14)

**Seen:** the model bench printed the phase margin of the continuous open loop G(s) (model/loop.py,
`bandwidth_margin` before this change): no sampling of the phase error by the reference and no loop
delay. The review estimated the sampling's cost as e^(-sT/2), 2.9 deg at 2.5 MHz (T = 6.4 ns), and
warned that C2, measured once with the tank still at the 5.00 GHz lock point, is almost all varactor
wells and grows low in the window.

**Cause:** the figure came from the wrong equation. A charge pump turns each reference comparison
into a charge Icp e_n (e_n = t_fb - t_ref), delivered t_loop after the edges (the divider chain's
delay from a tank edge to the feedback edge, plus the pump's turn-on); the loop seen from one
comparison to the next is the impulse-invariant transform of G(s) e^(-s t_loop), not G(s).

**Fix:** `model/loop.py` takes bandwidth and margin from L(z) = Icp T Kvco / N z^-m0 c (zI - Phi)^-1
e^(A(T - r)) b, the filter and oscillator in state space (its docstring), exact for any t_loop. The
model bench measures t_loop at each corner (benches/loop/chain.sp: the stage-by-stage edge delay of
the divider chain; benches/loop/pfd_offset.sp: the pump's turn-on from the difference of two
early-feedback cycles' currents) and the capacitance on vctrl at every lock point of both references
with the tank oscillating (the charge the vctrl source delivers on each 50 mV step of the tuning
transient), and prints `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg` over all of them, each lock point's
figures beside the continuous G(s) margin (`pm_cont_*`). `tests/test_model.py` checks the extraction
against the closed form of a sampled second-order loop (R1, C1, no C2): its margin lies 2.6-2.7 deg
below the continuous loop's, with and without delay, and the extraction finds it within 0.05 deg.

What the exact transform shows: the e^(-sT/2) estimate holds for a loop whose proportional path
kicks the oscillator's phase at once (no C2). With C2 the kick is spread over R1 C1 C2 / (C1 + C2)
(about 20 ns, three reference periods, at tt) and the sampling costs far less: at tt with the
figures of `make lock` (run A: Icp 100 uA, R1 26.4 kOhm, C1 9.97 pF, 0.77 pF on vctrl, 210 MHz/V;
model, computed 2026-12-21) the continuous loop gives 2.522 MHz and 59.87 deg, the sampled loop with
no delay 2.525 MHz and 59.72 deg, and with 0.5 ns of loop delay 2.524 MHz and 59.33 deg.

The model bench at tt (`signoff sim ... model --corner tt`, run model_tt4, 2026-12-21, commit
1513fdb, the stack of e90f76f, schematic) measured a loop delay of 868 ps (the divider
chain 702 ps: ILFD 68, CML hi 82, CML lo 74, cml2cmos 236, the two tspc_div2 88 and 155 ps; the
pump's turn-on 166 ps) and, at the lock points it found, sampled against continuous margins of
57.83 against 58.69 deg (code 10 at 4.80 GHz, 0.612 V, 0.827 pF on vctrl, 2.58 MHz), 60.38 against
61.08 deg (code 11 at 4.80 GHz, 0.905 V, 2.08 MHz) and 58.74 against 59.59 deg (code 7 at 5.00 GHz,
0.693 V, 0.782 pF, 2.56 MHz): the sampling and the delay take 0.7-0.9 deg, not 2.9. That run missed
the lock point of code 8 at 5.00 GHz (~1.03 V: its slope was refused; fixed by commit f525ffa).
