#!/usr/bin/env python3
"""The phase hit of one drift-tracking step, from the plant alone (model/plant.py, no RTL): the
figures behind pll_ctrl's TRK_HOLD and TRK_HOLDOFF and the note docs/notes/logic-tracking-phase-hit.md.

    python3 benches/logic/step_hit.py

The loop is locked on code 7 at 156.25 MHz with vctrl at a vwin threshold (1.20 V, or 0.50 V), the
temperature chosen so; then the code steps by one toward the drift, as the controller does, and the
plant runs 12 us. For each oscillator gain and band step (the synthetic typical tables of
tests/cases/logic/make_tables.py with those two figures changed; Kvco 140-290 MHz/V is the range
design review R1 allows at any lock point, 55-65 MHz the stack's band step) it prints the largest
detector offset |fb - ref| after the step, the unclean lockdet samples, where vctrl ends, its farthest
excursion, and the time until it stays within 10 mV of its end.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
sys.path.insert(0, str(HERE.parents[1] / "tests" / "cases" / "logic"))

import make_tables as mt  # noqa: E402
from model.plant import Plant  # noqa: E402

F_REF = 156.25e6


def step(kvco: float, band_step: float, v_from: float) -> dict:
    mt.KVCO, mt.STEP = kvco, band_step
    tb = mt.tables()
    code, dirn = 7, (-1 if v_from > tb.v_preset else +1)
    f_out = tb.n_div * F_REF
    temp = mt.T0 + (f_out - (mt.F0 + kvco * (v_from - mt.V0))) / mt.DRIFT
    p = Plant(tb, f_ref=F_REF, temp=temp, vc0=v_from)
    while p.t < 8e-6:
        p.advance(1, code, 0, 1, 4)
    t0, n0, k0 = p.t, len(p.pe), len(p.rec_t)
    while p.t < t0 + 12e-6:
        p.advance(1, code + dirn, 0, 1, 4)
    pe = np.abs(np.array(p.pe[n0:]))
    rt = np.array(p.rec_t[k0:]) - t0
    vc = np.array(p.rec_vc[k0:])
    off = np.nonzero(np.abs(vc - vc[-1]) > 0.01)[0]
    return dict(temp=temp, pe_ps=pe.max() * 1e12, unclean=int(sum(p.rec_unclean[k0:])),
                v_end=vc[-1], v_far=(vc.min() if dirn < 0 else vc.max()),
                settle_us=(rt[off[-1]] if off.size else 0.0) * 1e6)


def main() -> None:
    print("kvco_mhz_v step_mhz from_v  temp_c  hit_ps unclean  v_end  v_far  settle_us")
    for v_from in (1.20, 0.50):
        for kv in (140e6, 210e6, 290e6):
            for st in (55e6, 60e6, 65e6):
                r = step(kv, st, v_from)
                print(f"{kv / 1e6:10.0f} {st / 1e6:8.0f} {v_from:6.2f} {r['temp']:7.1f} {r['pe_ps']:7.0f} "
                      f"{r['unclean']:7d} {r['v_end']:6.3f} {r['v_far']:6.3f} {r['settle_us']:10.2f}")


if __name__ == "__main__":
    main()
