"""Block measurements of ebepll at one corner, for the benches that need them (model, loop; the vco
and ilfd benches may call them too). Each bench calls what it needs in its own run: nothing here is
cached or left for another bench.

Run by a command bench under the sign-off tool: `Run` reads $SIGNOFF_HEADER (the corner's models,
temperature and parameters) and $SIGNOFF_NETLIST (every cell), fills the decks of benches/loop/ in
$SIGNOFF_DIR and runs them, one ngspice process at a time, one thread each. Every simulation must
end with its outputs present and parsed; anything else raises BenchError.

What it measures:
- tuning (`staircase`): the stack on its bench circuit (benches/stackrun.py: coil, bias,
  the output buffer into the converter's 200 fF, the hi CML divider and the Q phases' dummy, the
  band bits through the logic's kit buffers), one transient in which vctrl and the band code step
  through plateaus. Each plateau gives the tank's frequency once settled, its swing, the ILFD's
  plain 1:2 count and, on a plateau made long for it, R15's division check; each vctrl step gives
  the capacitance on vctrl (the charge the vctrl source delivers on it, the tank oscillating);
  8 ps steps at most, each frequency corrected for the trapezoidal rule (stackrun.trap_frequency).
  `search_table` steps the code at vpreset, `sweep` steps vctrl on one code;
- pump (`pump`): up and down currents, leakage and output capacitance at a control voltage;
- detector (`static_offset`): the edge offset at which detector and pump deliver no net charge (the
  loop's static phase error), the pump's turn-on after an edge and the detector's reset overlap;
- filter (`filter_elements`): R1, C1, C2 from its admittance;
- the divider chain's delay from a tank edge to the feedback edge (`chain_delay`).
"""

from __future__ import annotations

import math
import os
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure import MeasureError, clock, read_wrdata, steps, tuning, waveform  # noqa: E402
from measure.filter import rc_from_admittance  # noqa: E402

DECKS = ROOT / "benches" / "loop"
N_DIV = 32
F_REFS = (150e6, 156.25e6)       # the references: 4.80 and 5.00 GHz
V_PRESET = 0.85                  # the control voltage at which the search compares codes
V_WINDOW = (0.35, 1.35)          # the pump's compliance window
V_TRACK = (0.50, 1.20)           # the tracking window (vwin's thresholds, docs/blocks.md)
STEP_V = 0.05                    # fine sweep step (R3: <= 50 mV)

# plateau lengths of the tuning staircase (s): the first holds the oscillator's start from its
# kicks (benches/stackrun.py's 200 fC: a few ns even at slow); a vctrl step settles through the
# varactor gates' bias resistors; a code step only re-settles the tank. The window measured is
# the plateau's end. A plateau found unsettled is run again twice as long (TRIES runs at most).
T_FIRST, W_FIRST = 30e-9, 10e-9
# a 50 mV step, measured 10-15 ns after it: 0.30 MHz short of its final value at 10 ns and 0.16 at
# 15 ns (docs/notes/vco-plateaus.md), the same lag on each step of a monotone sweep, so that Kvco (a
# slope) keeps it out; 0.03 MHz between the window's halves against FREQ_TOL's 1 MHz
T_VSTEP, W_VSTEP = 15e-9, 5e-9
# a step of more than 0.1 V, measured 25-30 ns after it (0.85 to 1.2 V drifted 0.8 MHz over 10 ns
# after 15 ns; the gates' ~9 ns recovery leaves ~0.2 MHz between the window's halves at 25 ns)
T_VSTEP_BIG = 30e-9
W_CSTEP = 5e-9                   # 25 tank periods: stackrun counts 20 edges as the least that oscillates
# a code step re-settles the tank and the bank's switch drains (biased through ~29 kOhm): longer as
# the highest bit that changes is larger (tt, schematic: a Gray-ordered staircase of 24 ns plateaus
# settled within 0.05 MHz after bit 0 and 1 steps, 0.3-0.4 MHz after bit 2, 2 MHz after bit 3;
# 3 ns of settling after a bit-0 step left 7 MHz of drift over a 5 ns window)
T_CSTEP = {0: 12e-9, 1: 15e-9, 2: 25e-9, 3: 35e-9}
T_R15 = 100e-9                   # R15: a division judged over >= 100 ns once settled (measure.divide)
TRIES = 3
SWING_TOL = 0.02                 # a swing that moves by more than this over the window is not settled
FREQ_TOL = 2e-4                  # nor a frequency whose window halves differ by more than this (1 MHz)
FREQ_TOL_CODE = 4e-4             # on a code step (the search's table: 2 MHz, a tenth of a count)
# the tuning transients' largest step: 25 a 5 GHz cycle (trap), half the steps of 4 ps; each window's
# frequency is corrected for the trapezoidal rule's slowing on the window's own steps
# (stackrun.trap_frequency: code 8 at 0.85 V, tt, 27 C, schematic, 2026-12-21: 4.87308 GHz raw and
# 4.89760 corrected at 8 ps, 4.89750 corrected at 4 ps)
T_STEP_TUNE = 8e-12
T_STEP_SAFE = 4e-12              # the step where a transient stopped twice at 8 ps runs again
# At 8 ps, ngspice stopped ("timestep too small") on a stepped source's edge at 69, 80, 90 and 100 ns
# (runs loop_tt_a, model_tt_a, 2026-12-21), each time on a whole ns, and ran with the edges moved by
# fractions of a step (stackrun's retry): each plateau is longer than asked by this odd fraction of a ps
BREAK_NUDGE = 1.618e-12


