#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multiplied devices.

Magic extracts a drawn transistor finger by finger and a MIM array unit by unit: the stack's layout
gives several hundred transistor instances where its schematic has about a hundred, and every
transient of the loop and the block benches pays for each one. This writes the same circuit with each
group of parallel, equal devices as one instance with m = N:

  - transistors (and varactors): the same model, gate, bulk, w and l, and the same two diffusion
    nets in either order; a finger drawn the other way round has its drain and source swapped back,
    with its ad/as and pd/ps. The group's ad, as, pd and ps are the means of its fingers, so that
    m times each is the sum: the junction area and perimeter the layout draws on each net are kept.
  - capacitors and resistors of the kit: the same model, the same nets in the same order, and the
    same parameters.
Every other line (the wiring capacitances, comments, .subckt/.ends) is copied unchanged. Nothing is
dropped and nothing is estimated: the merged netlist has the same nets, the same total device widths
and junctions, and the same capacitors.

usage: merge_fingers.py IN.spice OUT.spice
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

JUNCTION = ("ad", "as", "pd", "ps")


class MergeError(ValueError):
    """A line that looks like a device but cannot be read."""


def _join(text: str) -> list[str]:
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln)
    return lines


def _parse(line: str):
    f = line.split()
    nodes = [x for x in f[1:] if "=" not in x]
    params = {}
    for x in f[1:]:
        if "=" in x:
            k, v = x.split("=", 1)
            params[k.lower()] = v
    if len(nodes) < 2:
        raise MergeError(f"a device with fewer than two nodes: {line!r}")
    model = nodes.pop()
    return f[0], nodes, model, params


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def _num(v: str) -> float:
    """A SPICE number: 6.76552k is 6765.52 (Magic writes large junction perimeters so)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", v.strip().lower())
    if not m:
        raise MergeError(f"not a number: {v!r}")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def _is_mos(model: str) -> bool:
    m = model.lower()
    return ("fet" in m or "cap_var" in m) and "__" in m


def merge_lines(lines: list[str]) -> list[str]:
    out: list[object] = []
    groups: dict[tuple, dict] = {}
    for ln in lines:
        s = ln.strip()
        if not s or s[0] in "*." or s[0] not in "xX":
            out.append(ln)
            continue
        name, nodes, model, params = _parse(s)
        mult = _num(params.pop("m", "1"))
        if mult != int(mult) or mult < 1:
            raise MergeError(f"{name}: m = {mult} is not a whole count")
        if _is_mos(model) and len(nodes) == 4:
            d, g, src, b = nodes
            j = {k: _num(params.pop(k, "0")) for k in JUNCTION}
            if (d, src) != tuple(sorted((d, src))):
                d, src = src, d
                j = {"ad": j["as"], "as": j["ad"], "pd": j["ps"], "ps": j["pd"]}
            key = ("mos", model, d, g, src, b, tuple(sorted(params.items())))
            grp = groups.get(key)
            if grp is None:
                grp = {"name": name, "nodes": [d, g, src, b], "model": model, "params": params,
                       "n": 0, "j": {k: 0.0 for k in JUNCTION}}
                groups[key] = grp
                out.append(grp)
            grp["n"] += int(mult)
            for k in JUNCTION:
                grp["j"][k] += j[k] * mult
        else:
            key = ("dev", model, tuple(nodes), tuple(sorted(params.items())))
            grp = groups.get(key)
            if grp is None:
                grp = {"name": name, "nodes": nodes, "model": model, "params": params, "n": 0, "j": None}
                groups[key] = grp
                out.append(grp)
            grp["n"] += int(mult)
    text = []
    for item in out:
        if isinstance(item, str):
            text.append(item)
            continue
        words = [item["name"], *item["nodes"], item["model"]]
        if item["j"] is not None:
            words += [f"{k}={item['j'][k] / item['n']:.9g}" for k in JUNCTION]
        words += [f"{k}={v}" for k, v in item["params"].items()]
        if item["n"] > 1:
            words.append(f"m={item['n']}")
        text.append(" ".join(words))
    return text


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    src, dst = Path(argv[1]), Path(argv[2])
    lines = _join(src.read_text())
    if not any(ln.lower().startswith(".subckt") for ln in lines):
        raise MergeError(f"{src}: no .subckt")
    merged = merge_lines(lines)
    n_in = sum(1 for ln in lines if ln[:1] in "xX")
    n_out = sum(1 for ln in merged if ln[:1] in "xX")
    header = [f"* {dst.name}: generated by layout/merge_fingers.py from {src.name} "
              f"({n_in} devices merged into {n_out}; nets and capacitors unchanged)"]
    dst.write_text("\n".join(header + merged) + "\n")
    print(f"{src} -> {dst}: {n_in} devices -> {n_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
