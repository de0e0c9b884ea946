#!/usr/bin/env python3
"""Writes tables_tt.json beside this file: SYNTHETIC plant tables of the typical corner for the
controller's bench (benches/logic/), typed in from the README's figures of run A (`make lock` at tt,
commit 7ea6911, schematic) and the note on the band's drift. Nothing here is measured by this
script; the model bench (benches/pll.py) fills the same dataclass from its own runs at each corner.

Typed-in figures (README, "Lock at typical", schematic):
  code 7 runs 5.00 GHz at vctrl 0.698 V; Kvco 210 MHz/V (local slope of the 50 mV sweep)
  band step about 60 MHz a code, the frequency falling as the code rises (stack, architecture table)
  Icp up / down 99.9 / 100.1 uA; R1 26.4 kOhm, C1 9.97 pF, 0.77 pF on vctrl (wells included)
  static offset (fb - ref at zero pump charge) -15.2 ps (benches/loop/pfd_offset.sp)
  PFD reset 208 ps (docs/notes/pfd-reset-width.md, benches/pfd.sp at tt)
  drift -2.3 MHz/K at the lock point (docs/notes/loop-temperature-tracking.md, stack bench at 27
  and 60 C)
Typed in from hand runs of the model bench's decks at tt (working tree of 2026-12-21, schematic):
  pump with its boost high: up 197.2 uA, down 198.0 uA near the lock point (benches/loop/pump.sp at
  0.5 and 1.2 V: 197.8 / 197.1 and 195.8 / 200.1 uA, taken between them)
  lock detector's clean window (benches/loop/lockdet_window.sp, the smaller side): 0.85 ns at -40 C,
  0.77 ns at 27 C, 0.71 ns at 125 C; the plant's sampling delay is the window plus the PFD reset
Assumed where no run gives a figure (said so in `sources`): pump leakage 0; oscillator start 1.0 us
(the osc_start limit; the startup bench is not built); preset time constant 0.2 us (the preset
switch settles from a rail in ~1.2-1.3 us: docs/notes/cpump-preset-release.md, about six time
constants to 1 mV).

How the tables are made: every code is a straight line in vctrl, 50 mV steps over the 0.35-1.35 V
window, f = 5.00 GHz + 210 MHz/V (v - 0.698 V) - 60 MHz (code - 7) - 2.3 MHz/K (T - 27 C), written at
-40 and 125 C (the plant interpolates in T between them). So the bank reaches 4.45-5.56 GHz at 27 C.

    python3 tests/cases/logic/make_tables.py      # rewrites tables_tt.json
"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from model.plant import PlantTables  # noqa: E402

F0, V0, KVCO, STEP, DRIFT, T0 = 5.00e9, 0.698, 210e6, 60e6, -2.3e6, 27.0
TEMPS = (-40.0, 125.0)
V_GRID = [round(0.35 + 0.05 * k, 3) for k in range(21)]


def freq(code: int, v: float, temp: float) -> float:
    return F0 + KVCO * (v - V0) - STEP * (code - 7) + DRIFT * (temp - T0)


def tables() -> PlantTables:
    tuning = {t: {c: (list(V_GRID), [freq(c, v, t) for v in V_GRID]) for c in range(16)} for t in TEMPS}
    src = "SYNTHETIC, typed in from the README (run A: make lock at tt, commit 7ea6911, schematic)"
    return PlantTables(
        corner="tt (synthetic)", icp_up=99.9e-6, icp_dn=100.1e-6, t_rst=208e-12,
        r1=26.4e3, c1=9.97e-12, c2=0.77e-12, i_leak=0.0, t_offset=-15.2e-12,
        tuning=tuning, t_start=1.0e-6, tau_preset=0.2e-6,
        icp_up_boost=197.2e-6, icp_dn_boost=198.0e-6,
        t_lockdet_at={t: w + 208e-12 for t, w in ((-40.0, 0.85e-9), (27.0, 0.77e-9), (125.0, 0.71e-9))},
        sources={
            "icp_boost": "benches/loop/pump.sp with the boost high at tt, 0.5 and 1.2 V, hand runs of "
                         "2026-12-21 (schematic), taken between them",
            "t_lockdet_at": "benches/loop/lockdet_window.sp at tt, -40, 27 and 125 C, hand runs of "
                            "2026-12-21 (schematic): the smaller edge plus the PFD reset",
            "tuning": src + ": code 7 at 5.00 GHz at 0.698 V, Kvco 210 MHz/V; band step 60 MHz "
                      "(architecture); drift -2.3 MHz/K (docs/notes/loop-temperature-tracking.md); "
                      "straight lines, made by tests/cases/logic/make_tables.py",
            "icp_up": src, "icp_dn": src, "r1": src, "c1": src, "c2": src + " (wells included)",
            "t_offset": src + " (benches/loop/pfd_offset.sp)",
            "t_rst": "docs/notes/pfd-reset-width.md (benches/pfd.sp at tt, schematic)",
            "i_leak": "ASSUMED 0: no figure typed in",
            "t_start": "ASSUMED 1.0 us: the osc_start limit (the startup bench is not built)",
            "tau_preset": "ASSUMED 0.2 us: the preset switch settles from a rail in ~1.2-1.3 us "
                          "(docs/notes/cpump-preset-release.md)",
        })


if __name__ == "__main__":
    tables().to_json(HERE / "tables_tt.json", comment=(
        "SYNTHETIC plant tables of the typical corner, typed in from the README's figures (run A, "
        "make lock at tt, commit 7ea6911, schematic) by tests/cases/logic/make_tables.py: every code a "
        "straight line in vctrl, f = 5.00 GHz + 210 MHz/V (v - 0.698 V) - 60 MHz (code - 7) - "
        "2.3 MHz/K (T - 27 C); see 'sources' for each figure and what was assumed"))
    print(f"wrote {HERE / 'tables_tt.json'}")