class BenchError(RuntimeError):
    """A simulation that did not run, or an output that is missing or garbled."""


class Run:
    """One corner's run: the sign-off tool's environment and the run folder."""

    def __init__(self) -> None:
        env = os.environ
        missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not env.get(k)]
        if missing:
            raise BenchError("not run by the sign-off tool: missing " + ", ".join(missing))
        self.header = Path(env["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(env["SIGNOFF_NETLIST"]).resolve()
        for p in (self.header, self.netlist):
            if not p.is_file():
                raise BenchError(f"missing {p}")
        self.dir = Path(env["SIGNOFF_DIR"]).resolve()
        self.dir.mkdir(parents=True, exist_ok=True)
        self.vdd = float(env["SIGNOFF_VDD"])
        self.corner = env.get("SIGNOFF_CORNER", "?")
        m = re.search(r"^\.temp\s+(\S+)", self.header.read_text(), re.M)
        if not m:
            raise BenchError(f"{self.header}: no .temp line")
        self.temp = float(m.group(1))
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            "set ngbehavior=hsa\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        self.log = open(self.dir / "pll.log", "a")
        self.sim_s = 0.0            # wall seconds spent in ngspice (summed over processes)
        self.costs: list[tuple[float, int]] = []    # (wall s, accepted steps) of each staircase
        self._lock = threading.Lock()

    def note(self, text: str) -> None:
        with self._lock:
            self.log.write(text + "\n")
            self.log.flush()

    def deck(self, template: str, name: str, *, folder: Path = DECKS, **subs) -> Path:
        """A deck template of `folder` (benches/loop/ by default) with its @KEYS@ filled, written to
        the run folder; a key left unfilled outside a comment line raises."""
        text = (folder / template).read_text()
        subs = {"HEADER": str(self.header), "NETLIST": str(self.netlist), "VDD": repr(self.vdd), **subs}
        for key, val in subs.items():
            text = text.replace(f"@{key}@", str(val))
        left = re.findall(r"@[A-Z0-9_]+@", "\n".join(l for l in text.splitlines() if not l.startswith("*")))
        if left:
            raise BenchError(f"{template}: unfilled {sorted(set(left))}")
        path = self.dir / name
        path.write_text(text)
        return path

    def ngspice(self, deck: Path, minutes: float = 20, paused: bool = False) -> str:
        """Run a deck in the run folder; its log must be free of errors. ``paused``: the deck stops
        and resumes its transient from its control section (`stop when`, `resume`), whose
        "pause requested" and "interrupted" lines are then expected."""
        return self.finish(self.start(deck), minutes=minutes, paused=paused)

    def start(self, deck: Path) -> "Spice":
        """Start ngspice on a deck in the run folder and return at once (finish() waits for it and
        checks its log): a bench runs two processes at once at most."""
        log = open(self.dir / (deck.stem + ".log"), "w")
        proc = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.dir, stdout=log,
                                stderr=subprocess.STDOUT, text=True)
        return Spice(deck, proc, log, time.time())

    def finish(self, sp: "Spice", minutes: float = 20, paused: bool = False) -> str:
        try:
            sp.proc.wait(timeout=max(1.0, minutes * 60 - (time.time() - sp.t0)))
        except subprocess.TimeoutExpired as err:
            sp.proc.kill()
            sp.proc.wait()
            raise BenchError(f"{sp.deck.name}: ngspice timed out after {minutes} min") from err
        finally:
            sp.log.close()
        deck = sp.deck
        out = (self.dir / (deck.stem + ".log")).read_text()
        wall = time.time() - sp.t0
        with self._lock:
            self.sim_s += wall
        self.note(f"{deck.name}: {wall:.1f} s")
        # A model's behavioural source leaving its function's range on one Newton iterate of an
        # operating-point search (the kit's varactor: "out of range for cosh") is retried by ngspice
        # and is not a failure; every other error line is.
        excursion = re.compile(r"^Error: \S+ out of range for (cosh|sinh|exp|log)$")
        # a paused run reports the pause, and may report the step it was in when the stop came as
        # unconverged: that step is taken again on resume (the run must then reach its end, which
        # the bench checks on the waveform)
        pause = re.compile(r"^(doAnalyses: pause requested|(run )?simulation interrupted)$")
        lines = [l.strip() for l in out.splitlines() if l.strip()]
        paused_ok = set()
        if paused:
            for k, l in enumerate(lines):
                if pause.match(l):
                    paused_ok.add(k)
                elif (l == "doAnalyses: Too many iterations without convergence" and k + 1 < len(lines)
                      and re.match(r"^(run )?simulation interrupted$", lines[k + 1])
                      and k > 0 and re.match(r"^\d+ ?: condition met: stop", lines[k - 1])):
                    paused_ok.add(k)
        bad = [l for k, l in enumerate(lines)
               if re.search(r"\berror\b|no such vector|not available|out of interval|doAnalyses|"
                            r"simulation\(s\) aborted|timestep too small", l, re.I)
               and not excursion.match(l) and k not in paused_ok]
        for l in out.splitlines():
            if excursion.match(l.strip()):
                self.note(f"{deck.name}: {l.strip()} (a Newton iterate; retried by ngspice)")
        rc = sp.proc.returncode
        if rc != 0 or bad:
            raise BenchError(f"{deck.name}: ngspice failed (exit {rc}): " + "; ".join(bad[:3]))
        return out


@dataclass
class Spice:
    """An ngspice process started by Run.start."""

    deck: Path
    proc: subprocess.Popen
    log: object
    t0: float

    def running(self) -> bool:
        return self.proc.poll() is None

    def kill(self) -> None:
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()


def echoed(out: str, name: str) -> float:
    """A value the deck echoed as 'name = number'."""
    m = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", out, re.M)
    if len(m) != 1:
        raise BenchError(f"the deck printed {name} {len(m)} times")
    try:
        val = float(m[0])
    except ValueError as err:
        raise BenchError(f"{name} = {m[0]!r} is not a number") from err
    if not math.isfinite(val):
        raise BenchError(f"{name} is not finite")
    return val


def bits(code: int) -> dict:
    return {f"B{i}": (code >> i) & 1 for i in range(4)}


def accepted_steps(out: str, deck: str) -> int:
    m = re.search(r"Accepted timepoints\s*=\s*(\d+)", out)
    if not m:
        raise BenchError(f"{deck}: no step count in its log")
    return int(m.group(1))


# ---------------------------------------------------------------- tuning staircase

@dataclass
class Plateau:
    """One plateau of a tuning staircase, as asked and as measured."""

    code: int
    v: float
    length: float                    # s
    window: float                    # s, measured at the plateau's end
    r15: bool = False                # judge R15's division on this plateau
    tol: float = FREQ_TOL            # the settling check's bound on the window halves' frequencies
    t0: float = 0.0                  # start time in the transient
    f: float = float("nan")          # tank frequency, Hz
    ratio: float = float("nan")      # tank edges per divided edge in the window (plain count)
    swing: float = float("nan")      # least single-ended peak swing of tank_p, tank_n, V
    c_step: float | None = None      # capacitance on vctrl from the step into this plateau, F
    v_prev: float | None = None      # the control voltage of the plateau before (the step's start)
    r15_spread_deg: float | None = None
    notes: list = field(default_factory=list)


CHAIN_CELLS = dict(RLO="* i_div_lo feeds the lo CML divider of the deck", RC2C="* i_c2c feeds the deck's cml2cmos")


def retry_plan(plats: list[Plateau], unsettled: list[int]) -> tuple[list[Plateau], list[int]]:
    """The transient that measures unsettled plateaus again: for each, the plateau before it (a
    run-in, at least T_FIRST and settled as the step into it asks; none where the plateau just
    measured again is that one) and then it, with its settling part twice as long. Returns the new list and, for each unsettled plateau, its index in it."""
    out: list[Plateau] = []
    where = []
    for k in unsettled:
        b = plats[k - 1] if k else None
        if b is not None and not (out and out[-1].code == b.code and out[-1].v == b.v):
            lead = plateau_after(out[-1] if out else None, b.code, b.v)
            lead.length = max(lead.length, T_FIRST)
            out.append(lead)
        p = plats[k]
        q = Plateau(p.code, p.v, p.window + 2 * (p.length - p.window), p.window, r15=p.r15, tol=p.tol)
        where.append(len(out))
        out.append(q)
    return out, where


def staircase(run: Run, tag: str, plats: list[Plateau], temp: float | None = None,
              need_divide: bool = True) -> list[Plateau]:
    """Run one tuning transient through the plateaus on the stack's transient runner
    (benches/stackrun.py: the stack's bench circuit, one operating point, the code and vctrl stepped
    inside the run) and take each plateau's figures. ``temp``: the deck sets this temperature itself
    (a table at another temperature than the corner's), else the header's. Plateaus whose window is
    unsettled (the frequency's window halves differ by more than the plateau's tol, or the swing moves
    by more than SWING_TOL) are measured again in a shorter transient of their own, each after the
    plateau before it and with its settling twice as long (retry_plan; TRIES runs at most). The ILFD
    must divide by 2 on every plateau: R15's check (measure.divide) on a plateau asked for it, the
    plain 1:2 count on the others. need_divide=False (the chain bench alone, which judges the
    dividers downstream) keeps a settled plateau on which the ILFD does not divide, its ratio and
    frequency recorded and the reason in its notes, instead of raising."""
    from stackrun import StackRun, Step  # noqa: PLC0415  (stackrun imports pll, which imports this)
    sr = StackRun(run)
    todo = list(range(len(plats)))
    cur = plats
    for attempt in range(TRIES):
        name = f"steps_{tag}" + (f"_{attempt + 1}" if attempt else "")
        t = 0.0
        for p in cur:
            p.t0 = t
            t += p.length + BREAK_NUDGE
        # each plateau a little longer than asked (BREAK_NUDGE), so that the edges do not fall on
        # whole ns (docs/notes/model-step-8ps.md); the window stays the plateau's last `window`
        steps = [Step(p.code, p.v, p.length + BREAK_NUDGE, p.length - p.window + BREAK_NUDGE) for p in cur]
        try:
            res = sr.run_steps(steps, name, temp=temp, r15=any(p.r15 for p in cur), tmax=T_STEP_TUNE,
                               trap_correct=True)
        except BenchError as err:
            # ngspice stopped on a source's breakpoint twice (stackrun moves the edges once): the
            # same transient at 4 ps, where the bench ran before without it (docs/notes/model-step-8ps.md)
            if "timestep too small" not in str(err).lower():
                raise
            run.note(f"{name}: {err}; run again at {T_STEP_SAFE * 1e12:.0f} ps")
            res = sr.run_steps(steps, name, temp=temp, r15=any(p.r15 for p in cur), tmax=T_STEP_SAFE,
                               trap_correct=True)
        run.costs.append((res.wall_s, res.steps))
        if attempt == 0:
            where = list(range(len(plats)))
        unsettled = []
        for k, w in zip(todo, where):
            p, q = plats[k], res.plateaus[w]
            if not q.oscillating or q.f_hz is None:
                raise BenchError(f"{name}: code {p.code}, vctrl {p.v:.3f} V: the tank does not oscillate")
            p.f, p.swing = q.f_hz, q.swing_vpk
            # a step's charge is the wells' only where the code stayed (a bank step moves the tank too)
            prev = cur[w - 1] if w else None
            p.c_step = q.c_vctrl_f if prev is not None and prev.code == p.code else None
            p.v_prev = prev.v if prev is not None else None
            p.ratio = q.div.ratio
            if abs(q.df_halves_hz) > p.tol * q.f_hz or abs(q.dswing_rel) > SWING_TOL:
                unsettled.append(k)
                continue
            if not q.divides:
                msg = (f"code {p.code}, vctrl {p.v:.3f} V: the ILFD does not divide by exactly 2 "
                       f"({'R15' if q.div.r15 else 'plain 1:2 count'}): {q.div.reason}")
                if need_divide:
                    raise BenchError(msg)
                p.notes.append(msg)
                run.note(f"{name}: {msg}; kept (need_divide off), tank edges per divided edge {p.ratio:.4f}")
                continue
            if p.r15:
                if not q.div.r15:
                    raise BenchError(f"{name}: code {p.code}, vctrl {p.v:.3f} V: R15's window was not reached")
                p.r15_spread_deg = q.div.phase_pp_deg
        if not unsettled:
            return plats
        run.note(f"{name}: plateaus {unsettled} unsettled; measured again after their plateaus before, longer")
        cur, where = retry_plan(plats, unsettled)
        for k, w in zip(unsettled, where):
            plats[k].length = cur[w].length
        todo = unsettled
    raise BenchError(f"{tag}: plateaus still unsettled after {TRIES} runs")


def plateau_after(prev: Plateau | None, code: int, v: float) -> Plateau:
    """The plateau for (code, v) after prev: the first holds the start; a code step settles by the
    highest bit it changes, a vctrl step through the varactor gates' resistors, both by the longer."""
    if prev is None:
        return Plateau(code, v, T_FIRST, W_FIRST)
    settle, window, tol = 0.0, W_CSTEP, FREQ_TOL_CODE
    if code != prev.code:
        settle = T_CSTEP[int(code ^ prev.code).bit_length() - 1] - W_CSTEP
    if abs(v - prev.v) > 1e-6:
        t_v = T_VSTEP if abs(v - prev.v) <= 0.1 + 1e-6 else T_VSTEP_BIG
        settle, window, tol = max(settle, t_v - W_VSTEP), W_VSTEP, FREQ_TOL
    if settle == 0.0:
        raise BenchError(f"a plateau of code {code} at {v} V repeats the one before it")
    return Plateau(code, v, settle + window, window, tol=tol)


def plateau_list(points: list[tuple[int, float]]) -> list[Plateau]:
    out: list[Plateau] = []
    for code, v in points:
        out.append(plateau_after(out[-1] if out else None, code, round(float(v), 4)))
    return out


def search_table(run: Run, codes, tag: str, temp: float | None = None, v: float = V_PRESET,
                 then: list[float] = (), need_divide: bool = True) -> tuple[dict, list[Plateau]]:
    """Frequency (Hz) of each code at control voltage v (vpreset by default): one transient with
    the code stepped; ``then``: control voltages the last code visits afterwards in the same run (a
    curve across the window). Returns the table and the last code's plateaus (its curve).
    need_divide: as staircase's."""
    codes = list(codes)
    plats = plateau_list([(c, v) for c in codes] + [(codes[-1], x) for x in then])
    staircase(run, tag, plats, temp, need_divide=need_divide)
    last = [p for p in plats if p.code == codes[-1]]
    return {p.code: p.f for p in plats[:len(codes)]}, last


def multi_sweep(run: Run, curves: list[tuple[int, list[float]]], tag: str,
                temp: float | None = None) -> dict:
    """Several codes' vctrl sweeps in one transient, code after code (each code's points in the
    order given): {code: its plateaus}."""
    plats = plateau_list([(c, v) for c, vs in curves for v in vs])
    staircase(run, tag, plats, temp)
    out: dict = {}
    for p in plats:
        out.setdefault(p.code, []).append(p)
    return out


def sweep(run: Run, code: int, vlist, tag: str, temp: float | None = None,
          r15_at: float | None = None, need_divide: bool = True) -> list[Plateau]:
    """One code with vctrl stepped through vlist (in that order): one transient. The plateau at
    r15_at (one of vlist) is lengthened for R15's check and comes first, after the start.
    need_divide: as staircase's."""
    vlist = [round(float(v), 4) for v in vlist]
    if r15_at is not None:
        r15_at = round(float(r15_at), 4)
        if r15_at not in vlist:
            raise BenchError(f"R15 point {r15_at} is not in the sweep")
        vlist.remove(r15_at)
        vlist.insert(0, r15_at)
    plats = []
    for k, v in enumerate(vlist):
        if k == 0:
            plats.append(Plateau(code, v, T_FIRST + (T_R15 if r15_at is not None else 0.0),
                                 T_R15 if r15_at is not None else W_FIRST, r15=r15_at is not None))
        else:
            plats.append(Plateau(code, v, T_VSTEP, W_VSTEP))
    return staircase(run, tag, plats, temp, need_divide=need_divide)


def grid(lo: float = V_WINDOW[0], hi: float = V_WINDOW[1], step: float = STEP_V) -> list[float]:
    return [round(lo + k * step, 4) for k in range(int(round((hi - lo) / step)) + 1)]


def fine_points(v_est: float, n_side: int = 2) -> list[float]:
    """The 50 mV grid points around v_est: the nearest and n_side either side, inside the window."""
    g = grid()
    k0 = int(np.argmin([abs(x - v_est) for x in g]))
    lo, hi = max(0, k0 - n_side), min(len(g), k0 + n_side + 1)
    return g[lo:hi]


def lock_from(plats: list[Plateau], f_target: float) -> dict:
    """The lock point on a swept code: the control voltage at f_target (linear between the sweep's
    points), Kvco as the local slope there (R3) from the points within 100 mV of it, and the
    capacitance on vctrl at it (the steps' capacitances against their mid voltages, interpolated)."""
    v = np.array([p.v for p in plats])
    f = np.array([p.f for p in plats])
    order = np.argsort(v)
    v, f = v[order], f[order]
    v_lock = tuning.interp_v_for_f(v, f, f_target)
    # the slope from the fine points around the lock only (a coarse window point beside them would
    # join the five nearest and be refused as too far apart)
    near = np.abs(v - v_lock) <= 2 * STEP_V + 1e-6
    kvco = tuning.local_slope(v[near], f[near], v_lock)
    cs = [(0.5 * (p.v + p.v_prev), p.c_step) for p in plats if p.c_step is not None]
    if not cs:
        raise MeasureError("no vctrl step to measure the capacitance on")
    cs.sort()
    cv, cc = np.array([x for x, _ in cs]), np.array([y for _, y in cs])
    near = np.argsort(np.abs(cv - v_lock))[:2]
    c_lock = float(np.interp(v_lock, cv[np.sort(near)], cc[np.sort(near)])) if near.size > 1 else float(cc[0])
    return dict(v_lock=v_lock, kvco=kvco, c_stack=c_lock, v_tab=v, f_tab=f)


# ---------------------------------------------------------------- pump, detector, filter

def pump(run: Run, v: float, tag: str = "") -> dict:
    """Pump currents at a control voltage: up, down, leakage into vctrl with both off (A), the
    pump's capacitance on vctrl (F), and up and down with its boost high (up_boost, dn_boost:
    each must lie within 1.6-2.4 times its normal value, as half the diode's units switched out
    give twice the current)."""
    out = run.ngspice(run.deck("pump.sp", f"pump{tag}.sp", VCTRL=f"{v:.4f}"), minutes=10)
    off = echoed(out, "pump_i_off_a")
    up = echoed(out, "pump_i_upon_a") - off
    dn = off - echoed(out, "pump_i_dnon_a")
    if not (10e-6 < up < 1e-3 and 10e-6 < dn < 1e-3):
        raise BenchError(f"pump currents out of any sense: up {up:.3e} A, down {dn:.3e} A")
    off_b = echoed(out, "pump_i_off_boost_a")
    up_b = echoed(out, "pump_i_upon_boost_a") - off_b
    dn_b = off_b - echoed(out, "pump_i_dnon_boost_a")
    for name, a, b in (("up", up, up_b), ("down", dn, dn_b)):
        if not 1.6 < b / a < 2.4:
            raise BenchError(f"pump{tag}: {name} current {b:.3e} A with boost against {a:.3e} A without: "
                             "not the doubling the boost gives")
    return dict(up=up, dn=dn, leak=off, c_out=echoed(out, "pump_c_out_f"), up_boost=up_b, dn_boost=dn_b)


OFFSET_TRIES = 3             # runs of the static-offset deck at most
OFFSET_CYCLES = 9            # reference cycles in each,
OFFSET_STEP = 20e-12         # OFFSET_STEP apart: about -105 to +55 ps at tt
# the feedback source's first edge against the reference's. The first cycle's edge offset read -55 ps
# at tt, -19 ps at slow and -80 ps at fast from a start of -190 ps (runs loop_tt4, loop_slow2,
# loop_fast1 of 2026-12-21, 12 ps steps): a start of -240 ps with 20 ps steps over 9 cycles spans
# -105..+55 ps at tt, -69..+91 at slow and -130..+30 at fast, each with two cycles 30 ps early or
# more, three within +-30 ps and one 10 ps late or more, so that one run serves at every corner (a
# second run, 150-170 s at slow and fast, moved the start before; docs/notes/loop-bench-parallel.md)
OFFSET_START = -240e-12


def static_offset(run: Run, v_lock: float, icp: float, f_ref: float) -> dict:
    """From one run of benches/loop/pfd_offset.sp (vctrl held at the lock point, the feedback
    stepped OFFSET_STEP a cycle against the reference):

    - t_offset: the feedback-minus-reference edge offset at which the detector and pump deliver no
      charge in a cycle (a line through the cycles within +-30 ps, where the pump is linear): the
      loop's static phase error; q_slope, the line's slope, must read as the measured icp within a
      factor of 2;
    - t_on: the pump's turn-on after an edge. With the feedback early the reset follows the
      reference, so two such cycles' currents, aligned on their reference edges, differ only by the
      down current between their two feedback edges; that difference's time centroid, less the
      mid-point of those edges, is the turn-on (measure.steps.charge_centroid);
    - t_rst: the detector's reset overlap, the time up and dn are both high, over the cycles.

    The feedback comes from a tspc_div2, whose starting state and delay are not known before the
    run, so the start is corrected and the deck run again (at most OFFSET_TRIES runs) until the
    offsets span -30..+10 ps with three cycles within +-30 ps."""
    half = run.vdd / 2
    tref = 1 / f_ref
    start = OFFSET_START
    for attempt in range(OFFSET_TRIES):
        name = f"pfd_offset_{attempt + 1}"
        for tstep in ("2p", "1p"):
            try:
                run.ngspice(run.deck("pfd_offset.sp", name + ".sp", FREF=repr(f_ref), VCTRL=f"{v_lock:.4f}",
                                     DSTEP=f"{OFFSET_STEP * 1e12:.0f}p", FBSTART=f"{start:.4e}",
                                     NCYC=str(OFFSET_CYCLES), TSTEP=tstep, OUT=name + ".txt"), minutes=15)
                break
            except BenchError as err:
                if tstep == "1p" or "timestep too small" not in str(err).lower():
                    raise
                run.note(f"{name}: stopped on a clock edge at 2 ps steps; run again at 1 ps")
        w = read_wrdata(run.dir / f"{name}.txt", ["v(ref)", "v(fb)", "i(vctl)", "v(up)", "v(dn)"])
        t, i = w["time"], w["i(vctl)"]
        r = clock.crossings(t, w["v(ref)"], half, "rise")
        f = clock.crossings(t, w["v(fb)"], half, "rise")
        cyc = []
        for tr_ in r:
            near = f[np.abs(f - tr_) < tref / 4]
            lo, hi = tr_ - tref / 2, tr_ + tref / 2
            if near.size != 1 or lo < t[0] or hi > t[-1]:
                continue
            cyc.append((float(near[0] - tr_), waveform.integral(t, i, lo, hi), float(tr_)))
        if len(cyc) < 4:
            # the divider started on the other clock edge: its edges lie half a cycle away
            run.note(f"{name}: feedback edges half a cycle from the reference's; start moved by tref / 2")
            start += tref / 2
            continue
        taus = np.array([c[0] for c in cyc])
        # two cycles 30 ps early or more (the turn-on), three within +-30 ps (the line) and one 10 ps
        # late or more, so that the line's zero (about -15 ps) lies between measured cycles
        if (np.count_nonzero(taus <= -30e-12) >= 2 and np.count_nonzero(np.abs(taus) <= 30e-12) >= 3
                and taus.max() >= 10e-12):
            break
        run.note(f"{name}: offsets {taus.min() * 1e12:+.1f} to {taus.max() * 1e12:+.1f} ps; start corrected")
        start -= taus.min() + 55e-12
    else:
        raise BenchError(f"pfd_offset.sp: no run in {OFFSET_TRIES} spanned -30..+10 ps")
    qs = np.array([c[1] for c in cyc])
    for a, b in zip(taus, qs):
        run.note(f"{name}: fb - ref {a * 1e12:+.1f} ps: {b * 1e15:+.3f} fC")
    sel = np.abs(taus) <= 30e-12
    if np.count_nonzero(sel) < 3:
        raise BenchError(f"{name}: fewer than 3 cycles within +-30 ps")
    slope, q0 = np.polyfit(taus[sel], qs[sel], 1)
    if not 0.5 * icp < slope < 2 * icp:
        raise BenchError(f"{name}: charge slope {slope:.3e} A is not the pump's current ({icp:.3e} A)")
    # turn-on: the earliest feedback cycle against the latest one still at least 20 ps early
    early = [c for c in cyc if c[0] < -5e-12]
    a_, b_ = early[int(np.argmin([c[0] for c in early]))], early[int(np.argmax([c[0] for c in early]))]
    if b_[0] - a_[0] < 20e-12:
        raise BenchError(f"{name}: no two early-feedback cycles 20 ps apart to place the pump's turn-on")
    grid_t = np.linspace(-tref / 2, tref / 2, 6401)
    d_i = np.interp(a_[2] + grid_t, t, i) - np.interp(b_[2] + grid_t, t, i)
    try:
        _, tc = steps.charge_centroid(grid_t, d_i, grid_t[0], grid_t[-1])
    except MeasureError as err:
        raise BenchError(f"{name}: the pump's turn-on: {err}") from err
    t_on = tc - 0.5 * (a_[0] + b_[0])
    if not 0 < t_on < 1e-9:
        raise BenchError(f"{name}: the pump's turn-on reads {t_on * 1e12:.1f} ps")
    # reset overlap: up and dn both high, each full cycle
    both = np.minimum(w["v(up)"], w["v(dn)"])
    ru = clock.crossings(t, both, half, "rise")
    fu = clock.crossings(t, both, half, "fall")
    widths = [fu[fu > x][0] - x for x in ru[1:] if np.any(fu > x)]
    if len(widths) < 3:
        raise BenchError(f"{name}: the detector's reset pulse was not seen")
    return dict(t_offset=float(-q0 / slope), q_slope=float(slope), t_on=float(t_on),
                t_rst=float(np.median(widths)))


def filter_elements(run: Run) -> tuple[float, float, float]:
    out = run.ngspice(run.deck("lpf_ac.sp", "lpf_ac.sp"), minutes=5)
    names = ["1e3", "1e6", "4e6", "20e6"]          # as lpf_ac.sp's foreach writes them
    y = [complex(echoed(out, f"lpf_y_re_{n}"), echoed(out, f"lpf_y_im_{n}")) for n in names]
    return rc_from_admittance([float(n) for n in names], y)


# ---------------------------------------------------------------- the divider chain's delay

# the tank and the ring start from the loop deck's kicks (200 fC into the tank, 2 fC into the ring at
# 0.2, 4.2 and 8.2 ns: chain.sp), running within ~10 ns; the window is the run's last 20 ns
# the walks start this far from aligned edges, move LOCKDET_STEP a cycle for LOCKDET_CYCLES cycles:
# 0.56-1.48 ns once the detector's first three cycles are left out, around every window seen
# (0.65-1.11 ns at tt, slow and fast, -40 and 125 C: docs/notes/lockdet-window-model.md); a window
# outside that range stops the bench (measure.steps.clean_edge), it is never guessed
LOCKDET_START = 0.5e-9
LOCKDET_STEP = 20e-12
LOCKDET_CYCLES = 50


def lockdet_window(run: Run, temp: float, f_ref: float) -> dict:
    """The lock detector's clean window at one temperature, in the model's terms: two runs of
    benches/loop/lockdet_window.sp (pfd and lockdet as transistors), the feedback's edge walked
    LOCKDET_STEP a cycle from LOCKDET_START late (the reference leads: up is sampled) and from as
    early (dn is sampled); each cycle's lk, read three quarters of a reference period after its
    reference edge (after both samples, before the next cycle's), gives clean or not, and
    measure.steps.clean_edge the edge. Returns late and early (s, magnitudes) and the window, the
    smaller."""
    tref = 1.0 / f_ref
    half = run.vdd / 2
    out = {}
    for side, sign in (("late", 1.0), ("early", -1.0)):
        name = f"lockdet_{side}_{temp:g}".replace("-", "m")
        deck = run.deck("lockdet_window.sp", name + ".sp", TEMP=f"{temp:g}", FREF=repr(f_ref),
                        DSTEP=f"{sign * LOCKDET_STEP * 1e12:.0f}p", FBSTART=f"{sign * LOCKDET_START:.4e}",
                        NCYC=str(LOCKDET_CYCLES), OUT=name + ".txt")
        log = run.ngspice(deck, minutes=15)
        m = re.search(r"deck_temp = (\S+)", log)
        if not m or abs(float(m.group(1)) - temp) > 1e-6:
            raise BenchError(f"{name}: ngspice ran at {m.group(1) if m else 'an unread'} C, not {temp:g} C")
        w = read_wrdata(run.dir / f"{name}.txt", ["v(ref)", "v(fb)", "v(lk)"])
        t = w["time"]
        r = clock.crossings(t, w["v(ref)"], half, "rise")
        f = clock.crossings(t, w["v(fb)"], half, "rise")
        offs, clean = [], []
        for tr_ in r:
            near = f[np.abs(f - tr_) < tref / 2]
            t_read = tr_ + 0.75 * tref
            if near.size != 1 or t_read > t[-1]:
                continue
            offs.append(float(near[0] - tr_))
            clean.append(bool(np.interp(t_read, t, w["v(lk)"]) > half))
        try:
            out[side] = steps.clean_edge(offs, clean)
        except MeasureError as err:
            raise BenchError(f"{name}: {err}") from err
        run.note(f"{name}: clean window's edge {out[side] * 1e12:.0f} ps ({len(offs)} cycles read, {temp:g} C)")
    out["window"] = min(out["late"], out["early"])
    return out


CHAIN_TSTOP, CHAIN_WINDOW = 40e-9, 20e-9


def chain_delay(run: Run, code: int, v: float) -> dict:
    """The divider chain's delay from a tank edge to the feedback edge at one code and control
    voltage (benches/loop/chain.sp): the sum of each stage's delay from the latest input edge that
    can have caused an output edge (measure.steps.chain_delay), over the last CHAIN_WINDOW of the
    run. ILFD: tank rising zero crossing to a divided zero crossing (either sense: the divided wave
    moves once a tank period), within a tank period; each CML divider: its input's crossings to its
    output's, within half the input's period; cml2cmos: the lo divider's crossings to its rising
    output, within half that period; each tspc_div2: its clock's rising edges to its rising
    output, within the clock's period."""
    tstop = CHAIN_TSTOP
    for attempt in range(TRIES):
        name = f"chain_c{code}" + (f"_{attempt + 1}" if attempt else "")
        subs = {"VCTRL": f"{v:.4f}", **{f"VB{i}": f"{(code >> i & 1) * run.vdd:.4g}" for i in range(4)}}
        bench = run.deck("stack_bench.inc", name + ".inc", **subs, **CHAIN_CELLS)
        deck = run.deck("chain.sp", name + ".sp", BENCH=str(bench), TSTOP=f"{tstop:.4e}",
                        TSTART=f"{tstop - CHAIN_WINDOW:.4e}", OUT=name + ".txt")
        run.ngspice(deck, minutes=15)
        w = read_wrdata(run.dir / f"{name}.txt", ["v(tank_p)", "v(tank_n)", "v(div_ip)", "v(div_in)",
                                                  "v(hq_p)", "v(hq_n)", "v(lq_p)", "v(lq_n)",
                                                  "v(c2c_out)", "v(t1q)", "v(fb)"])
        t = w["time"]
        half = run.vdd / 2

        def both(a, b):
            d = w[a] - w[b]
            return np.sort(np.concatenate([clock.crossings(t, d, 0.0, "rise"), clock.crossings(t, d, 0.0, "fall")]))

        tank = clock.crossings(t, w["v(tank_p)"] - w["v(tank_n)"], 0.0, "rise")
        div, hq, lq = both("v(div_ip)", "v(div_in)"), both("v(hq_p)", "v(hq_n)"), both("v(lq_p)", "v(lq_n)")
        c2c = clock.crossings(t, w["v(c2c_out)"], half, "rise")
        t1 = clock.crossings(t, w["v(t1q)"], half, "rise")
        fb = clock.crossings(t, w["v(fb)"], half, "rise")
        if fb.size < 3:
            run.note(f"{name}: {fb.size} feedback edges in the window; run again longer")
            tstop *= 2
            continue
        tp = float(np.mean(np.diff(tank)))
        try:
            total, ds = steps.chain_delay([(tank, div, tp), (div, hq, tp), (hq, lq, 2 * tp),
                                           (lq, c2c, 4 * tp), (c2c, t1, 8 * tp), (t1, fb, 16 * tp)])
        except MeasureError as err:
            raise BenchError(f"{name}: {err}") from err
        run.note(f"{name}: stage delays " + ", ".join(f"{d * 1e12:.1f}" for d in ds) + " ps")
        return dict(total=total, stages=ds)
    raise BenchError(f"chain.sp: the feedback did not run within {tstop / 2 * 1e9:.0f} ns")
