#!/usr/bin/env python3
"""Logic bench: mdll_ctrl in Icarus against the edge-by-edge plant, run by signoff as `logic`."""

import argparse
import os
import pathlib
import shutil
import sys
import xml.etree.ElementTree as ElementTree

from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
# Cases that fail on the present design and stay in as listed misses: printed, not counted as
# failures, and counted as one where they pass, so that the list stays true (signoff/pending).
LISTED_MISSES = ("large_frequency_steps_drop_lock",)
SOURCES = ["mdll_ctrl.sv", "seq.sv", "band_search.sv", "bb_acc.sv", "lock_det.sv", "ref_watchdog.sv", "regs.sv"]


def count_results(path):
    """Tests and failures in cocotb's results file. A missing or empty file is an error."""
    root = ElementTree.parse(path).getroot()
    cases = list(root.iter("testcase"))
    if not cases:
        raise RuntimeError(f"no test cases in {path}")
    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), failed


def run(build_dir, cases=None, rtl=None):
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not installed")
    rtl = pathlib.Path(rtl) if rtl else ROOT / "rtl"
    build_dir = pathlib.Path(build_dir)
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "results.xml"
    if results.exists():
        results.unlink()

    # The simulator's Python finds the cases, the harness and the model from here
    sys.path[:0] = [str(TB), str(ROOT)]
    os.environ["PYTHONPATH"] = os.pathsep.join([str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")])

    runner = get_runner("icarus")
    runner.build(sources=[rtl / name for name in SOURCES], hdl_toplevel="mdll_ctrl",
                 build_args=["-g2012"], build_dir=build_dir, timescale=("1ps", "1ps"), always=True)
    runner.test(test_module="logic_cases", hdl_toplevel="mdll_ctrl", build_dir=build_dir,
                test_dir=build_dir, results_xml=str(results), seed=1, testcase=cases)
    return count_results(results)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--rtl", help="folder of the RTL to run, default rtl/")
    arguments = parser.parse_args()
    try:
        sys.path[:0] = [str(TB), str(ROOT)]
        from plants import bench_tables
        print(f"plant tables: {bench_tables()[1]}")
        tests, failed = run(pathlib.Path(arguments.build) / "sim", arguments.case, arguments.rtl)
        if arguments.rtl:
            print(f"rtl: {arguments.rtl}")
    except Exception as error:  # the bench itself could not run
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1
    ran = set(arguments.case) if arguments.case else None
    listed = [name for name in LISTED_MISSES if ran is None or name in ran]
    for name in failed:
        print(f"{'listed miss' if name in listed else 'failed case'}: {name}")
    passed_listed = [name for name in listed if name not in failed]
    for name in passed_listed:
        print(f"listed miss passed, so the list is wrong: {name}")
    print(f"listed_misses = {len(listed) - len(passed_listed)}")
    print(f"failures = {len([name for name in failed if name not in listed]) + len(passed_listed)}")
    print(f"tests = {tests}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
