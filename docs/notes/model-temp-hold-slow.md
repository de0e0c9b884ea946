# Model bench at slow: the 5.00 GHz loop loses lock at 72.9 C on a sweep from -40 C (temp_hold missed)

**Seen:** run model_slow (slow: ss, 1.71 V, 125 C, coil_q 10; commit 4d73615, schematic tables,
the controller's RTL around model/plant.py; 2026-12-21): temp_hold_k = 112.95 K against its 165 K
limit: calibrated at -40 C with the 156.25 MHz reference and swept to 125 C, lock held for 112.9 K
(to about 72.9 C). The other three sweeps (156.25 MHz from 125 C down, 150 MHz both ways) held the
whole 165 K; the cold starts locked in 26.61 us (150 MHz) and 25.74 us (156.25 MHz) at 125 C. The
-40 C table is five codes measured and the rest derived (drift exponent 3.645, the derivation's
error on the check codes 0.82 and 1.06 MHz, docs/notes/model-end-tables.md); at tt (run model_tt)
all four sweeps held 165 K.

**Cause (read from the sign-off run of commit a50304a, 2026-12-21: the model bench's folder at slow,
logic/hold_1.5625e+08_-40_125/api_temp_hold_answer.json; no new run):** the sweep from -40 C took
four tracking steps of the band code; the detector's phase error reached 846 ps after one of them,
and lk read unclean four times, which drops the controller's lock. That is the tracking step's phase
hit of `logic-tracking-phase-hit.md`: the loop takes a code step as a frequency step of one band
step, and its phase error peaks near step / sqrt(Kvco); at slow the band's steps near 5.00 GHz are
likely larger at -40 C (the band spans 4.57-6.18 GHz there against 4.61-5.85 GHz at tt, the vco
bench in the same run; the step at the lock point was not read) while the lock detector's clean
window stays about +-0.9 ns. The other three sweeps at slow, and all four at tt and
fast, held 165 K.

**Attempt 1, a wider lock-detector window (not adopted):** lockdet's delay lengthened so that the
clean window covers the hit. Hand runs of `benches/loop/lockdet_window.sp` at tt, ss and ff, each at
-40 and 125 C (schematic, 2026-12-21; docs/notes/lockdet-window-model.md for the method), smaller
edge of the window:

| delay path | ff -40 | ff 125 | tt -40 | tt 125 | ss -40 | ss 125 |
|---|---|---|---|---|---|---|
| today: one RC, 30 um of res_high_po_0p35 into 5 x 5 um MIM | 0.71 | 0.65 | 0.85 | 0.71 | 1.11 | 0.71 |
| one RC, 46 um | 0.95 | 0.83 | 1.09 | 0.85 | 1.39 | 0.81 |
| one RC, 60 um | 1.11 | 0.93 | 1.25 | 0.93 | 1.57 | 0.83 |
| two RCs, 16 um into 4 x 4 um each | 0.77 | 0.77 | 1.17 | 1.11 | 1.77 | 1.51 |
| two RCs, 22 um into 3.5 x 3.5 um, 1.5x inverters | 0.69 | 0.69 | 1.03 | 0.99 | 1.55 | 1.33 |

The window must stay under ~1.2 ns everywhere (a loop railed 0.3 % off walks through twice the
window in fewer than the 64 clean cycles that assert lock: case S1) and under the 1.5 ns that row
lockdet_fb_leads must read unclean, yet reach ~1.0 ns at ss between -40 and 125 C. The single RC
falls by ~0.6 ns from -40 to 125 C at ss (its resistor and its unsettled steady state), the
settled multi-stage paths spread 2x from ff to ss: no delay tried holds both bounds at every
place, so lockdet was left as it is. What the runs did show is that the plant's window was too
wide (lockdet-window-model.md): the model bench now measures it.

**Attempt 2, the pump's boost during a step (made):** `pll_ctrl` raises a new output `boost` for
128 clock cycles (1.6-1.7 us) at each tracking step; `cpump` switches out half of its i_cp diode
while it is high, so every source carries twice its current (1.95-1.99x at 0.5 and 1.2 V at tt,
slow and fast: hand runs of benches/loop/pump.sp, schematic, 2026-12-21), and the loop's natural
frequency rises by sqrt(2) while it pulls the step in. On this run's slow tables (run of the model
bench at slow, commit 4b76085, schematic tables) with the measured window (1.11 ns at -40 C,
0.71 ns at 125 C) the controller's RTL around the plant gave: without boost 112.94 K (846 ps, 10
unclean samples), with boost 165 K from -40 C (largest offset 529 ps, 0 unclean) and 165 K from
125 C (543 ps, 0 unclean) (model, `benches/logic/api.py` temp_hold by hand). A larger R1 during the
step instead (plant alone, same tables) held 165 K with 686 ps at 2x R1 and 646 ps at 3x: less
margin than the pump's 2x, since it raises the damping but not the natural frequency.

**Model bench with attempt 2 (schematic tables, the working tree committed as 027ab58, before the
stack's 14 x 14 um injection capacitors; 2026-12-21):** at slow, temp_hold 165 K in all four sweeps
(largest offsets 529, 539 ps at 156.25 MHz and 511, 530 ps at 150 MHz, no unclean sample), the
measured sampling delays 1366 ps at -40 C and 966 ps at 125 C, the boosted pump 166.2 / 167.5 uA; at
tt 165 K in all four (415-430 ps), 993 ps at 27 C; at fast 165 K in all four (303-351 ps), 870 ps
at -40 C and 810 ps at 125 C. The row is met there; the sign-off run judges it
at every corner on the current stack.
