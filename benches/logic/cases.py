"""The controller's cases: pll_ctrl (rtl/pll_ctrl.sv) in Icarus, closed around the plant
(model/plant.py) with the tables in $LOGIC_TABLES. Each case states its expected outcome beside it;
a case fails when any of its checks fails, and every case runs whatever the others did.

Times are plant times from the release of rst_n (en rises three clk cycles later: the reset
synchroniser, then RESET). clk = reference / 2. Codes, frequencies and control voltages in the
cases' texts are those of the synthetic typical tables (tests/cases/logic/make_tables.py: code 7 at
5.00 GHz at 0.698 V, 210 MHz/V, 60 MHz a code, -2.3 MHz/K); the checks compute them from the tables
given.
"""

from __future__ import annotations

import math

import cocotb

from harness import (BAND, BAND_OVR, CP_TRIM, CTRL, ERR, STATUS, SWEEP_RATE, Bench, failed_or_locked,
                     locked_for, log_figure, sweep, tables_from_env)

LOCK_LIMIT = 40e-6          # cold start to lock (specification row cold_lock)
T_ACQ_CYCLES = 1563         # the RTL's acquisition time-out, clk cycles
WIN_CYCLES = 256
TO = dict(timeout_time=900, timeout_unit="us")   # a case that runs past this in simulated time fails


class Checks:
    """Collects failed checks; raises them all at the end of a case."""

    def __init__(self, name: str):
        self.name = name
        self.failed: list = []

    def check(self, ok: bool, what: str) -> None:
        if not ok:
            self.failed.append(what)

    def done(self) -> None:
        if self.failed:
            raise AssertionError(f"{self.name}: " + "; ".join(self.failed))


def nearest_codes(tb, f_out: float, temp: float) -> list:
    """Codes sorted by |frequency at vpreset - f_out|, with that distance (Hz)."""
    d = []
    for c in range(16):
        try:
            d.append((abs(tb.freq(c, tb.v_preset, temp, preset=True) - f_out), c))
        except Exception:                     # a code not in the tables is not a candidate
            continue
    return sorted(d)


def temp_for(tb, code: int, f_pre: float) -> float:
    """The temperature at which `code` runs f_pre at vpreset (bisection over the tables' span)."""
    lo, hi = tb.temps[0], tb.temps[-1]
    g = lambda t: tb.freq(code, tb.v_preset, t, preset=True) - f_pre
    if g(lo) * g(hi) > 0:
        raise ValueError(f"code {code} does not run {f_pre / 1e9:.4f} GHz at vpreset in {lo}..{hi} C")
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        if g(lo) * g(mid) <= 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


async def start(dut, **kw) -> Bench:
    """A bench out of reset, run 0.1 us: the controller's reset synchroniser releases its registers
    two clk edges after rst_n rises, and a bus write before that is not taken."""
    b = Bench(dut, tables_from_env(), **kw)
    await b.reset()
    await b.run(0.1e-6)
    return b


async def calibrated_lock(name: str, dut, f_ref: float, temp: float, **kw):
    """Cold start to lock at f_ref and temp; checks the landing: lock within 40 us of en, the code
    nearest the target at vpreset (when the runner-up is over one count further), vctrl inside
    the vwin thresholds (0.50-1.20 V: 0.15 V from each rail), no cal_fail, lock held 5 us."""
    ck = Checks(name)
    b = await start(dut, f_ref=f_ref, temp=temp, **kw)
    await b.run(LOCK_LIMIT + 20e-6, until=lambda b: failed_or_locked(b) or locked_for(5e-6)(b))
    t_en = b.first("en", 1)
    t_lock = b.first("lock", 1)
    tb = b.tb
    f_out = tb.n_div * f_ref
    cand = nearest_codes(tb, f_out, temp)
    ck.check(math.isfinite(t_lock), "no lock")
    ck.check(t_lock - t_en <= LOCK_LIMIT, f"lock {(t_lock - t_en) * 1e6:.2f} us after en (limit 40)")
    ck.check(b.out["cal_fail"] == 0, "cal_fail set")
    if math.isfinite(t_lock):
        code = b.level_at("band", t_lock)
        count = f_ref / 8
        if cand[1][0] - cand[0][0] > count:
            ck.check(code == cand[0][1], f"landed on code {code}, the nearest at vpreset is "
                     f"{cand[0][1]} ({cand[0][0] / 1e6:.1f} MHz off; code {code} "
                     f"{dict((c, d) for d, c in cand)[code] / 1e6:.1f} MHz off)")
        vc = b.vc_at(b.t)
        ck.check(tb.v_lo <= vc <= tb.v_hi, f"vctrl {vc:.3f} V at lock outside {tb.v_lo}-{tb.v_hi} V")
        ck.check(b.high_time("lock", t_lock, b.t) >= b.t - t_lock - 1e-12, "lock fell within 5 us")
        # the oscillator against 32 x reference over the 64 clk cycles that qualified the lock
        w = b.window(t_lock - 128 / f_ref, t_lock)
        b.lock_ppm = (w["f_mean"] / f_out - 1) * 1e6
    return b, ck, t_lock - t_en


