"""The transistor pass's release placement (benches/pll.py, release_control) on a stand-in deck:
pulse sources in place of the feedback and the reference buffer, the same control lines as the loop
deck. The feedback's phase is set so that its last edge before the hold's end falls anywhere in its
period, among them the phase that stopped the old two-pass bench ("the feedback stopped during the
hold", docs/notes/loop-hold-phase.md: its last edge at 203.9 ns). ngspice must be on the machine: a
missing one fails these cases."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import pll  # noqa: E402
from measure import clock, read_wrdata  # noqa: E402

TREF = 1 / 156.25e6
T_FB = 32 / 5.0011e9              # a free-running feedback a little fast
VDD = 1.8
T_HOLD = 200e-9
STEP = 100e-12
LENGTH = 30e-9
D_BUF = 150e-12                   # the stand-in buffer's delay (an RC of 1 kOhm, 100 fF: ~0.7 tau + edge)

DECK = """* stand-in of the loop deck for the release placement: fb a pulse train, ref_in an RC behind the
* reference pulse, pfd_en a pulse, the control lines of benches/pll.py's release_control
Vfb fb 0 pulse(0 {vdd} {fb0:.6e} 50p 50p {fbw:.6e} {tfb:.9e})
Vref r0 0 pulse(0 {vdd} 0 80p 80p {refw:.6e} {tref:.9e})
Rbuf r0 ref_in 1k
Cbuf ref_in 0 100f
Vpfden pfd_en 0 pulse(0 {vdd} 1 100p 100p 1 2)
.tran 4p {tmax:.6e} 0 4p
.control
set wr_vecnames
set wr_singlescale
{ctl}
wrdata out.txt v(fb) v(ref_in) v(pfd_en)
.endc
.end
"""


def _run(tmp_path: Path, fb_last_target: float) -> tuple[dict, dict, float]:
    t_stop = pll.hold_stop(T_HOLD, TREF)
    # place the feedback's edges so that one falls at fb_last_target (crossing at the edge's middle)
    fb0 = (fb_last_target - 25e-12) % T_FB
    ctl = pll.release_control(t_stop=t_stop, tref=TREF, t_fb_nom=TREF, vdd=VDD, step=STEP, length=LENGTH)
    text = DECK.format(vdd=VDD, fb0=fb0, fbw=T_FB / 2 - 50e-12, tfb=T_FB, refw=TREF / 2 - 80e-12, tref=TREF,
                       tmax=t_stop + 3 * TREF + LENGTH, ctl=ctl)
    (tmp_path / "standin.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine: the release placement cannot be checked")
    res = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    out = res.stdout + res.stderr
    assert res.returncode == 0, out[-2000:]
    assert not re.search(r"no such vector|simulation\(s\) aborted|timestep too small", out, re.I), out[-2000:]
    rel = pll.release_figures(out)
    w = read_wrdata(tmp_path / "out.txt", ["v(fb)", "v(ref_in)", "v(pfd_en)"])
    return rel, w, t_stop


# the last feedback edge before the hold's end: just before it, a ns before it (the release would
# fall right at the stop), a period before it, and the failing run's phase (edge at 203.9 ns, the
# next one 6.4 ns later: the old hold, ending at 208 ns, held one edge after 199 ns)
@pytest.mark.parametrize("fb_last", [203.9e-9, 203.15e-9, 202.25e-9, 202.1e-9, 197.0e-9])
def test_release_is_placed_on_the_feedback_at_any_phase(tmp_path, fb_last):
    rel, w, t_stop = _run(tmp_path, fb_last)
    t = w["time"]
    half = VDD / 2
    fb = clock.crossings(t, w["v(fb)"], half, "rise")
    ref = clock.crossings(t, w["v(ref_in)"], half, "rise")
    en = clock.crossings(t, w["v(pfd_en)"], half, "rise")
    # the period and the last edge as measured
    assert rel["t_fb"] == pytest.approx(T_FB, abs=0.05e-12)
    assert rel["fb_last"] == pytest.approx(fb[fb <= t_stop][-1], abs=0.5e-12)
    # the release: after the stop, 1 ns after a feedback edge that is really there
    assert rel["t_rel"] > t_stop
    fb_rel = fb[np.argmin(np.abs(fb - (rel["t_rel"] - 1e-9)))]
    assert fb_rel == pytest.approx(rel["t_rel"] - 1e-9, abs=1e-12)
    assert en.size == 1 and en[0] == pytest.approx(rel["t_rel"], abs=60e-12)
    # the reference's first edge after the stop leads the feedback's next edge by the step
    # (feedback late), and no reference edge falls between the stop and it
    r_after = ref[ref > t_stop]
    fb_next = fb[fb > rel["t_rel"]][0]
    assert fb_next - r_after[0] == pytest.approx(STEP, abs=3e-12)
    assert r_after[0] > rel["t_rel"]
    assert rel["d_buf"] == pytest.approx(ref[0] - 0.0, abs=1e-12)
    # the run ends at the length fixed before it
    assert t[-1] == pytest.approx(rel["t_rel"] + LENGTH, abs=10e-12)


def test_hold_stop_lies_where_the_reference_is_low():
    for t_hold in (100e-9, 200e-9, 203.2e-9, 203.3e-9):
        ts = pll.hold_stop(t_hold, TREF)
        assert ts >= t_hold - 1e-15 and ts < t_hold + TREF
        assert (ts / TREF) % 1.0 == pytest.approx(0.75, abs=1e-6)


def test_release_figures_refuse_a_stopped_feedback():
    out = "\n".join(f"release_{n} = 1e-9" for n in
                    ("fb_last", "t_fb", "ref_last", "d_buf", "t_rel", "fb_next", "ref_src", "t_end"))
    with pytest.raises(pll.BenchError):
        pll.release_figures(out + "\nrelease_n = 1\n")
    with pytest.raises(pll.BenchError):
        pll.release_figures(out)          # release_n missing


def test_window_read_at_the_stop_and_state_written_at_the_release(tmp_path):
    """The loop bench's form: the main stretch's length is read at the stop from a file the bench
    writes later (the run waits for it), and the state at the release is written for the settling
    run while the pass goes on."""
    import threading
    import time
    fb_last = 202.1e-9
    t_stop = pll.hold_stop(T_HOLD, TREF)
    fb0 = (fb_last - 25e-12) % T_FB
    pll.wait_script(tmp_path / "wait.sh", "win.raw", tries=400, pause_s=0.05)
    ctl = pll.release_control(t_stop=t_stop, tref=TREF, t_fb_nom=TREF, vdd=VDD, step=STEP,
                              period_from=t_stop - 40e-9, window_file="win.raw", wait_script="wait.sh",
                              state="rel_state", state_vectors=("v(fb)", "v(ref_in)"))
    text = DECK.format(vdd=VDD, fb0=fb0, fbw=T_FB / 2 - 50e-12, tfb=T_FB, refw=TREF / 2 - 80e-12, tref=TREF,
                       tmax=t_stop + 3 * TREF + 2e-6, ctl=ctl)
    (tmp_path / "standin.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset numdgt=10\n")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on this machine: the release placement cannot be checked")
    # the window arrives a second after the run starts, when the run waits at its stop
    writer = threading.Timer(1.0, pll.write_window, (tmp_path / "win.raw", LENGTH))
    t0 = time.time()
    writer.start()
    res = subprocess.run(["ngspice", "-b", "standin.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    writer.join()
    out = res.stdout + res.stderr
    assert res.returncode == 0, out[-2000:]
    assert time.time() - t0 >= 1.0
    rel = pll.release_figures(out)
    w = read_wrdata(tmp_path / "out.txt", ["v(fb)", "v(ref_in)", "v(pfd_en)"])
    # the run ends at the length read from the file
    assert w["time"][-1] == pytest.approx(rel["t_rel"] + LENGTH, abs=10e-12)
    # the state at the release: the same figures, and the vectors up to the release, no further
    assert pll.release_figures((tmp_path / "rel_state.rel").read_text()) == rel
    ws = read_wrdata(tmp_path / "rel_state.txt", ["v(fb)", "v(ref_in)"])
    assert rel["t_rel"] <= ws["time"][-1] < rel["t_rel"] + 10e-12
    n = ws["time"].size
    assert np.allclose(ws["v(fb)"], w["v(fb)"][:n]) and np.allclose(ws["time"], w["time"][:n])
    assert not (tmp_path / "rel_state.part.txt").exists() and not (tmp_path / "rel_state.rel.part").exists()


def test_window_file_and_release_control_refuse_nonsense(tmp_path):
    with pytest.raises(pll.BenchError):
        pll.write_window(tmp_path / "w.raw", -1e-9)
    with pytest.raises(pll.BenchError):
        pll.write_window(tmp_path / "w.raw", float("nan"))
    assert not (tmp_path / "w.raw").exists()
    with pytest.raises(pll.BenchError):          # both a length and a window file
        pll.release_control(t_stop=1e-7, tref=TREF, t_fb_nom=TREF, vdd=VDD, step=STEP, length=1e-8,
                            window_file="w.raw", wait_script="w.sh")
    with pytest.raises(pll.BenchError):          # neither
        pll.release_control(t_stop=1e-7, tref=TREF, t_fb_nom=TREF, vdd=VDD, step=STEP)
