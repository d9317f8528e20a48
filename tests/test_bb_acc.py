"""The bang-bang accumulator in Icarus, through the cocotb cases in tests/cases/bb_acc_cases.py."""

import pathlib
import shutil

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCE = ROOT / "rtl" / "bb_acc.sv"
CASE_COUNT = 20


def test_bb_acc(tmp_path, monkeypatch):
    assert shutil.which("iverilog"), "iverilog is not installed"

    # The simulator's Python takes its module path from ours.
    monkeypatch.syspath_prepend(str(CASES))
    monkeypatch.syspath_prepend(str(ROOT))
    runner = get_runner("icarus")
    runner.build(
        sources=[SOURCE],
        hdl_toplevel="bb_acc",
        build_args=["-g2012"],
        build_dir=tmp_path / "build",
        timescale=("1ps", "1ps"),
    )
    results = runner.test(
        test_module="bb_acc_cases",
        hdl_toplevel="bb_acc",
        build_dir=tmp_path / "build",
        test_dir=tmp_path,
        seed=1,
    )
    tests, failures = get_results(pathlib.Path(results))
    assert tests == CASE_COUNT, f"{tests} cases ran, {CASE_COUNT} expected"
    assert failures == 0, f"{failures} of {tests} cases failed, see {tmp_path}"