# ------------------------------------------------------------------ cold start

@cocotb.test(**TO)
async def cold_start_150(dut):
    """150 MHz at 27 C (4.80 GHz). Expected: lock within 40 us of en on the code nearest 4.80 GHz at
    vpreset (11), vctrl inside 0.50-1.20 V, no cal_fail."""
    b, ck, t = await calibrated_lock("cold_start_150", dut, 150e6, 27.0)
    log_figure("lock_time_150_us", t * 1e6, "cold_start_150 (RTL and plant, synthetic tt tables)")
    if hasattr(b, "lock_ppm"):
        log_figure("lock_ppm_150", b.lock_ppm, "cold_start_150: oscillator against 32 x reference over the 64 "
                   "clk cycles before lock rose (plant)")
    ck.done()


@cocotb.test(**TO)
async def cold_start_156(dut):
    """156.25 MHz at 27 C (5.00 GHz). Expected: lock within 40 us of en on code 7, vctrl inside
    0.50-1.20 V, no cal_fail."""
    b, ck, t = await calibrated_lock("cold_start_156", dut, 156.25e6, 27.0)
    log_figure("lock_time_156_us", t * 1e6, "cold_start_156 (RTL and plant, synthetic tt tables)")
    if hasattr(b, "lock_ppm"):
        log_figure("lock_ppm_156", b.lock_ppm, "cold_start_156: oscillator against 32 x reference over the 64 "
                   "clk cycles before lock rose (plant)")
    ck.done()


# ------------------------------------------------------------------ code boundaries (R4)
# The temperature is set so that a code's frequency at vpreset lies 4 MHz from the target. "Above":
# the target lies 4 MHz above code c's frequency, so a four-window search ends on c - 1 (the code
# just faster), 56 MHz away, and only the fifth window finds c. "Below": the target lies 4 MHz below
# code c, the four-window result itself, which the fifth window (on c + 1) must keep.

async def boundary(dut, name: str, f_ref: float, code: int, above: float):
    tb = tables_from_env()
    temp = temp_for(tb, code, tb.n_div * f_ref - above)
    b, ck, _ = await calibrated_lock(name, dut, f_ref, temp)
    want = nearest_codes(tb, tb.n_div * f_ref, temp)[0][1]
    ck.check(want == code, f"bench: the nearest code at {temp:.2f} C is {want}, not {code}")
    ck.check(b.out["band"] == code, f"ended on code {b.out['band']}, expected {code}")
    ck.done()


@cocotb.test(**TO)
async def boundary_above_150(dut):
    """150 MHz, target 4 MHz above code 11 at vpreset (about 25 C). Expected: lock on code 11
    (the four-window result is 10, 56 MHz off), vctrl inside 0.50-1.20 V."""
    await boundary(dut, "boundary_above_150", 150e6, 11, +4e6)


@cocotb.test(**TO)
async def boundary_below_150(dut):
    """150 MHz, target 4 MHz below code 11 at vpreset (about 22 C). Expected: lock on code 11
    (the fifth window, on 12, is 56 MHz off)."""
    await boundary(dut, "boundary_below_150", 150e6, 11, -4e6)


