# osc_pn at slow fell 0.02 dB short after the ring's loads were shortened: R1 scaled down, Icp up

**Seen.** The whole sign-off run of commit 066d19a (run AC: `.ci/run` on a clean clone, 2026-12-23,
the ring divider's loads 173 Ω: `docs/notes/ring-load-drop-fast-hot.md`) ended SIGNOFF FAIL on one
row that had been met: osc_pn at slow read −109.978 dBc/Hz against −110 (−110.071 in run Z). The pn
bench's shares (estimates from the ISF and `.noise`, extracted stack), run Z → run AC:

| share at 1 MHz (dBc/Hz) | run Z | run AC |
|---|---|---|
| vctrl (R1 and the pump off, loop open) | −112.1 (149.7 MHz/V) | −111.9 (152.4 MHz/V) |
| tank devices, white | −114.9 | −115.1 |
| tail current | −127.2 (−16.2 MHz/mA) | −125.8 (−18.6 MHz/mA) |
| va | −128.2 | −127.5 |
| total (`pn_1mhz_dbc`) | −110.07 | −109.98 |

**Cause.** The row had 0.07 dB of margin (design review R20), and two thirds of the figure is one
share: the loop filter's R1 (4kT·R1, ~23.5 nV/√Hz at 125 °C) seen through Kvco at the control node.
The shorter ring loads moved the slow lock point from 0.808 to 0.821 V on code 6, where Kvco is 2 %
higher, and the tail's and va's sensitivities rose: 0.1 dB in all. The share goes as Kvco²·R1 and the
loop's gain as Icp·R1·Kvco, so R1 down and Icp up by one factor (C1 up by it, the zero kept) takes
the share down without moving the loop: the lever the design review names (R14).

Runs: `signoff sim` of one bench at one corner, the ring's loads at 173 Ω, extracted stack, other
cells schematic, 2026-12-23. R1 55 → 44 µm (26.4 → 21.2 kΩ at tt), C1 9.95 → 12.4 pF (six 31.95 µm
squares), C2's MIM 0.05 → 0.23 pF (10.5 µm square) and Icp 100 → 125 µA in both attempts.

**Attempt 1: every device of `cpump` that carries a share of Icp 1.25× as wide** (the same current
densities), i_cp 1.25×. pn at slow −110.55 dBc/Hz (run `p_pn_slow`), the model at tt met (bandwidth
1.74–1.97 MHz, margin 53.3°, jitter 0.335 ps: run `p_model_tt`), but model_match at tt 23.5 %
(run `p_loop_tt`), a row met before (14.0 % in run AC). The same form at 1.1×: pn −110.23 (run
`b_pn_slow`), model_match 25.9 % (run `b_loop_tt`). Not kept.

**Attempt 2 (kept): the same devices at 1.25× their current** (`bias`'s i_cp 8 → 10 units; `cpump`
unchanged but for its comments). pn at slow **−110.54 dBc/Hz** (run `a_pn_slow`); the loop bench
(runs `a_loop_tt`, `a_loop_slow`, `a_loop_fast`): model_match 18.7 / 8.9 / 10.1 %, lock within
−3.6 / 0.29 / 1.18 ppm, power 23.90 mW at tt; spur −103.2 dBc at slow (run `a_spur_slow`). The pump
bench (runs `a_cpump` against `m_cpump`, tt / slow / fast): up and down 119.6–125.7 µA across the
window, the window's worst mismatch 2.33 / 4.47 / 2.20 % (2.08 / 3.09 / 2.12 at 100 µA), the dump's
offset 11.3 / 17.0 / 8.6 mV (10.7 / 13.5 / 8.0), idle current 0.403 / 0.415 / 0.394 mA (0.323 /
0.335 / 0.315). The slow corner's window mismatch is the price: inside the plan's 5 %, with less to
spare.

**Found on the way (design review R21, not mended here).** Over these nearly equal loops the
transistor settling run's undershoot after the 100 ps step read −63.7 (run AC), −48.0 (attempt 1),
−48.6 (attempt 1 at 1.1×) and −58.5 ps (attempt 2), while the model's stayed at −65 to −70 ps; in
each, the settled run's vctrl − nz steps by ~3.3 mV at a different time (218–358 ns after the
release). model_match's margin at tt is set by that gap between the model and the transistors, not by
the loop's design.
