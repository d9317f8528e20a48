"""The temperature drift's factor on the ring's delays, and the plant under it."""

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.drift import TEMPERATURES, Drift, band_ratios  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.reference import Reference  # noqa: E402
from model.tables import uniform  # noqa: E402

STAGE = 26e-12


def test_every_corner_has_both_ends_and_its_own_temperature():
    data = json.loads(TEMPERATURES.read_text())
    for corner, own in (("tt", 25), ("ss", 105), ("ff", 0)):
        assert data["corners"][corner]["nominal_c"] == own
        assert band_ratios(corner, own) == [(1.0, 1.0)] * 16
        for end in (0, 105):
            assert len(band_ratios(corner, end)) == 16


def test_heating_slows_and_cooling_speeds_every_band():
    for corner in ("tt", "ss", "ff"):
        cold, hot = np.array(band_ratios(corner, 0)), np.array(band_ratios(corner, 105))
        assert np.all(hot > cold)


def test_unknown_temperature_is_an_error():
    with pytest.raises(ValueError):
        band_ratios("tt", 50)
    with pytest.raises(ValueError):
        band_ratios("nokit", 0)


def test_factor_moves_on_a_straight_line_in_time_and_code():
    drift = Drift([(1.0, 1.0)], [(1.1, 1.3)], start_s=1e-6, end_s=3e-6)
    assert drift(0, 0, 0.0) == pytest.approx(1.0)
    assert drift(0, 0, 2e-6) == pytest.approx(1.05)
    assert drift(0, 1023, 2e-6) == pytest.approx(1.15)
    assert drift(0, 1023, 5e-6) == pytest.approx(1.3)
    with pytest.raises(ValueError):
        Drift([(1.0, 1.0)], [(1.0, 1.0)], start_s=1e-6, end_s=1e-6)


def test_plant_ring_period_follows_the_drift():
    tables = uniform(STAGE)
    drift = Drift([(1.0, 1.0)] * 16, [(1.1, 1.1)] * 16, start_s=0.0, end_s=1e-12)
    plant = Plant(tables, Reference(1.0), drift=drift)
    plant.run_until(20e-9)
    rises = np.array([time for time, level in plant.lout_edges if level == 1])
    assert np.diff(rises)[-5:] == pytest.approx(1.1 * tables.period(8, 512), rel=1e-9)