@cocotb.test(**TO)
async def boundary_above_156(dut):
    """156.25 MHz, target 4 MHz above code 8 at vpreset (about 17 C). Expected: lock on code 8
    (the four-window result is 7), vctrl inside 0.50-1.20 V."""
    await boundary(dut, "boundary_above_156", 156.25e6, 8, +4e6)


@cocotb.test(**TO)
async def boundary_below_156(dut):
    """156.25 MHz, target 4 MHz below code 7 at vpreset (about 39 C). Expected: lock on code 7."""
    await boundary(dut, "boundary_below_156", 156.25e6, 7, -4e6)


# ------------------------------------------------------------------ end codes (R4)

@cocotb.test(**TO)
async def end_code_0(dut):
    """Target 40 MHz above code 0 at vpreset (27 C, reference 171.6 MHz): no faster code exists.
    Expected: the loop closed on code 0 locks (vctrl about 1.04 V), no cal_fail."""
    tb = tables_from_env()
    f_ref = (tb.freq(0, tb.v_preset, 27.0, preset=True) + 40e6) / tb.n_div
    b, ck, _ = await calibrated_lock("end_code_0", dut, f_ref, 27.0)
    ck.check(b.out["band"] == 0, f"ended on code {b.out['band']}")
    ck.done()


@cocotb.test(**TO)
async def end_code_15(dut):
    """Target 40 MHz below code 15 at vpreset (27 C, reference 141.0 MHz). Expected: the loop
    closed on code 15 locks (vctrl about 0.66 V), no cal_fail."""
    tb = tables_from_env()
    f_ref = (tb.freq(15, tb.v_preset, 27.0, preset=True) - 40e6) / tb.n_div
    b, ck, _ = await calibrated_lock("end_code_15", dut, f_ref, 27.0)
    ck.check(b.out["band"] == 15, f"ended on code {b.out['band']}")
    ck.done()


# ------------------------------------------------------------------ out of reach, railed (R4, R5, S1)

async def never_locks(dut, name: str, f_ref: float, expect_code: int | None, override: int | None,
                      t_run: float):
    """Expected: lock never rises; cal_fail with cause 0 (no lock) once the acquisition time-out
    has run; the loop ended railed."""
    ck = Checks(name)
    b = await start(dut, f_ref=f_ref, temp=27.0)
    if override is not None:
        await b.write(BAND_OVR, override)
        await b.write(CTRL, 0b10111 | 0b01000)      # enable, auto, override, restart, tracking
    await b.run(t_run, until=lambda b: b.out.get("cal_fail") == 1 and b.t > b.first("cal_fail", 1) + 1e-6)
    st = await b.status()
    ck.check(not b.changes["lock"] or all(v == 0 for _, v in b.changes["lock"]), "lock rose")
    ck.check(st["cal_fail"] == 1 and st["cause"] == 0 and st["state"] == "FAIL",
             f"status {st}, expected FAIL with cal_fail and cause 0")
    t_close = b.first("pfd_en", 1)
    t_fail = b.first("cal_fail", 1)
    t_acq = T_ACQ_CYCLES * 2 / f_ref
    ck.check(t_fail - t_close >= t_acq - 1e-7, f"cal_fail {(t_fail - t_close) * 1e6:.2f} us after the "
             f"loop closed, before the {t_acq * 1e6:.1f} us time-out")
    if expect_code is not None:
        code = b.level_at("band", t_fail)
        ck.check(code == expect_code, f"closed on code {code}, expected {expect_code}")
    # how long lk stayed clean at a stretch, in clk cycles, while the loop was closed (S1)
    p = b.plant
    run = best = 0
    for t, u in zip(p.rec_t, p.rec_unclean):
        if t_close < t <= t_fail:
            run = 0 if u else run + 1
            best = max(best, run)
    log_figure(f"{name}_longest_clean_clk", best / 2, f"{name}: longest run of clean lk samples while "
               "closed, in clk cycles (plant)")
    ck.done()


