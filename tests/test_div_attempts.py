import pathlib

import pytest

import div
import spicerun

ROOT = pathlib.Path(__file__).resolve().parent.parent


class Corner:
    def __init__(self, folder):
        self.vdd = 0.735
        self.header = folder / "header.spice"
        self.header.write_text("* corner header\n")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() + "\n"
                                        for cell in ("sci_stage", "div8sel", "nandmux")))


def decks_of(run, folder, monkeypatch):
    name, steps, attempts = run
    decks = []

    def record(corner, run_name, make_text, stop, steps):
        decks.extend((step, make_text(step)) for step in steps)
        raise spicerun.BenchError("recorded")

    monkeypatch.setattr(spicerun, "run_steps", record)
    with pytest.raises(spicerun.BenchError, match="recorded"):
        div.run_steps(Corner(folder), (), name, steps[:2], attempts, 0.0)
    return decks


def test_down_run_falls_back_to_gear_last(tmp_path, monkeypatch):
    down = next(run for run in div.RUNS if run[0] == "down")
    decks = decks_of(down, tmp_path, monkeypatch)
    methods = [text.split(".option method=")[1].split()[0] for _, text in decks]
    assert methods == ["trap", "trap", "gear"]
    assert "tran 1p" in decks[-1][1] and "8.000e-12 uic" in decks[-1][1]


def test_up_run_stays_on_trap(tmp_path, monkeypatch):
    up = next(run for run in div.RUNS if run[0] == "up")
    decks = decks_of(up, tmp_path, monkeypatch)
    assert all(".option method=trap" in text for _, text in decks)
