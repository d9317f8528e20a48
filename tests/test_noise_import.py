"""The model bench is in error, and prints no figure, when its noise sources are missing."""

import importlib.util
import os
import pathlib
import shutil
import signal
import subprocess
import sys
import threading

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

import spicerun  # noqa: E402


def copy_project(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    return copy


def run_bench(copy, tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    header, netlist = run / "header.spice", run / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(run),
                       SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25", SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt")
    return subprocess.run([sys.executable, "benches/model.py"], cwd=copy, env=environment, capture_output=True,
                          text=True, timeout=120)


def figures(stdout):
    return [line for line in stdout.splitlines() if " = " in line]


def test_bench_fails_without_noise_module(tmp_path):
    copy = copy_project(tmp_path)
    (copy / "benches" / "noise.py").unlink()
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "noise.py cannot be imported" in result.stderr
    assert figures(result.stdout) == []


def test_bench_fails_when_noise_import_fails(tmp_path):
    # a missing package inside the module, as a missing scipy once did
    copy = copy_project(tmp_path)
    path = copy / "benches" / "noise.py"
    path.write_text("import a_package_that_is_not_installed\n" + path.read_text())
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "ModuleNotFoundError" in result.stderr
    assert figures(result.stdout) == []
    assert not (tmp_path / "run" / "ring").exists()


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench_noise", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


class FailingNoise:
    @staticmethod
    def sources(corner):
        raise spicerun.BenchError("noise_ring_lin: the noise analysis did not finish")


class EmptyNoise:
    @staticmethod
    def sources(corner):
        return None, {}


def test_noise_run_that_fails_is_a_bench_error():
    bench = load_bench()
    with pytest.raises(spicerun.BenchError, match="did not finish"):
        bench.noise_sources(None, FailingNoise)
    with pytest.raises(spicerun.BenchError, match="no noise sources"):
        bench.noise_sources(None, EmptyNoise)


def test_failed_noise_run_holds_back_the_fit_figures(monkeypatch, capsys):
    bench = load_bench()
    monkeypatch.setattr(bench, "noise_module", lambda: FailingNoise)

    def fit(corner):
        print("window_band = 4")
        return None

    monkeypatch.setattr(bench, "fit", fit)
    with pytest.raises(spicerun.BenchError):
        bench.body(None)
    assert figures(capsys.readouterr().out) == []


class SlowNoise:
    """Noise decks that run a long child process each, and note how each one ended."""

    def __init__(self):
        self.STOPPED = threading.Event()
        self.child_started = threading.Event()
        self.ends = []

    def sources(self, corner):
        for deck in range(3):
            if self.STOPPED.is_set():
                self.ends.append("not started")
                raise spicerun.BenchError("not started")
            child = subprocess.Popen(["sleep", "600"])
            self.child_started.set()
            _, status, _ = os.wait4(child.pid, 0)
            self.ends.append(os.waitstatus_to_exitcode(status))
        return None, {}


def test_failed_fit_stops_the_noise_decks(monkeypatch, capsys):
    bench = load_bench()
    slow = SlowNoise()
    monkeypatch.setattr(bench, "noise_module", lambda: slow)

    def fit(corner):
        slow.child_started.wait()
        raise spicerun.BenchError("pd_sense: no detector")

    monkeypatch.setattr(bench, "fit", fit)
    with pytest.raises(spicerun.BenchError, match="no detector"):
        bench.body(None)
    assert slow.ends == [-signal.SIGKILL, "not started"]
    assert figures(capsys.readouterr().out) == []