@cocotb.test(**TO)
async def ref_below_reach(dut):
    """130 MHz: 4.16 GHz, below code 15's lowest (4.45 GHz at 27 C). Expected: search ends on
    code 15, closed loop rails, lock never, cal_fail (cause no lock) after the 20 us time-out."""
    await never_locks(dut, "ref_below_reach", 130e6, 15, None, 70e-6)


@cocotb.test(**TO)
async def ref_above_reach(dut):
    """180 MHz: 5.76 GHz, above code 0's highest (5.56 GHz at 27 C). Expected: search ends on
    code 0, lock never, cal_fail (cause no lock) after the time-out."""
    await never_locks(dut, "ref_above_reach", 180e6, 0, None, 70e-6)


@cocotb.test(**TO)
async def railed_fast(dut):
    """Band override on code 5 with a reference 0.3 % below its reach (157.25 MHz; code 5 runs
    5.047 GHz at 0.35 V): vctrl rails low with the oscillator 0.3 % fast (case S1). Expected: lock
    never, cal_fail (cause no lock) after the time-out."""
    tb = tables_from_env()
    f_ref = tb.freq(5, tb.v_window[0], 27.0) / tb.n_div / 1.003
    await never_locks(dut, "railed_fast", f_ref, 5, 5, 45e-6)


@cocotb.test(**TO)
async def railed_slow(dut):
    """Band override on code 9 with a reference 0.3 % above its reach (157.25 MHz; code 9 runs
    5.017 GHz at 1.35 V): vctrl rails high, the oscillator 0.3 % slow. Expected: lock never,
    cal_fail (cause no lock) after the time-out."""
    tb = tables_from_env()
    f_ref = tb.freq(9, tb.v_window[1], 27.0) / tb.n_div * 1.003
    await never_locks(dut, "railed_slow", f_ref, 9, 9, 45e-6)


# ------------------------------------------------------------------ reference lost (R6, S2)

async def override_lock(dut, name: str, f_ref: float = 156.25e6, code: int = 7, **kw):
    """Lock on a given code through the band override (the search is not what these cases test)."""
    b = await start(dut, f_ref=f_ref, temp=27.0, **kw)
    await b.write(BAND_OVR, code)
    await b.write(CTRL, 0b11111)                     # enable, auto, override, restart, tracking
    await b.run(30e-6, until=locked_for(2e-6))
    return b


async def ref_lost(dut, name: str, mode: str):
    """Expected: locked; the reference stops (mode); lock falls within 0.2 us and stays low for the
    5 us without reference; when it returns REF_LOST reads 1, and a write of 1 clears it."""
    ck = Checks(name)
    b = await override_lock(dut, name)
    ck.check(b.out.get("lock") == 1, "no lock before the reference stopped")
    t_stop = b.t
    b.plant.change_ref(t_stop, mode)
    await b.run(t_stop + 5e-6)
    t_fall = b.first("lock", 0, t_stop)
    ck.check(t_fall - t_stop <= 0.2e-6, f"lock fell {(t_fall - t_stop) * 1e6:.3f} us after the stop")
    ck.check(b.high_time("lock", t_fall, b.t) == 0.0 if math.isfinite(t_fall) else False,
             "lock rose while the reference was stopped")
    log_figure(f"{name}_lock_fall_ns", (t_fall - t_stop) * 1e9, f"{name}: reference stop to lock low")
    b.plant.change_ref(b.t, "run", 156.25e6)
    await b.run(b.t + 0.5e-6)
    st = await b.status()
    ck.check(st["ref_lost"] == 1, f"REF_LOST reads {st['ref_lost']} after the reference returned")
    await b.write(STATUS, 1 << 4)
    st2 = await b.status()
    ck.check(st2["ref_lost"] == 0, "REF_LOST not cleared by a write of 1")
    ck.done()


@cocotb.test(**TO)
async def ref_stopped(dut):
    """Reference stops (clk_ref2 holds its level). Expected: lock low within 0.2 us, REF_LOST."""
    await ref_lost(dut, "ref_stopped", "stop")


