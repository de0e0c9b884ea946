#!/usr/bin/env python3
"""Crossing corners of every block bench, outside CI (`make crossings`).

Runs each deck bench of benches/crossings/crossings.toml at tt and at every crossing corner, one
`signoff sim` a bench and corner, at most two at a time (one ngspice thread each), and writes
docs/crossings.md: for every row of the configuration, each corner's value and whether it was met,
with the run's commit, date and netlist, and each run's wall time.

signoff judges every row (its printed 'row NAME, met|missed ...' lines); this script gathers the
verdicts and the values (spec/values.csv of each run), checks that the two agree with the row's
limits, and lays them out. A bench that does not run, a row with no value, an unread line or a
verdict that disagrees with the printed value stops the script with a non-zero exit: a check that
cannot run is never a pass. A row missed at a corner is a result: it is written to the table and
to the list of misses, and the script exits 0 once every run gave all of its rows.

    python3 benches/crossings/run.py                     tt and the four crossings, every bench
    python3 benches/crossings/run.py --corners slow,fast --benches cml2cmos --doc build/x.md
"""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import time
import tomllib

CONFIG = "benches/crossings/crossings.toml"
DOC = "docs/crossings.md"
OUT = "build/crossings"
# the reference column and the crossings of the project's corner issue; the locked slow and fast
# corners are in the configuration too, and run only when asked for (--corners)
REFERENCE = ["tt"]
CROSSINGS = ["slow_cold", "fast_hot_lv", "ss_rc_low", "ff_rc_high"]
JOBS = 2

# figures printed beside the rows for information: no row reads them and nothing is judged on them
# (the bias block's currents follow 1/R by design; the others show what moved at a corner)
INFO = {
    "cml_div2": ["i_hi_ma", "i_lo_ma", "swing_hi_v"],
    "cml2cmos": ["i_c2c_ma"],
    "pfd": ["transfer_dev_ps", "i_pfd_ua"],
    "cpump": ["trim_step_pct", "q_net_fc_0p35", "q_net_fc_0p85", "q_net_fc_1p35",
              "preset_settle_ns_from_0p35", "preset_settle_ns_from_1p35"],
    "vwin": ["i_en_low_na", "shift_ripple_mv"],
    "bias": ["i_cp_ua", "i_div_hi_ua", "i_div_lo_ua", "i_c2c_ua", "i_buf_ua", "i_vco_ua", "r1_kohm",
             "vpreset", "vvar", "va"],
    "outbuf": ["i_buf_ma"],
    "stack": ["f_osc_ghz", "i_stack_ma", "iq_phase_deg", "swing_div_vppd"],
}

