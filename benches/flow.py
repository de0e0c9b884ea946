#!/usr/bin/env python3
"""The flow bench: pll_ctrl (rtl/pll_ctrl.sv) through the kit's stock OpenROAD flow, read back at the
slow and at the fast corner.

    python3 benches/flow.py           run the flow (flow/run.sh) into the run folder, then read it
    python3 benches/flow.py --read    read a flow already run in the run folder (no flow run)

The run folder is $SIGNOFF_DIR (the sign-off tool's, which runs this as a command bench with no
corners), or build/flow by hand. After the flow (fixed seed, two threads), benches/flow_read.tcl
opens the final database in one openroad session for each corner, with only that corner's Liberty
loaded: slow is ss, 100 C, 1.60 V with the kit's max-RC extraction rules, fast is ff, -40 C, 1.95 V
with its min-RC rules; the parasitics are extracted from the routed wires and flow/constraint.sdc
(5 % derate early and late) is applied. benches/flow_check.tcl runs the detailed router's checker and
the antenna check on the final database. Prints

    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
        the worst slack of every max (setup, recovery, max-delay, output) and every min (hold,
        removal, output) check at the corner
    derate_pct          the least derate the timer holds, early and late, on cell and net delays, at
                        both corners (read back from the constraints it writes)
    route_violations    the detailed router's last report, the router's checker on the final
                        database, its antenna check and the platform's KLayout DRC on the final GDS
    cells, cell_area_um2, die_area_um2, flow_minutes

each with a 'made by' line. A missing report, a line that cannot be read or a failed flow step is an
error (exit 1), never a zero.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
LIB_DIR = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RCX_DIR = "sky130A/libs.tech/openlane"
# corner: (Liberty, OpenRCX rules, words for the made-by line)
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre", "ss, 100 C, 1.60 V, max RC"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre", "ff, -40 C, 1.95 V, min RC"),
}
SUBDIR = Path("sky130hd") / "pll_ctrl" / "base"


class FlowError(RuntimeError):
    """A flow step that failed, or a report that is missing or cannot be read."""


def _text(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def _num(s: str, what: str) -> float:
    try:
        v = float(s)
    except ValueError as err:
        raise FlowError(f"{what}: {s!r} is not a number") from err
    if not math.isfinite(v):
        raise FlowError(f"{what}: {s!r} is not finite (no path timed?)")
    return v


# ---------------------------------------------------------------- report readers
def worst_slack(text: str) -> tuple:
    """(setup, hold) worst slack in ns from OpenSTA's 'report_worst_slack -max' and '-min' lines."""
    got = {}
    for side in ("max", "min"):
        m = re.findall(rf"^worst slack {side} (\S+)[ \t]*$", text, re.M)
        if len(m) != 1:
            raise FlowError(f"worst slack {side}: found {len(m)} lines, expected one")
        got[side] = _num(m[0], f"worst slack {side}")
    return got["max"], got["min"]


def drc_entries(text: str) -> int:
    """Entries of a DRC report written by the detailed router or its checker (one 'violation type:'
    line each, the rest indented); empty when clean."""
    stray = [ln for ln in text.splitlines()
             if ln.strip() and not ln.startswith(("violation type:", "\t", " "))]
    if stray:
        raise FlowError(f"DRC report: unread line {stray[0]!r}")
    return len(re.findall(r"^violation type:", text, re.M))


def router_violations(drc_rpt: str, route_log: str) -> int:
    """The detailed router's violations: the entries of its final report (5_route_drc.rpt), which
    must agree with the last 'Number of violations' of its log, a log that completed routing."""
    n_rpt = drc_entries(drc_rpt)
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise FlowError("router log: no 'Number of violations' line")
    if "Complete detail routing" not in route_log:
        raise FlowError("router log: detailed routing did not complete")
    n_log = int(counts[-1])
    if n_log != n_rpt:
        raise FlowError(f"router: its log ends at {n_log} violations, its report lists {n_rpt}")
    return n_rpt