@cocotb.test(**TO)
async def ref_stuck_high(dut):
    """Reference stuck high (clk_ref2 held high). Expected: lock low within 0.2 us, REF_LOST."""
    await ref_lost(dut, "ref_stuck_high", "high")


@cocotb.test(**TO)
async def ref_stuck_low(dut):
    """Reference stuck low (clk_ref2 held low). Expected: lock low within 0.2 us, REF_LOST."""
    await ref_lost(dut, "ref_stuck_low", "low")


@cocotb.test(**TO)
async def ref_returns(dut):
    """Case S2: locked; the reference stops for 5 us (vctrl falls to its rail: the pump's down
    output stays on), then returns. Expected: lock stays low for at least 64 clk cycles after the
    return and until the loop has reacquired: at the rise, no unclean lk sample in the last 64 clk
    cycles and the oscillator within 0.3 % of 32 x reference over them (a loop railed 0.3 % off must
    never read locked: case S1); then lock stays high."""
    ck = Checks("ref_returns")
    b = await override_lock(dut, "ref_returns")
    ck.check(b.out.get("lock") == 1, "no lock before the reference stopped")
    t_stop = b.t
    b.plant.change_ref(t_stop, "stop")
    await b.run(t_stop + 5e-6)
    vc_low = b.vc_at(b.t)
    ck.check(vc_low < 0.4, f"vctrl {vc_low:.3f} V: did not fall during the stop")
    t_ret = b.t
    f_ref = 156.25e6
    b.plant.change_ref(t_ret, "run", f_ref)
    await b.run(t_ret + 25e-6, until=locked_for(3e-6))
    t_rise = b.first("lock", 1, t_ret)
    t64 = 64 * 2 / f_ref
    ck.check(math.isfinite(t_rise), "lock did not return within 25 us")
    if math.isfinite(t_rise):
        ck.check(t_rise - t_ret >= t64, f"lock rose {(t_rise - t_ret) * 1e9:.0f} ns after the return, "
                 f"less than 64 clk cycles ({t64 * 1e9:.0f} ns)")
        w = b.window(t_rise - t64, t_rise)
        ppm = (w["f_mean"] / (b.tb.n_div * f_ref) - 1) * 1e6
        ck.check(abs(ppm) < 3000, f"oscillator {ppm:.0f} ppm off over the 64 clk cycles before lock")
        log_figure("ref_return_lock_ppm", ppm, "ref_returns: oscillator against 32 x reference over the "
                   "64 clk cycles before lock rose (plant)")
        ck.check(w["unclean"] == 0, f"{w['unclean']} unclean lk samples in the 64 cycles before lock")
        ck.check(b.high_time("lock", t_rise, b.t) >= b.t - t_rise - 1e-12, "lock fell again")
        log_figure("ref_return_to_lock_us", (t_rise - t_ret) * 1e6, "ref_returns: return to lock (S2)")
    st = await b.status()
    ck.check(st["ref_lost"] == 1, "REF_LOST not set")
    ck.done()


# ------------------------------------------------------------------ oscillator start (R7)

@cocotb.test(**TO)
async def osc_late(dut):
    """The oscillator runs 12 us after en (156.25 MHz). Expected: START waits (no FAIL), then the
    search and lock on code 7, within 40 us of the oscillator's start."""
    ck = Checks("osc_late")
    b = await start(dut, f_ref=156.25e6, temp=27.0, t_start=12e-6)
    await b.run(70e-6, until=lambda b: failed_or_locked(b) or locked_for(2e-6)(b))
    t_osc = b.first("en", 1) + 12e-6
    t_lock = b.first("lock", 1)
    ck.check(b.out["cal_fail"] == 0, "cal_fail set")
    ck.check(math.isfinite(t_lock) and t_lock - t_osc <= LOCK_LIMIT,
             f"lock {(t_lock - t_osc) * 1e6:.1f} us after the oscillator started")
    ck.check(b.out["band"] == 7, f"locked on code {b.out['band']}")
    ck.done()


