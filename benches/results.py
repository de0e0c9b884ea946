#!/usr/bin/env python3
"""Write docs/results.md from the last whole `signoff run signoff/ebepll.toml` (make results), and
the table of rows in docs/datasheet.md between its two markers.

Reads what the sign-off tool left in build/signoff/ebepll/: report.json (verdict, checks) and
spec/values.csv (each row's figure at each corner and temperature), and each command bench's run
folder under spec/BENCH/WHERE/ for its wall time (from the command line's file, written at the
start, to the command's log, written at its end). The limits come from signoff/*.toml, the open
rows from signoff/pending. It judges nothing: every verdict is the sign-off tool's. A missing or
unreadable input stops it with an error; it never writes a partial table.

The datasheet's table (`datasheet_rows`) takes each row's figure at each place from the value the
sign-off tool recorded (spec/values.csv) or, where the tool recorded none for the row (a bench that
stopped at one of the row's places voids the row's values), from what the bench printed there; a
place with neither reads "no value". The drawn stack's own configuration (build/signoff/stack) adds
its row. A row is marked open where signoff/pending lists it; the others are met only because the
run's verdict (OPEN or PASS) says that every failing item is pending.

    python3 benches/results.py [RUN_DIR] [OUT] [DATASHEET] [RUN_NAME]
        defaults: build/signoff/ebepll docs/results.md docs/datasheet.md, the run named by its
        report's time
"""

from __future__ import annotations

import csv
import json
import re
import subprocess
import sys
import tomllib
from collections import defaultdict
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ORDER = ("tt", "slow", "fast")          # the locked corners, in the specification's order
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def spec_rows() -> dict[str, dict]:
    """Every [[spec]] row of ebepll's configuration and its included limits, by name."""
    rows: dict[str, dict] = {}
    for name in ("signoff/ebepll.limits.toml", "signoff/ebepll.toml"):
        with open(ROOT / name, "rb") as fh:
            for r in tomllib.load(fh).get("spec", []):
                rows[r["name"]] = r
    return rows


def limit_text(r: dict) -> str:
    parts = []
    if "min" in r:
        parts.append(f">= {r['min']:g}")
    if "max" in r:
        parts.append(f"<= {r['max']:g}")
    unit = r.get("unit", "")
    return " and ".join(parts) + (f" {unit}" if unit else "")


def place(w: str) -> str:
    """One name for a place, whether a run folder's ("fast_temp_-40", "slow_temp_-40.0",
    "tt_sample_3") or the values' ("fast temp=-40", "tt sample 3")."""
    if "sample" in w:
        corner, _, k = w.replace("_sample_", " sample ").partition(" sample ")
        return f"{corner} sample {int(k)}"
    corner, sep, t = w.replace(" temp=", "_temp_").partition("_temp_")
    return f"{corner} temp={float(t):g}" if sep else corner


def where_key(w: str) -> tuple:
    p = place(w)
    if " sample " in p:
        corner, _, k = p.partition(" sample ")
        c = ORDER.index(corner) if corner in ORDER else len(ORDER)
        return (c, corner, 1e9 + int(k))
    corner, sep, t = p.partition(" temp=")
    c = ORDER.index(corner) if corner in ORDER else len(ORDER)
    return (c, corner, float(t) if sep else -1e9)


def wall_minutes(spec_dir: Path) -> dict[str, dict[str, float]]:
    """Minutes of each command bench's run at each place, from its run folder's files."""
    out: dict[str, dict[str, float]] = defaultdict(dict)
    for cmd in sorted(spec_dir.glob("*/*/command.log.cmd")):
        log = cmd.with_name("command.log")
        if not log.exists():
            raise SystemExit(f"{cmd.parent}: the command's log is missing")
        out[cmd.parent.parent.name][place(cmd.parent.name)] = (log.stat().st_mtime - cmd.stat().st_mtime) / 60
    return out


def printed_figures(spec_dir: Path) -> dict[str, dict[str, dict[str, str]]]:
    """Every "name = number" line that each command bench printed at each place (its command.log)."""
    out: dict[str, dict[str, dict[str, str]]] = defaultdict(lambda: defaultdict(dict))
    for log in sorted(spec_dir.glob("*/*/command.log")):
        for ln in log.read_text().splitlines():
            m = FIGURE.match(ln)
            if m:
                out[log.parent.parent.name][m.group(1)][place(log.parent.name)] = m.group(2)
    return out


# what each bench's figures rest on (the specification: every figure says whether it comes from the
# model, the schematic or an extracted layout)
BENCH_SOURCE = {
    "vco": "extracted stack (vco bench)",
    "ilfd": "extracted stack (ilfd bench)",
    "startup": "extracted stack (startup bench)",
    "chain": "transistors: extracted stack, the divider chain and bias schematic (chain bench)",
    "stack": "extracted stack alone (stack bench, signoff/stack.toml)",
    "pn": "estimate: ISF and .noise, extracted stack (pn bench)",
    "spur": "pump, detector, filter, bias as transistors (schematic); Kvco on the extracted stack (spur bench)",
    "model": "model, on tables from the extracted stack and schematic blocks (model bench)",
    "loop": "transistors: extracted stack, other cells schematic (loop bench)",
    "logic": "RTL in Icarus (logic bench)",
    "flow": "routed layout, OpenROAD sky130hd (flow bench)",
    "lockdet": "schematic (lockdet bench)",
    "vwin": "schematic (vwin bench)",
}
BEGIN = "<!-- rows: generated by benches/results.py from a whole sign-off run; do not edit by hand -->"
END = "<!-- end of rows -->"