def antenna_violations(log: str) -> int:
    """Net and pin violations from check_antennas' ANT-0002 and ANT-0001 lines."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FlowError(f"antenna check: {len(nets)} net and {len(pins)} pin count lines, expected one each")
    return int(nets[0]) + int(pins[0])


def klayout_drc_items(lyrdb: str) -> int:
    """Markers in a KLayout report database (the platform's DRC on the final GDS)."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as err:
        raise FlowError(f"KLayout DRC report is not readable XML: {err}") from err
    if root.tag != "report-database":
        raise FlowError(f"KLayout DRC report: root element {root.tag!r}, expected report-database")
    items = root.find("items")
    cats = root.find("categories")
    if items is None or cats is None or len(list(cats)) == 0:
        raise FlowError("KLayout DRC report has no rule categories or no items list (did the deck run?)")
    return len(items.findall("item"))


def derate_pct(sdc: str) -> float:
    """The least derate, in %, that the timer holds on cell and net delays, early and late, on data
    and clock paths, rising and falling, from the set_timing_derate lines of the constraints it
    wrote (applied in order, as OpenSTA does: a line with no -cell_delay, -net_delay or -cell_check
    sets both delays, one with neither -clock nor -data both paths). A delay with no global derate
    counts 0 %; derates on named cells, instances or nets are not global and are left out."""
    table = {(k, p, rf, s): 1.0 for k in ("cell_delay", "net_delay") for p in ("clock", "data")
             for rf in ("rise", "fall") for s in ("early", "late")}
    for rest in re.findall(r"^set_timing_derate\b(.*)$", sdc, re.M):
        words = rest.split()
        flags = {w[1:] for w in words if w.startswith("-") and not re.match(r"^-?[\d.]+$", w)}
        values = [w for w in words if not (w.startswith("-") and w[1:] in flags)]
        unknown = flags - {"early", "late", "rise", "fall", "clock", "data", "cell_delay", "net_delay", "cell_check"}
        sides = flags & {"early", "late"}
        if unknown or len(sides) != 1 or not values:
            raise FlowError(f"set_timing_derate line not understood: {rest.strip()!r}")
        if len(values) > 1:
            continue                    # on named objects: not global
        f = _num(values[0], "derate")
        side = next(iter(sides))
        kinds = flags & {"cell_delay", "net_delay", "cell_check"} or {"cell_delay", "net_delay"}
        paths = flags & {"clock", "data"} or {"clock", "data"}
        rfs = flags & {"rise", "fall"} or {"rise", "fall"}
        for k in kinds & {"cell_delay", "net_delay"}:
            for p in paths:
                for rf in rfs:
                    table[(k, p, rf, side)] = f
    pct = [100.0 * (1.0 - f) if key[3] == "early" else 100.0 * (f - 1.0) for key, f in table.items()]
    return max(0.0, min(pct))


PHYSICAL = ("Fill cell", "Tap cell", "Antenna cell", "Endcap cell", "Decap cell", "Tapcell")


def standard_cells(text: str) -> tuple:
    """(count, area um2) of the logic's cells from report_cell_usage: every category but the
    physical ones (fill, tap, antenna, endcap, decap); the categories must add up to its Total."""
    rows = {}
    for name, n, area in re.findall(r"^  (\S.*?)[ \t]+(\d+)[ \t]+([\d.]+)[ \t]*$", text, re.M):
        if name in rows:
            raise FlowError(f"cell usage: {name!r} twice")
        rows[name] = (int(n), _num(area, f"area of {name}"))
    if "Total" not in rows or len(rows) < 2:
        raise FlowError("cell usage: no Total line or no categories")
    total = rows.pop("Total")
    if sum(n for n, _ in rows.values()) != total[0] or abs(sum(a for _, a in rows.values()) - total[1]) > 0.05 * len(rows):
        raise FlowError("cell usage: the categories do not add up to the Total")
    logic = [v for k, v in rows.items() if k not in PHYSICAL]
    return sum(n for n, _ in logic), sum(a for _, a in logic)


def die_area(def_text: str) -> float:
    """Die area in um2 from a DEF's DIEAREA and UNITS."""
    u = re.search(r"^UNITS DISTANCE MICRONS (\d+)\s*;", def_text, re.M)
    d = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", def_text, re.M)
    if not u or not d:
        raise FlowError("DEF: no UNITS or no two-point DIEAREA")
    x0, y0, x1, y1 = (int(v) for v in d.groups())
    return (x1 - x0) * (y1 - y0) / int(u.group(1)) ** 2


def setup_findings(text: str) -> list:
    """check_setup's findings (unconstrained endpoints, unclocked registers, loops...): its lines."""
    return [ln.strip() for ln in text.splitlines() if ln.strip()]


def drv_violators(text: str) -> int:
    """Slew, capacitance and fanout violators listed by report_check_types -violators."""
    return len(re.findall(r"\(VIOLATED\)[ \t]*$", text, re.M))


# ---------------------------------------------------------------- running
def _run(cmd: list, log: Path, cwd: Path, env: dict | None = None) -> str:
    with open(log, "w") as fh:
        res = subprocess.run(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, env=env)
    out = log.read_text(errors="replace")
    if res.returncode != 0:
        tail = "\n".join(out.splitlines()[-15:])
        raise FlowError(f"{' '.join(str(c) for c in cmd[:3])} ... exited {res.returncode} (see {log}):\n{tail}")
    return out


def run_flow(run_dir: Path) -> float:
    """flow/run.sh into run_dir; returns its wall minutes (also written to flow_minutes.txt)."""
    t0 = time.time()
    _run(["sh", str(ROOT / "flow" / "run.sh"), str(run_dir)], run_dir / "flow.log", ROOT)
    minutes = (time.time() - t0) / 60
    (run_dir / "flow_minutes.txt").write_text(f"{minutes:.3f}\n")
    return minutes


def read_corner(run_dir: Path, corner: str) -> str:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    lib, rcx, _ = CORNERS[corner]
    env = dict(os.environ,
               FLOW_ODB=str(run_dir / "results" / SUBDIR / "6_final.odb"),
               FLOW_LIB=f"{pdk}/{LIB_DIR}/{lib}",
               FLOW_RCX=f"{pdk}/{RCX_DIR}/{rcx}",
               FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"),
               FLOW_CORNER=corner,
               FLOW_OUT=str(run_dir / "read"))
    for k in ("FLOW_ODB", "FLOW_LIB", "FLOW_RCX", "FLOW_SDC"):
        if not Path(env[k]).is_file():
            raise FlowError(f"missing {env[k]}")
    (run_dir / "read").mkdir(exist_ok=True)
    out = _run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2", str(HERE / "flow_read.tcl")],
               run_dir / "read" / f"{corner}.log", ROOT, env)
    if f"flow_read done {corner}" not in out:
        raise FlowError(f"benches/flow_read.tcl did not finish at {corner}")
    return out