@cocotb.test(**TO)
async def osc_dead(dut):
    """The oscillator never runs. Expected: after 8 START windows (26 us at 156.25 MHz) cal_fail
    with cause 1 (no clock), state FAIL, lock never; no hang."""
    ck = Checks("osc_dead")
    b = await start(dut, f_ref=156.25e6, temp=27.0, t_start=math.inf)
    await b.run(40e-6, until=lambda b: b.out.get("cal_fail") == 1)
    t_fail = b.first("cal_fail", 1)
    t8 = 8 * WIN_CYCLES * 2 / 156.25e6
    ck.check(math.isfinite(t_fail), "no cal_fail within 40 us")
    ck.check(t_fail >= t8, f"cal_fail after {t_fail * 1e6:.1f} us, before 8 windows")
    st = await b.status()
    ck.check(st["cal_fail"] == 1 and st["cause"] == 1 and st["state"] == "FAIL", f"status {st}")
    ck.check(not any(v for _, v in b.changes["lock"]), "lock rose")
    ck.done()


@cocotb.test(**TO)
async def osc_dies_locked(dut):
    """Locked on code 7 (band override); the oscillator dies. Expected: lock falls within 1 us (the
    up samples read unclean), and the controller ends in FAIL with cause 1 (no clock) within 40 us,
    never hanging: a window that counts nothing is a failure."""
    ck = Checks("osc_dies_locked")
    b = await override_lock(dut, "osc_dies_locked")
    ck.check(b.out.get("lock") == 1, "no lock before the oscillator died")
    t_die = b.t
    b.plant.stop_oscillator()
    await b.run(t_die + 40e-6, until=lambda b: b.out.get("cal_fail") == 1)
    t_fall = b.first("lock", 0, t_die)
    ck.check(t_fall - t_die <= 1e-6, f"lock fell {(t_fall - t_die) * 1e6:.2f} us after the oscillator died")
    ck.check(b.out["cal_fail"] == 1, "no cal_fail within 40 us")
    st = await b.status()
    ck.check(st["cause"] == 1 and st["state"] == "FAIL", f"status {st}, expected FAIL with cause 1")
    ck.done()


# ------------------------------------------------------------------ loss of lock

@cocotb.test(**TO)
async def loss_auto_relock(dut):
    """Locked at 156.25 MHz on code 7; the reference steps to 150 MHz. Expected: lock falls, LOL
    sticky set, a new search (auto_relock, the reset default) locks on code 11 within 40 us."""
    ck = Checks("loss_auto_relock")
    b, ck0, _ = await calibrated_lock("loss_auto_relock", dut, 156.25e6, 27.0)
    ck.failed += ck0.failed
    t_step = b.t
    b.plant.change_ref(t_step, "run", 150e6)
    await b.run(t_step + 50e-6, until=lambda b: b.t > t_step + 1e-6 and locked_for(2e-6)(b))
    t_fall = b.first("lock", 0, t_step)
    t_rise = b.first("lock", 1, t_step)
    ck.check(math.isfinite(t_fall), "lock did not fall")
    ck.check(math.isfinite(t_rise) and t_rise - t_step <= LOCK_LIMIT,
             f"no lock within 40 us of the step ({(t_rise - t_step) * 1e6:.1f} us)")
    ck.check(b.out["band"] == 11, f"relocked on code {b.out['band']}, expected 11")
    st = await b.status()
    ck.check(st["lol"] == 1, "LOL sticky not set")
    await b.write(STATUS, 1 << 3)
    ck.check((await b.status())["lol"] == 0, "LOL not cleared by a write of 1")
    log_figure("loss_fall_us", (t_fall - t_step) * 1e6, "loss_auto_relock: reference step to lock low")
    ck.done()


