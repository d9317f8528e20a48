import pytest

import div


def test_ladder_spans_the_sweep():
    points = div.ladder()
    assert points[0] == div.BOTTOM_GHZ == 0.9
    assert points[-1] == div.TOP_GHZ == 7.5
    assert div.START_GHZ in points
    assert points == sorted(set(points))


@pytest.mark.parametrize("low, high", [(0.9, 1.5), (5.3, 6.6)])
def test_ends_keep_fine_steps(low, high):
    inside = [ghz for ghz in div.ladder() if low <= ghz <= high]
    assert inside == div.frequencies(low, high)
    assert len(inside) == round((high - low) / 0.1) + 1


def test_row_limits_inside_the_fine_ends():
    points = div.ladder()
    for limit in (1.0, 5.5):
        below = max(ghz for ghz in points if ghz < limit)
        above = min(ghz for ghz in points if ghz > limit)
        assert limit in points
        assert above - below == pytest.approx(0.2)


def test_coarse_points_above_the_fine_end():
    assert [ghz for ghz in div.ladder() if ghz > div.FAST_TOP_GHZ] == [7.0, 7.5]


def test_largest_gap():
    assert div.largest_gap(div.ladder()) == 0.5
    assert div.largest_gap([1.0, 1.1, 1.6]) == 0.5
    assert div.largest_gap([1.6, 1.0, 1.1]) == 0.5
    assert div.largest_gap([2.0, 1.0, 1.3]) == 0.7


def test_runs_step_away_from_start():
    up, down = (next(run for run in div.RUNS if run[0] == name)[1] for name in ("up", "down"))
    assert up[0] == div.START_GHZ and up == sorted(up)
    assert down[0] < div.START_GHZ and down == sorted(down, reverse=True)
    assert sorted(up + down) == div.ladder()


def works_except(failing):
    return {ghz: ghz not in failing for ghz in div.ladder()}


def test_range_without_failures_reaches_both_ends():
    assert div.working_range(works_except(())) == (7.5, 0.9)


def test_range_stops_before_the_first_failure_either_way():
    assert div.working_range(works_except((6.5,))) == (6.4, 0.9)
    assert div.working_range(works_except((6.5, 6.0))) == (5.9, 0.9)
    assert div.working_range(works_except((6.0, 6.5))) == (5.9, 0.9)
    assert div.working_range(works_except((7.5,))) == (7.0, 0.9)
    assert div.working_range(works_except((1.2,))) == (7.5, 1.3)
    assert div.working_range(works_except((1.2, 1.0))) == (7.5, 1.3)
    assert div.working_range(works_except((1.0, 1.2))) == (7.5, 1.3)


def test_failure_at_a_coarse_point_ends_the_range_below_it():
    assert div.working_range(works_except((4.0,))) == (3.5, 0.9)
    assert div.working_range(works_except((2.0,))) == (7.5, 2.5)


def test_last_window_has_its_reference():
    period = 1e-9 / 3.0
    rises, starts, clock, ref, en = div.stimulus(0.7, [3.0], 0.0)
    assert starts == [24]
    cycles = len(rises) - 1
    pulse_rises = [time - 10e-12 for (time, level), (_, before) in zip(ref[1:], ref[:-1])
                   if level > 0.35 and before < 0.35]
    assert len(pulse_rises) == len(range(div.FIRST_REF_CYCLE, cycles - 1, 8)) == 5
    last = pulse_rises[-1]
    assert last == pytest.approx(rises[46] + 0.6 * period)
    assert rises[46] < last < rises[-1]
