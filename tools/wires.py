#!/usr/bin/env python3
"""Runs every corner bench at every locked corner with doubled wire loads (kw = 2); writes doc/wires.rst."""

import argparse
import concurrent.futures
import pathlib
import subprocess
import sys

from crossings import CONFIG, rows, run_commit

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "wires"
DOC = ROOT / "doc" / "wires.rst"
CORNERS = ["tt", "ss", "ff"]
SETTINGS = ["kw=2"]
# the longest first, so that the short ones fill the cores around them; logic runs no transistors
# and spur judges no row, so neither is here
BENCHES = ["loop", "spine", "dl", "sel", "model", "div", "mux", "bbpd", "refbuf"]


def run_one(bench, corner, commit):
    folder = OUT / f"{bench}-{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder / "signoff")]
    for setting in SETTINGS:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_text(f"commit {commit}\n" + result.stdout + result.stderr)
    return bench, corner, result.returncode


def figures(text, bench):
    """The bench's printed figure lines, one per run of signoff sim ("bench corner ...: a=1, b=2")."""
    return [line.strip() for line in text.splitlines() if line.startswith(f"{bench} ") and ": " in line]


def write_doc(commit):
    lines = [
        "Doubled wire loads",
        "==================",
        "",
        "On this kit no analog block is drawn, so the layout step is the doubling of every wire load on",
        "the line and the spine. ``make wires`` (``tools/wires.py``) runs every bench that has corners at",
        "tt, ss and ff with ``signoff sim`` and ``--at kw=2``, keeps each run's output in build/wires/",
        "and writes this file. The transistor benches' figures are schematic. The model bench's rows are",
        "model figures and random_jitter is an estimate, although signoff's lines say schematic for every",
        "command bench.",
        "",
        f"Written at commit {commit}; each run names the commit that it ran on.",
        "",
        "This file is written by ``tools/wires.py`` from the outputs in build/wires/.",
        "",
    ]
    for corner in CORNERS:
        title = f"{corner}, kw = 2"
        lines += [title, "-" * len(title), ""]
        for bench in BENCHES:
            output = OUT / f"{bench}-{corner}" / "output.txt"
            if not output.is_file():
                lines += [f"``{bench}``", "", "   not run", ""]
                continue
            text = output.read_text()
            lines += [f"``{bench}``, commit {run_commit(text)}", ""]
            verdicts = rows(text) or ["no row printed: " + " / ".join(text.strip().splitlines()[-3:])]
            lines += ["   " + line for line in verdicts + figures(text, bench)] + [""]
    DOC.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--doc-only", action="store_true")
    args = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    # the record that this tool writes itself does not make the code that ran any different
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            f":!{DOC.relative_to(ROOT)}"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if dirty:
        commit += " with uncommitted changes"
    if not args.doc_only:
        jobs = [(bench, corner, commit) for bench in BENCHES for corner in CORNERS
                if (not args.bench or bench in args.bench) and (not args.corner or corner in args.corner)]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for bench, corner, code in pool.map(lambda job: run_one(*job), jobs):
                print(f"{bench} {corner}: exit {code}", flush=True)
    write_doc(commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