@cocotb.test(**TO)
async def loss_no_relock(dut):
    """auto_relock cleared; locked on code 7, the reference steps to 150 MHz. Expected: lock falls,
    LOL set, no new search (the code stays 7), cal_fail (cause no lock) after the time-out."""
    ck = Checks("loss_no_relock")
    b, ck0, _ = await calibrated_lock("loss_no_relock", dut, 156.25e6, 27.0)
    ck.failed += ck0.failed
    await b.write(CTRL, 0b10001)                    # enable, tracking; no auto_relock
    t_step = b.t
    b.plant.change_ref(t_step, "run", 150e6)
    await b.run(t_step + 35e-6, until=lambda b: b.out.get("cal_fail") == 1)
    ck.check(math.isfinite(b.first("lock", 0, t_step)), "lock did not fall")
    ck.check(not math.isfinite(b.first("lock", 1, t_step)), "lock rose again")
    ck.check(all(v == 7 for t, v in b.changes["band"] if t >= t_step), "the code moved: a new search ran")
    st = await b.status()
    ck.check(st["lol"] == 1 and st["cal_fail"] == 1 and st["cause"] == 0, f"status {st}")
    ck.done()


# ------------------------------------------------------------------ registers

@cocotb.test(**TO)
async def registers(dut):
    """Reset values read back (CTRL 0x13, BAND_OVR 8, CP_TRIM 4, unused 0); CP_TRIM drives cp_trim;
    the band override with restart skips the search and locks on the written code (7 at 156.25 MHz;
    the band output takes only 8 then 7); BAND and ERR read the code and |error| <= 1 in lock;
    enable low turns en off and drops lock."""
    ck = Checks("registers")
    b = await start(dut, f_ref=156.25e6, temp=27.0)
    for addr, want in ((CTRL, 0x13), (BAND_OVR, 8), (CP_TRIM, 4), (6, 0), (15, 0)):
        got = await b.read(addr)
        ck.check(got == want, f"register {addr} reads {got:#x} after reset, expected {want:#x}")
    await b.write(CP_TRIM, 6)
    await b.run(b.t + 0.1e-6)
    ck.check(b.out["cp_trim"] == 6 and await b.read(CP_TRIM) == 6, f"cp_trim {b.out['cp_trim']} after writing 6")
    await b.write(CP_TRIM, 4)
    await b.write(BAND_OVR, 7)
    await b.write(CTRL, 0b11111)
    await b.run(b.t + 25e-6, until=locked_for(4e-6))
    ck.check(b.out["lock"] == 1, "no lock with the override")
    codes = [v for _, v in b.changes["band"]]
    ck.check(set(codes) <= {7, 8}, f"band took {codes}: a search ran under the override")
    ck.check(await b.read(BAND) & 0xF == 7, "BAND does not read 7")
    err = await b.read(ERR)
    err = err - 256 if err > 127 else err
    ck.check(abs(err) <= 1, f"ERR reads {err} in lock")
    st = await b.status()
    ck.check(st["state"] == "LOCKED" and st["lock"] == 1, f"status {st}")
    await b.write(CTRL, 0b10010)                    # enable low
    await b.run(b.t + 0.2e-6)
    ck.check(b.out["en"] == 0 and b.out["lock"] == 0, f"en {b.out['en']}, lock {b.out['lock']} with enable low")
    ck.check((await b.status())["state"] == "RESET", "state is not RESET with enable low")
    ck.done()


# ------------------------------------------------------------------ temperature (R12)

@cocotb.test(**TO)
async def track_runs_out(dut):
    """Locked on code 0 (target 40 MHz above its vpreset frequency, 27 C: vctrl about 1.04 V); the die
    warms by 20 K in 10 us, which pushes vctrl past 1.20 V where a higher band is needed and none
    exists. Expected: the code stays 0, BAND.track_end reads 1, lock holds (vctrl about 1.26 V, inside
    the window)."""
    tb = tables_from_env()
    f_ref = (tb.freq(0, tb.v_preset, 27.0, preset=True) + 40e6) / tb.n_div
    b, ck, _ = await calibrated_lock("track_runs_out", dut, f_ref, 27.0)
    t0 = b.t
    b.plant.set_temp([(t0, 27.0), (t0 + 10e-6, 47.0)])
    await b.run(t0 + 20e-6)
    ck.check(all(v == 0 for t, v in b.changes["band"] if t > t0), "the code moved off 0")
    band = await b.read(BAND)
    ck.check(band == 0x10, f"BAND reads {band:#x}, expected 0x10 (code 0, track_end)")
    ck.check(b.high_time("lock", t0, b.t) >= b.t - t0 - 1e-12, "lock fell")
    vc = b.vc_at(b.t)
    ck.check(tb.v_hi < vc < tb.v_window[1], f"vctrl {vc:.3f} V: not between 1.20 V and the rail")
    ck.done()