def check_final(run_dir: Path) -> str:
    env = dict(os.environ, FLOW_ODB=str(run_dir / "results" / SUBDIR / "6_final.odb"),
               FLOW_OUT=str(run_dir / "read"))
    (run_dir / "read").mkdir(exist_ok=True)
    out = _run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "2", str(HERE / "flow_check.tcl")],
               run_dir / "read" / "check.log", ROOT, env)
    if "flow_check done" not in out:
        raise FlowError("benches/flow_check.tcl did not finish")
    return out


def read_reports(run_dir: Path) -> dict:
    """Every figure from the reports of a run folder whose flow and readings have run; a missing or
    unreadable report raises FlowError."""
    reports = run_dir / "reports" / SUBDIR
    logs = run_dir / "logs" / SUBDIR
    rd = run_dir / "read"
    fig = {}
    for corner in CORNERS:
        fig[f"setup_{corner}"], fig[f"hold_{corner}"] = worst_slack(_text(rd / f"{corner}_slack.rpt"))
        fig[f"derate_{corner}"] = derate_pct(_text(rd / f"{corner}_back.sdc"))
        fig[f"findings_{corner}"] = setup_findings(_text(rd / f"{corner}_check_setup.rpt"))
        fig[f"drv_{corner}"] = drv_violators(_text(rd / f"{corner}_drv.rpt"))
    fig["router"] = router_violations(_text(reports / "5_route_drc.rpt"), _text(logs / "5_2_route.log"))
    fig["checker"] = drc_entries(_text(rd / "final_drc.rpt"))
    fig["antenna"] = antenna_violations(_text(rd / "check.log"))
    fig["klayout"] = klayout_drc_items(_text(reports / "6_drc.lyrdb"))
    fig["cells"], fig["cell_area"] = standard_cells(_text(rd / "slow_cells.rpt"))
    fig["die"] = die_area(_text(run_dir / "results" / SUBDIR / "6_final.def"))
    fig["minutes"] = _num(_text(run_dir / "flow_minutes.txt").strip(), "flow minutes")
    return fig


