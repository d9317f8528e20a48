import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import margins  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_margin_is_positive_when_met_and_takes_the_nearer_bound():
    assert margins.margin({"min": 5.5}, 5.8) == pytest.approx(0.3)
    assert margins.margin({"max": 1.0}, 0.9) == pytest.approx(0.1)
    assert margins.margin({"max": 500}, 612.5) == pytest.approx(-112.5)
    assert margins.margin({"min": 3.199, "max": 3.201}, 3.2007) == pytest.approx(0.0003)


def test_wires_rows_by_corner_with_values_reasons_and_commits():
    found = margins.kw2_figures(CASES / "wires_excerpt.rst")
    assert found[("divider_fast", "tt")] == (5.8, "", "05d805f")
    assert found[("divider_slow", "tt")] == (0.9, "", "05d805f")
    assert found[("pd_decision", "ss")] == (612.5, "", "05d805f")
    assert found[("pd_offset", "ss")] == (None, "not measured (decide: decisions [0 0 0], not 0 1 0)", "05d805f")
    assert ("divider_fast", "ss") not in found
