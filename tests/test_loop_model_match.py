"""model_match against a transistor step run's committed phase-error record (tests/cases/loop_steps_tt*)."""

import json
import pathlib
import types

import numpy
import pytest

import loop

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAME = "loop_steps_tt"
LIMIT_PCT = 20
LSB_SCALE = 1.5


def load_case():
    case = json.loads((CASES / f"{NAME}.json").read_text())
    columns = numpy.loadtxt(CASES / f"{NAME}.txt", ndmin=2)
    transistor = loop.Record(*columns.T)
    if len(transistor.rises) != case["cycles"]:
        raise AssertionError(f"the record holds {len(transistor.rises)} cycles, the case {case['cycles']}")
    schedule = types.SimpleNamespace(phase_step_at=case["phase_step_at"], frequency_step_at=case["frequency_step_at"])
    return case, schedule, transistor


def scaled_tables(source, target, pivot, scale):
    """Every delay row turned about its value at the pivot code, so each LSB is scale times as large."""
    tables = json.loads(source.read_text())
    for segment in tables["delay"].values():
        for edge, rows in segment.items():
            turned = []
            for codes, row in zip(tables["fine_codes"], rows):
                centre = numpy.interp(pivot, codes, row)
                turned.append([float(centre + scale * (value - centre)) for value in row])
            segment[edge] = turned
    target.write_text(json.dumps(tables))
    return target


def step_error(folder, tables, case, schedule, transistor):
    model = loop.model_run(folder, tables, case["schedule"]).first(case["cycles"])
    return loop.compare(schedule, transistor, model)


def test_case_matches_its_run():
    case, schedule, transistor = load_case()
    assert case["schedule"]["preset"] == case["start_fine"]
    assert abs(transistor.errors[schedule.phase_step_at]) >= 20e-12


def test_fitted_model_meets_model_match(tmp_path):
    case, schedule, transistor = load_case()
    figures = step_error(tmp_path / "fitted", CASES / f"{NAME}_tables.json", case, schedule, transistor)
    assert figures["step_err_pct"] == pytest.approx(case["figures"]["step_err_pct"], abs=0.01)
    assert figures["step_err_pct"] <= LIMIT_PCT


def test_model_with_a_large_lsb_fails_model_match(tmp_path):
    case, schedule, transistor = load_case()
    tables = scaled_tables(CASES / f"{NAME}_tables.json", tmp_path / "tables.json", case["start_fine"], LSB_SCALE)
    figures = step_error(tmp_path / "large_lsb", tables, case, schedule, transistor)
    assert figures["step_err_pct"] > LIMIT_PCT