def main(argv: list) -> int:
    read_only = argv == ["--read"]
    if argv and not read_only:
        raise FlowError(f"unknown arguments {argv}")
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        run_name = str(run_dir.relative_to(ROOT))
    except ValueError:
        run_name = str(run_dir)
    if not read_only:
        run_flow(run_dir)
    shutil.rmtree(run_dir / "read", ignore_errors=True)     # no report of an earlier reading is read
    for corner in CORNERS:
        read_corner(run_dir, corner)
    check_final(run_dir)
    fig = read_reports(run_dir)

    src = f"run {run_name}: ORFS sky130hd (flow/run.sh, OR_SEED 1, 2 threads), 6_final.odb"
    for corner, (lib, rcx, words) in CORNERS.items():
        made = (f"{src} in OpenSTA at {corner} ({words}; {lib}, {rcx}), flow/constraint.sdc with the "
                f"5 % derate: extracted (routed layout, OpenRCX)")
        print(f"setup_slack_{corner}_ns = {fig[f'setup_{corner}']:.4f}")
        print(f"  made by: {made}")
        print(f"hold_slack_{corner}_ns = {fig[f'hold_{corner}']:.4f}")
        print(f"  made by: {made}")
    print(f"derate_pct = {min(fig[f'derate_{c}'] for c in CORNERS):.4g}")
    print(f"  made by: {src}: set_timing_derate as the timer holds it (write_sdc) at slow "
          f"{fig['derate_slow']:.4g} %, fast {fig['derate_fast']:.4g} %, the least of cell and net "
          f"delays, early and late, data and clock")
    total = fig["router"] + fig["checker"] + fig["antenna"] + fig["klayout"]
    print(f"route_violations = {total}")
    print(f"  made by: {src}: the detailed router's last report {fig['router']}, its checker on the "
          f"final database {fig['checker']}, the antenna check {fig['antenna']}, the platform's "
          f"KLayout DRC on 6_final.gds {fig['klayout']}: routed layout")
    print(f"cells = {fig['cells']}")
    print(f"  made by: {src}: the logic's cells (no fill, tap or antenna cells)")
    print(f"cell_area_um2 = {fig['cell_area']:.1f}")
    print(f"  made by: {src}: the logic's cells' area")
    print(f"die_area_um2 = {fig['die']:.1f}")
    print(f"  made by: {src}: 6_final.def")
    print(f"flow_minutes = {fig['minutes']:.2f}")
    print(f"  made by: {src}: wall time of flow/run.sh on 2 threads"
          + (" (an earlier run, read again)" if read_only else ""))
    for corner in CORNERS:
        print(f"drv_violators_{corner} = {fig[f'drv_{corner}']}")
        print(f"  made by: {src}: report_check_types -max_slew -max_capacitance -max_fanout at {corner}")
        print(f"setup_findings_{corner} = {len(fig[f'findings_{corner}'])}")
        print(f"  made by: {src}: check_setup -verbose at {corner} (unconstrained, unclocked, loops)")
        for ln in fig[f"findings_{corner}"]:
            print(f"check_setup at {corner}: {ln}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except FlowError as err:
        print(f"bench failed: {err}", file=sys.stderr)
        sys.exit(1)
