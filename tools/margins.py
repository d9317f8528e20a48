#!/usr/bin/env python3
"""Writes doc/margins.rst: each row's margin at kw = 1 (a CI run's report) and kw = 2 (doc/wires.rst), and the shift.

    python3 tools/margins.py doc/run_w_values.csv "run W, commit 97d063a"

The kw = 1 figures are the values.csv of a whole `signoff run` (build/signoff/mdll/spec/values.csv,
copied into doc/ with the run's name); the kw = 2 figures are the row lines that `make wires` wrote
into doc/wires.rst. At each corner a row's figure is its worst over the temperatures that the row
is taken at, as signoff judges it.
"""

import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdll.limits.toml"
WIRES = ROOT / "doc" / "wires.rst"
DOC = ROOT / "doc" / "margins.rst"
CORNERS = ["tt", "ss", "ff"]
# benches that make wires does not run: the logic has no transistors, and the flow is not built
NOT_IN_WIRES = {"logic", "flow"}


def limits():
    data = tomllib.loads(LIMITS.read_text())
    return [spec for spec in data["spec"]]


def margin(spec, value):
    """Distance from the value to the nearest bound, positive when met, in the row's unit."""
    distances = []
    if "min" in spec:
        distances.append(value - spec["min"])
    if "max" in spec:
        distances.append(spec["max"] - value)
    return min(distances)


def kw1_figures(path):
    """Worst value of each row at each corner from a values.csv of a whole run."""
    found = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault((record["row"], corner), []).append(float(record["value"]))
    return found


ROW = re.compile(r"^   row (\w+), (.*)$")
VALUE = re.compile(r"^(met|missed) on the \w+: (-?[0-9.]+(?:e-?[0-9]+)?)")


def kw2_figures(path=WIRES):
    """Each row's printed verdict at each corner in doc/wires.rst: (value or None, note, commit)."""
    found, corner, bench, commit = {}, None, None, None
    for line in pathlib.Path(path).read_text().splitlines():
        title = re.match(r"^(tt|ss|ff), kw = 2$", line)
        if title:
            corner = title.group(1)
            continue
        heading = re.match(r"^``(\w+)``(?:, commit (.+))?$", line)
        if heading:
            bench, commit = heading.group(1), heading.group(2)
            continue
        row = ROW.match(line)
        if row and corner:
            name, verdict = row.groups()
            value = VALUE.match(verdict)
            if value:
                found[(name, corner)] = (float(value.group(2)), "", commit)
            else:
                failed = re.search(r"bench failed: (.*?)(?:; see |$)", verdict)
                # a bench's message may hold numpy's reprs of its numbers
                reason = re.sub(r"np\.float64\(([^)]*)\)", r"\1", failed.group(1)) if failed else ""
                note = verdict.split(":")[0] + (f" ({reason})" if reason else "")
                found[(name, corner)] = (None, note, commit)
    return found


def number(value):
    return f"{value:.6g}"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 tools/margins.py KW1_VALUES_CSV 'RUN NAME, commit HASH'")
    kw1_path, kw1_run = pathlib.Path(argv[1]).resolve(), argv[2]
    kw1, kw2 = kw1_figures(kw1_path), kw2_figures()
    commits = sorted({commit for _, _, commit in kw2.values() if commit})
    lines = [
        "Margins with doubled wire loads",
        "===============================",
        "",
        f"This file is written by ``tools/margins.py`` from {kw1_path.relative_to(ROOT)} ({kw1_run}, kw = 1)",
        f"and the row lines of doc/wires.rst (``make wires``, kw = 2, on commit {', '.join(commits) or 'none'}).",
        "A margin is the distance from the figure to the nearest bound, positive when the row is met,",
        "in the row's unit; the shift is the margin at kw = 2 less the margin at kw = 1. At each corner",
        "a row's figure is its worst over the temperatures it is taken at. The transistor benches'",
        "figures are schematic; the model bench's rows are model figures and random_jitter is an",
        "estimate. A row with no figure at kw = 2 gives signoff's reason.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - corner",
        "     - limit",
        "     - kw = 1",
        "     - margin",
        "     - kw = 2",
        "     - margin",
        "     - shift",
    ]
    for spec in limits():
        bench = spec["figure"].split(".")[0]
        if bench in NOT_IN_WIRES:
            continue
        bound = " and ".join(([f">= {spec['min']}"] if "min" in spec else []) +
                             ([f"<= {spec['max']}"] if "max" in spec else []))
        unit = spec.get("unit", "")
        name = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        for corner in spec.get("corners", CORNERS):
            values = kw1.get((spec["name"], corner))
            worst1 = min(values, key=lambda value: margin(spec, value)) if values else None
            value2, note, _ = kw2.get((spec["name"], corner), (None, "not run", None))
            margin1 = margin(spec, worst1) if worst1 is not None else None
            margin2 = margin(spec, value2) if value2 is not None else None
            shift = number(round(margin2 - margin1, 6)) if margin1 is not None and margin2 is not None else "none"
            lines += [
                f"   * - {name}",
                f"     - {corner}",
                f"     - {bound} {unit}".rstrip(),
                f"     - {number(worst1) if worst1 is not None else 'no value'}",
                f"     - {number(margin1) if margin1 is not None else 'none'}",
                f"     - {number(value2) if value2 is not None else note}",
                f"     - {number(margin2) if margin2 is not None else 'none'}",
                f"     - {shift}",
            ]
    DOC.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