async def temp_sweep(dut, name: str, t_from: float, t_to: float, f_ref: float = 156.25e6):
    """Expected: calibrated at t_from, lock held while the temperature sweeps to t_to: lock never
    falls, no unclean lk sample, vctrl stays inside the window (0.36-1.34 V) and the tracking
    steps the code (R12), each step with the pump's boost for 128 clk cycles and no boost else."""
    b, ck, _ = await calibrated_lock(name, dut, f_ref, t_from)
    res = await sweep(b, t_from, t_to)
    ck.check(res["lock_low_us"] == 0, f"lock low for {res['lock_low_us']:.2f} us during the sweep")
    ck.check(res["unclean"] == 0, f"{res['unclean']} unclean lk samples during the sweep")
    ck.check(res["vc_min"] > b.tb.v_window[0] + 0.01 and res["vc_max"] < b.tb.v_window[1] - 0.01,
             f"vctrl {res['vc_min']:.3f}-{res['vc_max']:.3f} V during the sweep")
    ck.check(res["steps"] >= 3, f"only {res['steps']} tracking steps")
    # each tracking step raises the pump's boost at once, for TRK_BOOST = 128 clk cycles (2 x 128
    # reference cycles), and the boost is never high otherwise
    t_lock = b.first("lock", 1)
    steps_t = [t for t, _ in b.changes["band"] if t > t_lock]
    rises = [t for t, v in b.changes["boost"] if v == 1]
    falls = [t for t, v in b.changes["boost"] if v == 0 and t > t_lock]
    t_boost = 2 * 128 / f_ref
    ck.check(len(rises) == len(steps_t) and all(0 <= r - s < 4 / f_ref for r, s in zip(rises, steps_t)),
             f"boost rose at {[round(r * 1e6, 3) for r in rises]} us, the code stepped at "
             f"{[round(t * 1e6, 3) for t in steps_t]} us")
    # a boost still running when the record ends (a step in its last t_boost) has no fall yet
    open_end = len(falls) == len(rises) - 1 and rises and b.t - rises[-1] < t_boost
    ck.check((len(falls) == len(rises) or open_end)
             and all(abs(f - r - t_boost) < 2 / f_ref for r, f in zip(rises, falls)),
             f"boost high for {[round((f - r) * 1e6, 3) for r, f in zip(rises, falls)]} us, not "
             f"{t_boost * 1e6:.3f} us each")
    src = f"{name}: calibrated at {t_from:g} C, swept to {t_to:g} C at {SWEEP_RATE / 1e6:g} K/us (plant)"
    log_figure(f"{name}_held_k", res["held_k"], src + ", span with lock held and lk clean")
    log_figure(f"{name}_steps", res["steps"], src + ", tracking steps")
    log_figure(f"{name}_phase_hit_ps", res["pe_max_ps"], src + ", largest detector offset after lock")
    log_figure(f"{name}_unclean", res["unclean"], src + ", unclean lk samples")
    ck.done()


@cocotb.test(**TO)
async def temp_sweep_up(dut):
    """Calibrated at -40 C (156.25 MHz, code 10), swept to 125 C in 100 us. Expected: lock held
    over the whole 165 K, the code stepped down about six times."""
    await temp_sweep(dut, "temp_sweep_up", -40.0, 125.0)


@cocotb.test(**TO)
async def temp_sweep_down(dut):
    """Calibrated at 125 C (156.25 MHz, code 4), swept to -40 C in 100 us. Expected: lock held
    over the whole 165 K, the code stepped up about six times."""
    await temp_sweep(dut, "temp_sweep_down", 125.0, -40.0)
