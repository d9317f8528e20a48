"""The loop bench's enable sweep: its reference phases (benches/enable_sweep.py)."""

import math

import numpy
import pytest

import enable_sweep

PERIODS = [416.67e-12, 424.19e-12, 409.13e-12, 300e-12]


@pytest.mark.parametrize("period", PERIODS)
def test_coarse_phases_cover_one_ring_period_in_steps_of_10_ps(period):
    phases = enable_sweep.coarse_phases(period)
    assert phases[0] == 0.0
    steps = numpy.diff(phases + [period])
    assert steps.max() <= 10e-12 + 1e-18
    assert steps.min() > 0


def row(phase_ps, after_fall_ps):
    return {"phase_ps": phase_ps, "refb_after_lout_fall_ps": after_fall_ps}


def test_fine_phases_step_1_ps_through_the_coarse_step_before_the_deepest_cut():
    rows = [row(100, math.nan), row(110, math.nan), row(120, -35.5), row(130, -25.5), row(140, -15.5), row(150, 4.5)]
    phases = [round(phase * 1e12, 6) for phase in enable_sweep.fine_phases(rows, 424.19e-12)]
    assert phases == list(range(111, 120))


def test_no_fine_phases_without_a_cut():
    rows = [row(0, 4.5), row(10, 14.5), row(20, math.nan)]
    assert enable_sweep.fine_phases(rows, 424.19e-12) == []


def test_the_step_before_phase_zero_is_the_last_of_the_ring_period():
    rows = [row(0, -20.0), row(10, -10.0)]
    phases = [round(phase * 1e12, 6) for phase in enable_sweep.fine_phases(rows, 424e-12)]
    assert phases == list(range(415, 424))
    rows = [row(0, -5.0), row(10, -20.0)]
    phases = [round(phase * 1e12, 6) for phase in enable_sweep.fine_phases(rows, 424e-12)]
    assert phases == list(range(1, 10))
