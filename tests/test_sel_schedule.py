import types

import numpy
import pytest

import sel

PERIODS = [1 / 3.2e9, 300e-12, 330e-12]


def both_parts(period):
    return [sel.build(period, part) for part in (0, 1)]


@pytest.mark.parametrize("period", PERIODS)
def test_enables_cover_one_ring_period_in_steps_of_at_most_10_ps(period):
    phases = sorted(phase for plan, _, _ in both_parts(period)
                    for kind, _, _, phase in plan.marks if kind == "enable")
    count = both_parts(period)[0][2]
    assert len(phases) == count
    assert phases[0] == 0.0
    steps = numpy.diff(phases + [period])
    assert steps.max() <= 10e-12 + 1e-18
    assert steps.min() > 0


@pytest.mark.parametrize("period", PERIODS)
def test_lock_offsets_span_a_quarter_period_both_ways(period):
    offsets = {offset for plan, _, _ in both_parts(period) for kind, _, _, offset in plan.marks if kind == "offset"}
    assert offsets == {-0.25, -0.125, 0.0, 0.125, 0.25}


@pytest.mark.parametrize("period", PERIODS)
def test_reference_stops_high_and_low_at_four_phases(period):
    stops = []
    for plan, _, _ in both_parts(period):
        for kind, start, _, offset in plan.marks:
            if kind == "stopped":
                rise = max(rise for rise, _ in plan.pulses if rise < start)
                stops.append((start - rise) / plan.ref_period)
    assert sorted(stops) == pytest.approx(sel.STOP_PHASES)


@pytest.mark.parametrize("period", PERIODS)
def test_each_run_outlasts_its_stretches_and_reference_edges(period):
    for plan, stop, _ in both_parts(period):
        last_mark = max(end for _, _, end, _ in plan.marks)
        last_edge = max(fall for _, fall in plan.pulses) + sel.REF_RAMP / 2
        assert stop >= last_mark + 2 * period
        assert stop >= last_edge
        assert all(time < stop for time, _ in plan.en)


@pytest.mark.parametrize("period", PERIODS)
def test_enable_stays_low_over_a_whole_ring_cycle_before_each_sweep_enable(period):
    for plan, _, _ in both_parts(period):
        levels = sorted(plan.en[1:])
        for (fall, low), (rise, high) in zip(levels, levels[1:]):
            if low == 0 and high == 1:
                assert rise - fall >= 1.5 * period - 1e-15


def test_each_attempt_writes_its_own_charge_tolerance():
    corner = types.SimpleNamespace(vdd=0.735)
    levels = sel.fine_levels([140], [0.0], corner.vdd)
    for attempts in list(sel.MAIN_ATTEMPTS.values()) + [sel.DEFAULT_ATTEMPTS]:
        for attempt in attempts:
            circuit = sel.ring(corner, 9, levels, [(0.0, 0.0)], [(0.0, 0.0)], attempt.chgtol)
            assert f"chgtol={attempt.chgtol:g}" in circuit
            assert circuit.count("chgtol") == 1
