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

**Fix (not yet made):** the remedies of `logic-tracking-phase-hit.md`: a half-weight bank bit for
tracking steps, a pump boost during a step, or a lock detector that tolerates the known step for a
few cycles; each is a design change checked by the logic bench's step case and then temp_hold at
every corner. The row stays open at slow with its best figure, 112.95 K.