# a line a deck prints for a figure: "name = number" (signoff reads the same lines)
PRINTED = re.compile(r"^(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*=\s*(?P<value>[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# one verdict line of `signoff sim`: "row NAME, STATUS: ..." (STATUS never holds a colon)
ROW_LINE = re.compile(r"^row (?P<name>[A-Za-z0-9_.-]+), (?P<status>[^:]+):")


class CrossingError(Exception):
    """A run, a file or a line the table cannot be built from."""


def load_config(path):
    """Corners, benches and rows of a crossings configuration.

    Returns (corners, benches, rows): corners a dict name -> corner table, benches a list of bench
    names in the file's order, rows a list of dicts with name, bench, figure, min, max, unit, about.
    """
    try:
        with open(path, "rb") as f:
            cfg = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CrossingError(f"{path}: {e}") from e
    corners = {c["name"]: c for c in cfg.get("corner", [])}
    benches = [b["name"] for b in cfg.get("bench", [])]
    if not corners or not benches:
        raise CrossingError(f"{path}: no corner or no bench")
    rows = []
    for s in cfg.get("spec", []):
        bench, _, fig = s["figure"].partition(".")
        if bench not in benches or not fig:
            raise CrossingError(f"{path}: row {s['name']} reads {s['figure']}, not a bench's figure")
        if "min" not in s and "max" not in s:
            raise CrossingError(f"{path}: row {s['name']} has no limit")
        npoints = 1
        for v in s.get("at", {}).values():
            npoints *= len(v) if isinstance(v, list) else 1
        rows.append({"name": s["name"], "bench": bench, "figure": fig,
                     "min": s.get("min"), "max": s.get("max"),
                     "unit": s.get("unit", ""), "about": s.get("about", ""), "npoints": npoints})
    return corners, benches, rows


def parse_verdicts(text):
    """signoff sim's row lines: dict row name -> status ('met ...', 'missed ...', 'not measured')."""
    out = {}
    for line in text.splitlines():
        m = ROW_LINE.match(line)
        if m:
            name = m.group("name")
            if name in out:
                raise CrossingError(f"row {name} printed twice")
            out[name] = m.group("status").strip()
    return out


def point_label(text):
    """A row's sweep point as values.csv writes it ('fin=2350000000.0') in short form ('fin=2.35e+09')."""
    out = []
    for item in text.split():
        k, eq, v = item.partition("=")
        if not eq or not k:
            raise CrossingError(f"values.csv: sweep point {text!r}")
        try:
            out.append(f"{k}={float(v):g}")
        except ValueError:
            out.append(item)
    return " ".join(out)


def parse_values(text, corner):
    """spec/values.csv of one run: dict (row name, sweep point) -> value at `corner`.

    The point is '' for a row with no `at`, else its parameters as point_label writes them.
    """
    rd = csv.DictReader(text.splitlines())
    if rd.fieldnames is None or not {"row", "where", "value"} <= set(rd.fieldnames):
        raise CrossingError("values.csv: no header 'row,where,value'")
    out = {}
    for r in rd:
        where = r["where"] or ""
        head, _, rest = where.partition(" ")
        if head != corner:
            raise CrossingError(f"values.csv: row {r['row']} at {where}, not {corner}")
        try:
            v = float(r["value"])
        except (TypeError, ValueError) as e:
            raise CrossingError(f"values.csv: row {r['row']}: value {r['value']!r}") from e
        if not math.isfinite(v):
            raise CrossingError(f"values.csv: row {r['row']}: value {r['value']}")
        key = (r["row"], point_label(rest) if rest.strip() else "")
        if key in out:
            raise CrossingError(f"values.csv: row {r['row']} twice at {where}")
        out[key] = v
    return out


def parse_printed(text, names):
    """Figures a deck printed as 'name = number': dict name -> value, for the names asked for.

    A name printed more than once (a deck's loop) or not at all is left out: these figures are
    information beside the rows, never a verdict.
    """
    seen = {}
    for line in text.splitlines():
        m = PRINTED.match(line.strip())
        if m and m.group("name") in names:
            seen.setdefault(m.group("name"), []).append(float(m.group("value")))
    return {k: v[0] for k, v in seen.items() if len(v) == 1}


def within(row, value):
    """True when value lies inside the row's limits (both ends included)."""
    if row["min"] is not None and value < row["min"]:
        return False
    if row["max"] is not None and value > row["max"]:
        return False
    return True


def judge(rows, verdicts, values):
    """Each row's (value, met) at one corner and each of its sweep points, from signoff's verdicts
    and values: dict (row name, point) -> (value, met).

    signoff prints one verdict a row (met only when every point is met). Raises CrossingError when
    a row has no verdict, a verdict other than met or missed, fewer or more values than its points,
    or a verdict that disagrees with its values and limits.
    """
    out = {}
    for row in rows:
        name = row["name"]
        if name not in verdicts:
            raise CrossingError(f"row {name}: no verdict printed")
        status = verdicts[name]
        if status.startswith("met"):
            met = True
        elif status.startswith("missed"):
            met = False
        else:
            raise CrossingError(f"row {name}: {status}")
        mine = {p: v for (r, p), v in values.items() if r == name}
        if len(mine) != row.get("npoints", 1):
            raise CrossingError(f"row {name}: {status}, but {len(mine)} values in values.csv "
                                f"for {row.get('npoints', 1)} points")
        each = {p: within(row, v) for p, v in mine.items()}
        if all(each.values()) != met:
            raise CrossingError(f"row {name}: verdict '{status}' against values {mine} "
                                f"and limits {row['min']}..{row['max']}")
        for p, v in mine.items():
            out[(name, p)] = (v, each[p])
    return out


def run_one(config, bench, corner, out, rows):
    """One `signoff sim` of a bench at a corner; returns a result dict (error set on failure)."""
    folder = os.path.join(out, f"{bench}.{corner}")
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", folder]
    t0 = time.monotonic()
    p = subprocess.run(cmd, capture_output=True, text=True)
    wall = time.monotonic() - t0
    res = {"bench": bench, "corner": corner, "wall_s": wall, "rc": p.returncode,
           "error": None, "judged": {}, "info": {}}
    log = os.path.join(out, f"{bench}.{corner}.log")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    try:
        # 0: every row met; 1: a row missed or not measured; anything else: the run itself failed
        if p.returncode not in (0, 1):
            raise CrossingError(f"signoff sim exited {p.returncode}")
        verdicts = parse_verdicts(p.stdout)
        vpath = os.path.join(folder, "spec", "values.csv")
        try:
            with open(vpath) as f:
                vtext = f.read()
        except OSError as e:
            raise CrossingError(f"{vpath}: {e}") from e
        res["judged"] = judge(rows, verdicts, parse_values(vtext, corner))
        rlog = os.path.join(folder, "spec", bench, corner, "run.log")
        try:
            with open(rlog) as f:
                res["info"] = parse_printed(f.read(), INFO.get(bench, []))
        except OSError:
            res["info"] = {}
        if p.returncode == 0 and not all(m for _, m in res["judged"].values()):
            raise CrossingError("signoff sim exited 0 with a row missed")
        if p.returncode == 1 and all(m for _, m in res["judged"].values()):
            raise CrossingError("signoff sim exited 1 with every row met")
    except CrossingError as e:
        res["error"] = f"{e} (log: {log})"
    return res


def fmt(v):
    """A value as the table prints it: four significant digits, no exponent for usual ranges."""
    if v == 0:
        return "0"
    a = abs(v)
    if 1e-3 <= a < 1e5:
        d = max(0, 3 - int(math.floor(math.log10(a))))
        return f"{v:.{d}f}"
    return f"{v:.3e}"


def criterion(row):
    u = f" {row['unit']}" if row["unit"] else ""
    lo, hi = row["min"], row["max"]
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}{u}"
    if lo is not None:
        return f"at least {fmt(lo)}{u}"
    return f"at most {fmt(hi)}{u}"


