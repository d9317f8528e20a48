#!/usr/bin/env python3
"""Runs each block's shortest bench, the model bench and the loop at the range crossings; writes doc/crossings.rst."""

import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/mdll.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.rst"

# crossing name, locked corner, --at settings
CROSSINGS = [
    ("slow_cold", "ss", ["temp=0"]),
    ("fast_hot_low_supply", "ff", ["temp=105", "vdd=0.665"]),
    ("slow_passives_low", "ss", ["kr=0.85", "kc=0.85"]),
    ("fast_passives_high", "ff", ["kr=1.15", "kc=1.15"]),
]

# block, the shortest bench that judges its rows
BENCHES = [
    ("refbuf", "refbuf"),
    ("nandmux", "mux"),
    ("bbpd", "bbpd"),
    ("div8sel", "div"),
    ("sci_stage, finedrv, fbtap", "dl"),
    ("outdrv, spine_seg", "spine"),
    ("div8sel's select window", "sel"),
    ("the model, fitted at the crossing", "model"),
    ("the whole loop on transistors", "loop"),
]
# the longest first, so that the short ones fill the cores around them
ORDER = ["loop", "spine", "sel", "dl", "model", "div", "mux", "bbpd", "refbuf"]


def run_one(bench, crossing, corner, settings, commit):
    folder = OUT / f"{bench}-{crossing}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder / "signoff")]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "output.txt").write_text(f"commit {commit}\n" + result.stdout + result.stderr)
    return bench, crossing, result.returncode


def run_commit(text):
    """The commit that an output was run on, from its first line."""
    first = text.splitlines()[0] if text else ""
    return first[len("commit "):] if first.startswith("commit ") else "not recorded"


def rows(text):
    """The row verdicts that signoff sim printed, one per line."""
    return [line.strip() for line in text.splitlines() if line.startswith("row ")]


def verdicts_of(output):
    verdicts = rows(output.read_text())
    if not verdicts:
        tail = output.read_text().strip().splitlines()[-3:]
        verdicts = ["no row printed: " + " / ".join(tail)]
    return verdicts


def write_doc(commit):
    lines = [
        "Range crossings",
        "===============",
        "",
        "Each block's shortest bench, the model bench and the loop were run outside CI at the crossings",
        "of the specification's ranges, with ``signoff sim`` and ``--at`` on a locked corner (``make",
        "crossings``, which runs ``tools/crossings.py``). The transistor benches' figures are schematic.",
        "The model bench's rows (cold_lock, relock, half_period_refloss, random_jitter, loop_bandwidth)",
        "are model figures and random_jitter is an estimate from .noise and simulated sensitivities,",
        "although signoff's lines say schematic for every command bench.",
        "",
        f"Written at commit {commit}; each bench names the commit that it ran on. An earlier run kept",
        "beside a rerun is either a failure that a later commit mended or a run that timed out while it",
        "ran at low priority beside a whole sign-off run; its lines say which.",
        "",
        "This file is written by ``tools/crossings.py`` from the outputs in build/crossings/.",
        "",
    ]
    for crossing, corner, settings in CROSSINGS:
        title = f"{crossing.replace('_', ' ')} ({corner}, {', '.join(settings)})"
        lines += [title, "-" * len(title), ""]
        for block, bench in BENCHES:
            output = OUT / f"{bench}-{crossing}" / "output.txt"
            if not output.is_file():
                lines += [f"``{bench}`` ({block})", "", "   not run", ""]
                continue
            lines += [f"``{bench}`` ({block}), commit {run_commit(output.read_text())}", ""]
            lines += ["   " + verdict for verdict in verdicts_of(output)] + [""]
            # a run that a later commit mended is kept beside it as output-COMMIT.txt
            for earlier in sorted(output.parent.glob("output-*.txt")):
                lines += [f"   Earlier, on commit {run_commit(earlier.read_text())}:", ""]
                lines += ["   " + verdict for verdict in verdicts_of(earlier)] + [""]
    DOC.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--crossing", action="append", help="only these crossings")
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
        jobs = [(bench, crossing, corner, settings, commit) for bench in ORDER
                for crossing, corner, settings in CROSSINGS
                if (not args.bench or bench in args.bench) and (not args.crossing or crossing in args.crossing)]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for bench, crossing, code in pool.map(lambda job: run_one(*job), jobs):
                print(f"{bench} {crossing}: exit {code}", flush=True)
    write_doc(commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
