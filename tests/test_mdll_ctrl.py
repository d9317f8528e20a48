"""mdll_ctrl through Yosys, and its reset case in Icarus."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tb"))

import logic  # noqa: E402

SOURCES = [ROOT / "rtl" / name for name in logic.SOURCES]


def synthesis_problems(sources, top, folder):
    """Latches, multiple drivers, warnings about either, and errors in a Yosys synth of top."""
    script = f"read_slang {' '.join(str(path) for path in sources)}; synth -top {top}; check; stat"
    result = subprocess.run(["yosys", "-p", script], capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / "yosys.log").write_text(log)
    problems = []
    if result.returncode != 0:
        problems.append(f"yosys exit {result.returncode}")
    problems += [line for line in log.splitlines() if re.search(r"\bERROR\b", line)]
    problems += [line for line in log.splitlines()
                 if re.search(r"warning", line, re.I) and re.search(r"latch|driver", line, re.I)]
    problems += [line.strip() for line in log.splitlines() if re.search(r"^\s+\d+\s+\S*DLATCH", line)]
    if not re.search(r"^\s+\d+\s+cells$", log, re.M):
        problems.append("no cell statistics in the yosys log")
    return problems


@pytest.fixture
def yosys():
    assert shutil.which("yosys"), "yosys is not installed"


def test_mdll_ctrl_synthesises_clean(yosys, tmp_path):
    problems = synthesis_problems(SOURCES, "mdll_ctrl", tmp_path)
    assert not problems, problems


def test_synthesis_check_finds_latch_and_double_driver(yosys, tmp_path):
    problems = synthesis_problems([CASES / "latch_and_double_driver.sv"], "latch_and_double_driver", tmp_path)
    assert any("DLATCH" in problem for problem in problems), problems
    assert any("multiple conflicting drivers" in problem for problem in problems), problems


def test_synthesis_check_fails_on_missing_source(yosys, tmp_path):
    problems = synthesis_problems([tmp_path / "absent.sv"], "mdll_ctrl", tmp_path)
    assert problems


def test_reset_leaves_no_unknown_output(tmp_path):
    tests, failed = logic.run(tmp_path, ["reset_leaves_no_unknown_output"])
    assert tests == 1 and not failed, failed


def test_results_count_reads_failures(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                    '<testcase name="c"><error/></testcase></testsuite></testsuites>')
    assert logic.count_results(path) == (3, ["b", "c"])
    path.write_text("<testsuites><testsuite/></testsuites>")
    with pytest.raises(RuntimeError):
        logic.count_results(path)
    path.write_text("<testsuites><testsuite>")
    with pytest.raises(Exception):
        logic.count_results(path)
