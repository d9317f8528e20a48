"""The loop bench's enable sweep: its reference phases and the order of its sources
(benches/enable_sweep.py)."""

import math

import numpy
import pytest

import enable_sweep
import spicerun

PERIODS = [416.67e-12, 424.19e-12, 409.13e-12, 312.5e-12, 300e-12]


@pytest.mark.parametrize("period", PERIODS)
def test_coarse_phases_cover_one_ring_period_in_steps_of_13_ps(period):
    phases = enable_sweep.coarse_phases(period)
    assert phases[0] == 0.0
    steps = numpy.diff(phases + [period])
    assert steps.max() <= 13e-12 + 1e-18
    assert steps.min() > 0


def row(phase_ps, after_fall_ps):
    return {"phase_ps": phase_ps, "refb_after_lout_fall_ps": after_fall_ps}


def test_fine_phases_step_1_ps_through_the_coarse_step_before_the_deepest_cut():
    rows = [row(104, math.nan), row(117, math.nan), row(130, -35.5), row(143, -25.5), row(156, 4.5)]
    phases = [round(phase * 1e12, 6) for phase in enable_sweep.fine_phases(rows, 424.19e-12)]
    assert phases == list(range(118, 130))


def test_no_fine_phases_without_a_cut():
    rows = [row(0, 4.5), row(13, 14.5), row(26, math.nan)]
    assert enable_sweep.fine_phases(rows, 424.19e-12) == []


def test_the_step_before_phase_zero_is_the_last_of_the_ring_period():
    rows = [row(0, -20.0), row(13, -10.0)]
    phases = [round(phase * 1e12, 6) for phase in enable_sweep.fine_phases(rows, 424e-12)]
    assert phases == list(range(412, 424))
    rows = [row(0, -5.0), row(13, -20.0)]
    phases = [round(phase * 1e12, 6) for phase in enable_sweep.fine_phases(rows, 424e-12)]
    assert phases == list(range(1, 13))


def idle_start(band_halves, fine_halves):
    start = enable_sweep.Start("idle", "override", 400e6, 5, 384)
    start.before = {"band": 8, "fine": 512}
    start.halves = {"band": band_halves, "fine": fine_halves}
    return start


def test_codes_put_on_the_line_after_the_enable_switch_a_logic_delay_after_their_edge():
    enable = 1e-9
    switches = enable_sweep.switch_times(idle_start(1, 1), enable)
    assert switches["band"] == pytest.approx(enable + 1.25e-9 + enable_sweep.LOGIC_DELAY)
    assert switches["fine"] == pytest.approx(enable + 1.25e-9 + enable_sweep.LOGIC_DELAY)


def test_codes_on_the_line_before_the_ring_has_settled_are_held_from_the_start():
    switches = enable_sweep.switch_times(idle_start(-1, None), 1e-9)
    assert switches == {"band": None, "fine": None}


def test_a_code_held_from_the_start_has_one_level_per_bit():
    points = enable_sweep.code_points(idle_start(-1, -1), "fine", 10, None, 0.7)
    assert [len(bit) for bit in points] == [1] * 10
    assert sum(int(bit[0][1] > 0) << index for index, bit in enumerate(points)) == 384


def test_a_switched_code_runs_the_code_before_the_enable_first():
    points = enable_sweep.code_points(idle_start(1, 1), "band", 4, 2e-9, 0.7)
    before = sum(int(bit[0][1] > 0) << index for index, bit in enumerate(points))
    after = sum(int(bit[-1][1] > 0) << index for index, bit in enumerate(points))
    assert (before, after) == (8, 5)


def order_entry(band_after, fine_before, fine_after, halves=1):
    return {"band": {"before": 8, "after": band_after, "halves": halves},
            "fine": {"before": fine_before, "after": fine_after, "halves": halves}}


def test_the_order_gives_a_start_from_idle_its_edges_and_the_codes_held_before():
    start = enable_sweep.Start("idle", "override", 400e6, 5, 384)
    enable_sweep.apply_order([start], {"idle": order_entry(5, 512, 384)})
    assert start.before == {"band": 8, "fine": 512}
    assert start.halves == {"band": 1, "fine": 1}


def test_a_start_from_idle_that_the_logic_did_not_load_fails():
    start = enable_sweep.Start("idle", "override", 400e6, 5, 384)
    with pytest.raises(spicerun.BenchError):
        enable_sweep.apply_order([start], {"idle": order_entry(8, 512, 512)})


def test_a_search_start_needs_the_last_trial_128_lsb_from_the_start_code():
    start = enable_sweep.Start("search_slow", "search", 300e6, 10, 495, before={"band": 10, "fine": 623})
    enable_sweep.apply_order([start], {"search_slow": order_entry(10, 256, 384, halves=-1)})
    assert start.before == {"band": 10, "fine": 623}
    with pytest.raises(spicerun.BenchError):
        enable_sweep.apply_order([start], {"search_slow": order_entry(10, 300, 384)})
