# Model bench at slow: the 5.00 GHz loop loses lock at 72.9 C on a sweep from -40 C (temp_hold missed)

**Seen:** run model_slow (slow: ss, 1.71 V, 125 C, coil_q 10; commit 4d73615, schematic tables,
the controller's RTL around model/plant.py; 2026-12-21): temp_hold_k = 112.95 K against its 165 K
limit: calibrated at -40 C with the 156.25 MHz reference and swept to 125 C, lock held for 112.9 K
(to about 72.9 C). The other three sweeps (156.25 MHz from 125 C down, 150 MHz both ways) held the
whole 165 K; the cold starts locked in 26.61 us (150 MHz) and 25.74 us (156.25 MHz) at 125 C. The
-40 C table is five codes measured and the rest derived (drift exponent 3.645, the derivation's
error on the check codes 0.82 and 1.06 MHz, docs/notes/model-end-tables.md); at tt (run model_tt)
all four sweeps held 165 K.

**Cause:** not yet found. The plant's tables at slow have two temperatures only (-40 and 125 C:
the corner's own and the other end), so the plant interpolates the band between them; where the
controller's window comparator (vwin) sees vctrl leave 0.50-1.20 V on the sweep, and which code it
then steps to, is in the run folder's logic/hold_1.5625e+08_-40_125 log and was not read in this
pass. A derivation error of 1 MHz is a twentieth of one count of the window and unlikely to be it.

**Fix:** none yet; the row stays open at slow with its best figure, 112.95 K.