def git(*args):
    p = subprocess.run(["git", *args], capture_output=True, text=True)
    if p.returncode != 0:
        raise CrossingError(f"git {' '.join(args)}: {p.stderr.strip()}")
    return p.stdout.strip()


def tool_version(cmd, word):
    """The first line of a tool's version text that names `word`."""
    p = subprocess.run(cmd, capture_output=True, text=True)
    for line in (p.stdout + p.stderr).splitlines():
        if word in line:
            return line.strip(" *")
    raise CrossingError(f"{' '.join(cmd)}: no version line naming {word}")


def write_doc(path, config, corners, benches, rows, results, run_info):
    cols = run_info["corners"]
    by = {(r["bench"], r["corner"]): r for r in results}
    L = []
    L.append("# Crossing corners of the block benches")
    L.append("")
    L.append("Generated by `benches/crossings/run.py` (`make crossings`); do not edit by hand. Each")
    L.append("block's own deck bench ran at the typical corner and at the corners that cross the locked")
    L.append(f"ones, and each figure is judged by the rows of `{config}` (what each block promises its")
    L.append("neighbours, from `docs/blocks.md` and the cell's header). `signoff sim` gave every verdict.")
    L.append("")
    L.append("## The run")
    L.append("")
    L.append(f"- commit: {run_info['commit']}{run_info['dirty']}")
    L.append(f"- date: {run_info['date']}")
    L.append("- netlist: schematic (the hand-written cells of `design/`, junction areas and estimated")
    L.append("  wire loads; nothing extracted)")
    L.append(f"- tools: {run_info['signoff']}; {run_info['ngspice']}")
    L.append(f"- {JOBS} runs at a time, one ngspice thread each; whole run {run_info['wall_min']:.1f} min")
    left = [b for b in benches if b not in run_info["benches"] and any(r["bench"] == b for r in rows)]
    if left:
        L.append(f"- not run in this run, so their rows are not in the tables: {', '.join(left)}"
                 + (f" ({run_info['left_reason']})" if run_info.get("left_reason") else ""))
    L.append("")
    L.append("| corner | process | vdd (V) | temp (°C) | res, cap | coil_q |")
    L.append("|---|---|---|---|---|---|")
    for c in cols:
        k = corners[c]
        rc = f"{k.get('res', 'typical')}, {k.get('cap', 'typical')}"
        q = k.get("params", {}).get("coil_q", "")
        L.append(f"| {c} | {k['process']} | {k['vdd']} | {k['temp']} | {rc} | {q} |")
    L.append("")
    L.append("## Figures")
    L.append("")
    L.append("A value in bold with `(missed)` is outside its criterion at that corner; `no run` means")
    L.append("the bench did not give the row (the run failed; see the list below).")
    L.append("")
    L.append("| block | figure | criterion | " + " | ".join(cols) + " | met at all |")
    L.append("|---|---|---|" + "---|" * len(cols) + "---|")
    misses = []
    for row in rows:
        if row["bench"] not in run_info["benches"]:
            continue
        # the row's sweep points, in the order the runs gave them
        points = []
        for c in cols:
            r = by.get((row["bench"], c))
            for (n, p) in (r["judged"] if r and not r["error"] else {}):
                if n == row["name"] and p not in points:
                    points.append(p)
        for p in points or [""]:
            cells = []
            allmet = True
            for c in cols:
                r = by.get((row["bench"], c))
                if r is None or r["error"] or (row["name"], p) not in r["judged"]:
                    cells.append("no run")
                    allmet = False
                    continue
                v, met = r["judged"][(row["name"], p)]
                if met:
                    cells.append(fmt(v))
                else:
                    cells.append(f"**{fmt(v)} (missed)**")
                    allmet = False
                    misses.append((row, p, c, v))
            at = f" at {p}" if p else ""
            L.append(f"| {row['bench']} | `{row['figure']}`{at} ({row['about']}) | {criterion(row)} | "
                     + " | ".join(cells) + f" | {'yes' if allmet else 'no'} |")
    L.append("")
    L.append("## Other figures, for information")
    L.append("")
    L.append("Printed by the same runs; no row reads them. The bias block's currents follow 1/R by")
    L.append("design (design review R2): its promise is Icp·R1, judged above.")
    L.append("")
    L.append("| block | figure | " + " | ".join(cols) + " |")
    L.append("|---|---|" + "---|" * len(cols))
    for b in run_info["benches"]:
        for name in INFO.get(b, []):
            cells = []
            for c in cols:
                r = by.get((b, c))
                v = r["info"].get(name) if r and not r["error"] else None
                cells.append("—" if v is None else fmt(v))
            L.append(f"| {b} | `{name}` | " + " | ".join(cells) + " |")
    L.append("")
    L.append("## Misses")
    L.append("")
    if not misses:
        L.append("None: every row was met at every corner run.")
    for row, p, c, v in misses:
        note = f"docs/notes/crossings-{row['bench']}.md"
        where = f"; see `{note}`" if os.path.exists(note) else ""
        at = f" ({p})" if p else ""
        L.append(f"- {row['name']} at {c}{at}: `{row['bench']}.{row['figure']}` = {fmt(v)}, "
                 f"criterion {criterion(row)}{where}")
    L.append("")
    L.append("## Runs that failed")
    L.append("")
    failed = [r for r in results if r["error"]]
    if not failed:
        L.append("None.")
    for r in failed:
        L.append(f"- {r['bench']} at {r['corner']}: {r['error']}")
    L.append("")
    L.append("## Wall time of each run (s)")
    L.append("")
    L.append("`signoff sim` of one bench at one corner, two runs sharing the machine at a time.")
    L.append("")
    L.append("| bench | " + " | ".join(cols) + " |")
    L.append("|---|" + "---|" * len(cols))
    for b in run_info["benches"]:
        cells = []
        for c in cols:
            r = by.get((b, c))
            cells.append(f"{r['wall_s']:.0f}" if r else "not run")
        L.append(f"| {b} | " + " | ".join(cells) + " |")
    L.append("")
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as f:
        f.write("\n".join(L))
    return misses


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--config", default=CONFIG)
    ap.add_argument("--corners", default=",".join(REFERENCE + CROSSINGS),
                    help="corners, with commas (default: tt and the four crossings)")
    ap.add_argument("--benches", default="",
                    help="benches, with commas (default: every bench that a row reads)")
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--left-reason", default="",
                    help="why benches with rows were left out of --benches, for the doc")
    ap.add_argument("--doc", default=DOC)
    args = ap.parse_args(argv)
    try:
        corners, benches, rows = load_config(args.config)
        cols = [c for c in args.corners.split(",") if c]
        for c in cols:
            if c not in corners:
                raise CrossingError(f"corner {c} is not in {args.config}")
        # by default every bench that a row reads (a probe with no row is run by hand)
        chosen = [b for b in args.benches.split(",") if b] or \
            [b for b in benches if any(r["bench"] == b for r in rows)]
        for b in chosen:
            if b not in benches:
                raise CrossingError(f"bench {b} is not in {args.config}")
        for b in chosen:
            if not any(r["bench"] == b for r in rows):
                raise CrossingError(f"bench {b} has no row in {args.config}")
        commit = git("rev-parse", "--short=12", "HEAD")
        dirty = git("status", "--porcelain", "--", "design", "benches")
        info = {"commit": commit,
                "dirty": " (with uncommitted changes in design/ or benches/)" if dirty else "",
                "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
                "signoff": tool_version(["signoff", "--version"], "signoff"),
                "ngspice": tool_version(["ngspice", "-v"], "ngspice"),
                "corners": cols, "benches": chosen, "left_reason": args.left_reason}
    except CrossingError as e:
        print(f"crossings: {e}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    # the config's order is longest first: the short benches fill in at the end
    jobs = [(b, c) for b in chosen for c in cols]
    t0 = time.monotonic()
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futs = [pool.submit(run_one, args.config, b, c, args.out,
                            [r for r in rows if r["bench"] == b]) for b, c in jobs]
        for fut in concurrent.futures.as_completed(futs):
            r = fut.result()
            results.append(r)
            state = "FAILED: " + r["error"] if r["error"] else \
                f"{sum(m for _, m in r['judged'].values())} of {len(r['judged'])} figures met"
            print(f"{r['bench']} at {r['corner']}: {r['wall_s']:.0f} s, {state}", flush=True)
    info["wall_min"] = (time.monotonic() - t0) / 60
    misses = write_doc(args.doc, args.config, corners, benches, rows, results, info)
    failed = [r for r in results if r["error"]]
    print(f"crossings: {len(results)} runs in {info['wall_min']:.1f} min, {len(failed)} failed, "
          f"{len(misses)} misses; written {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
