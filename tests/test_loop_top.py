"""The transistor loop bench's wrapper of mdll_ctrl, compiled as the bench compiles it and run once."""

import pathlib
import shutil
import subprocess

from cocotb_tools.check_results import get_results
from cocotb_tools.runner import get_runner

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "benches" / "loop_top.sv"] + sorted((ROOT / "rtl").glob("*.sv"))


def test_loop_top_compiles(tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    command = ["iverilog", "-g2012", "-s", "loop_top", "-o", str(tmp_path / "loop_top.vvp"),
               "-Ploop_top.BAND=3", "-Ploop_top.PRESET=900", "-Ploop_top.K=6"]
    result = subprocess.run(command + [str(path) for path in SOURCES], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "loop_top.vvp").is_file()


def test_loop_top_presets_and_enable(tmp_path, monkeypatch):
    monkeypatch.syspath_prepend(str(CASES))
    monkeypatch.syspath_prepend(str(ROOT / "tb"))
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="loop_top", build_args=["-g2012"],
                 parameters={"BAND": 6, "PRESET": 700, "K": 5, "FIRST_STEP": 0},
                 build_dir=tmp_path / "build", timescale=("1ps", "1ps"))
    results = runner.test(test_module="loop_top_cases", hdl_toplevel="loop_top",
                          build_dir=tmp_path / "build", test_dir=tmp_path, seed=1)
    tests, failures = get_results(pathlib.Path(results))
    assert tests == 1 and failures == 0, f"{failures} of {tests} failed, see {tmp_path}"