def stack_rows() -> dict[str, dict]:
    with open(ROOT / "signoff/stack.limits.toml", "rb") as fh:
        return {r["name"]: r for r in tomllib.load(fh).get("spec", [])}


def row_places(r: dict, corners: list[str]) -> list[str]:
    """The places (corner, and temperature where the row sets `at`, or mismatch sample) where the
    row is judged; a row with samples is judged at the typical corner (or its own corners)."""
    if r.get("samples"):
        return [f"{c} sample {k}" for c in r.get("corners", corners[:1]) for k in range(1, int(r["samples"]) + 1)]
    cs = r.get("corners", corners)
    temps = (r.get("at") or {}).get("temp")
    if not temps:
        return list(cs)
    return [f"{c} temp={float(x):g}" for c in cs for x in temps]


def sample_cell(r: dict, corner: str, vals: list) -> str:
    """A mismatch row's cell: its worst sample (the larger where the row sets a max), the spread,
    and how many samples gave no value."""
    if not vals:
        return "—"
    got = [float(v) for v in vals if v is not None]
    if not got:
        return f"no value ({len(vals)} samples)"
    worst = max(got) if "max" in r else min(got)
    miss = len(vals) - len(got)
    return (f"{worst:.4g} (worst of {len(vals)} samples; {min(got):.4g} to {max(got):.4g})"
            + (f", {miss} with no value" if miss else ""))


def datasheet_rows(rows: dict, values: dict, figs: dict, pending: set, verdict: str, run_name: str,
                   corners: list[str]) -> list[str]:
    """The datasheet's table: each row, its limit, what its figure rests on, and its figure at each
    corner (both temperature ends where the row has them)."""
    ok = verdict.split()[-1] in ("OPEN", "PASS") if verdict else False
    out = [BEGIN, "",
           f"Figures from {run_name}; the verdict of that run: {verdict}. A row marked open stands in "
           "`signoff/pending` with its reason; the others are met at every place shown"
           + ("." if ok else " only if the run's verdict says so (it does not)."), "",
           "| row | limit | from | " + " | ".join(corners) + " | |",
           "|---|---|---|" + "---|" * len(corners) + "---|"]
    for name, r in rows.items():
        bench, _, fig = r["figure"].partition(".")
        cells = []
        for c in corners:
            if r.get("samples"):
                cells.append(sample_cell(r, c, [values.get(name, {}).get(w, figs.get(bench, {}).get(fig, {}).get(w))
                                                for w in row_places(r, corners) if w.split(" ")[0] == c]))
                continue
            parts = []
            for w in row_places(r, corners):
                if place(w).split(" ")[0] != c:
                    continue
                v = values.get(name, {}).get(place(w))
                if v is None:
                    v = figs.get(bench, {}).get(fig, {}).get(place(w))
                tag = place(w).partition(" temp=")[2]
                txt = f"{float(v):.4g}" if v is not None else "no value"
                parts.append(f"{txt} ({tag} °C)" if tag else txt)
            cells.append("; ".join(parts) if parts else "—")
        status = "open" if name in pending else ("met" if ok else "")
        if r.get("stretch"):
            status = "stretch (" + ("met" if ok and name not in pending else status) + ")"
        out.append(f"| {name} | {limit_text(r)} | {BENCH_SOURCE.get(bench, bench)} | " + " | ".join(cells)
                   + f" | {status} |")
    out += ["", END]
    return out


def write_datasheet(dest: Path, table: list[str]) -> None:
    """Put the table between the datasheet's markers; the rest of the page is hand-written."""
    text = dest.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise SystemExit(f"{dest}: the markers of the rows' table are not there once each, in order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    dest.write_text(head + "\n".join(table) + tail)
    print(f"wrote the rows' table of {dest}")


def main() -> int:
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/ebepll"
    dest = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "docs/results.md"
    sheet = Path(sys.argv[3]) if len(sys.argv) > 3 else ROOT / "docs/datasheet.md"
    named = sys.argv[4] if len(sys.argv) > 4 else None   # the run's own name, e.g. "run Z: .ci/run on ..."
    report = json.loads((run / "report.json").read_text())
    with open(run / "spec/values.csv", newline="") as fh:
        values = list(csv.DictReader(fh))
    if not values:
        raise SystemExit(f"{run}/spec/values.csv holds no figure")
    rows = spec_rows()
    pending = {ln.split()[0].split(":")[-1] for ln in (ROOT / "signoff/pending").read_text().splitlines()
               if ln.strip() and not ln.startswith("#") and ln.split()[0].startswith("ebepll:spec:")}
    by_row: dict[str, dict[str, str]] = defaultdict(dict)
    netlists = set()
    for v in values:
        by_row[v["row"]][place(v["where"])] = v["value"]
        netlists.add(v["netlist"])
    walls = wall_minutes(run / "spec")
    wheres = sorted({w for r in by_row.values() for w in r} | {w for b in walls.values() for w in b},
                    key=where_key)
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.strip()
    stamp = datetime.fromtimestamp((run / "report.json").stat().st_mtime, timezone.utc)
    # a drawn cell's extracted netlist is among the run's inputs (signoff/ebepll.toml's `extracted`)
    extracted = sorted(k for k in report.get("inputs", {}) if k.endswith("_pex.spice"))

    lines = [
        "# Results of the sign-off run",
        "",
        "Generated by `benches/results.py` (`make results`) from the last whole `signoff run "
        "signoff/ebepll.toml`; do not edit by hand. Every verdict is the sign-off tool's.",
        "",
        f"- the checkout it was generated in: {commit}; the run's report written {stamp:%Y-%m-%d %H:%M} UTC",
        f"- verdict: {report['verdict']} (signoff {report['version']})",
        f"- netlists: {', '.join(sorted(netlists))}, as the sign-off tool labels its rows; "
        + (f"the stack is drawn and every bench that holds it simulated its extracted netlist "
           f"({', '.join(extracted)}) beside the other cells' schematics (the tool labels such a row "
           f"schematic, after the other cells); " if extracted else "nothing here is extracted; ")
        + "rows marked model come from the model bench",
        "- a row in signoff/pending is marked open; a blank cell is a place where the row is not judged",
        "",
        "| row | limit | " + " | ".join(wheres) + " | open |",
        "|---|---|" + "---|" * len(wheres) + "---|",
    ]
    for name in sorted(by_row, key=lambda n: list(rows).index(n) if n in rows else 1e9):
        r = rows.get(name, {})
        cells = [by_row[name].get(w, "") for w in wheres]
        lines.append(f"| {name} | {limit_text(r)} | " + " | ".join(cells)
                     + f" | {'open' if name in pending else ''} |")
    lines += ["", "## Checks", "", "| check | status | seconds |", "|---|---|---|"]
    for name, c in report["checks"].items():
        lines.append(f"| {name} | {c['status']} | {c.get('seconds', '')} |")
    lines += ["", "## Wall minutes of each command bench's run in this sign-off run", "",
              "(from each run folder's command line, written at its start, to its log, written at its "
              "end; every run shared the machine's cores with the rest of the sign-off run)", "",
              "| bench | " + " | ".join(wheres) + " |", "|---|" + "---|" * len(wheres)]
    for bench in sorted(walls):
        lines.append(f"| {bench} | " + " | ".join(
            f"{walls[bench][w]:.1f}" if w in walls[bench] else "" for w in wheres) + " |")
    figs = printed_figures(run / "spec")
    lines += ["", "## Every figure each command bench printed", "",
              "(as printed, in the bench's own units; each bench's log names the run behind each figure)"]
    for bench in sorted(figs):
        places = sorted({w for f in figs[bench].values() for w in f}, key=where_key)
        lines += ["", f"### {bench}", "", "| figure | " + " | ".join(places) + " |",
                  "|---|" + "---|" * len(places)]
        for name, at in figs[bench].items():
            lines.append(f"| {name} | " + " | ".join(at.get(w, "") for w in places) + " |")
    dest.write_text("\n".join(lines) + "\n")
    print(f"wrote {dest}")
    if sheet.exists():
        stack_run = run.parent / "stack"
        all_rows = {n: r for n, r in rows.items()}
        values_by = {n: dict(v) for n, v in by_row.items()}
        figs_all = {b: {f: dict(a) for f, a in fs.items()} for b, fs in figs.items()}
        if (stack_run / "spec").is_dir():
            all_rows.update(stack_rows())
            for b, fs in printed_figures(stack_run / "spec").items():
                for f, a in fs.items():
                    figs_all.setdefault(b, {}).setdefault(f, {}).update(a)
            sv = stack_run / "spec/values.csv"
            if sv.exists():
                with open(sv, newline="") as fh:
                    for v in csv.DictReader(fh):
                        values_by.setdefault(v["row"], {})[place(v["where"])] = v["value"]
        pend_all = pending | {ln.split()[0].split(":")[-1] for ln in (ROOT / "signoff/pending").read_text()
                              .splitlines() if ln.strip() and not ln.startswith("#")
                              and ln.split()[0].startswith("stack:spec:")}
        run_name = named or (f"the whole sign-off run whose report was written {stamp:%Y-%m-%d %H:%M} UTC "
                             f"(results generated in checkout {commit})")
        write_datasheet(sheet, datasheet_rows(all_rows, values_by, figs_all, pend_all, report["verdict"], run_name,
                                              list(ORDER)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
