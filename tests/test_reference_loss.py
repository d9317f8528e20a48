"""The model bench's reference-loss sweep: its stops take no edge from the reference and add none."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "tb")]

from model import rtl_cases  # noqa: E402
from model.reference import Reference  # noqa: E402

PERIOD = 1 / 400e6
# float rounding of edge times over a run of about 0.6 ms
TOLERANCE = 1e-15


def edges_until(reference, end_s):
    found = []
    for time, level in reference.edges():
        if time > end_s:
            break
        found.append((time, level))
    return np.array(found)


@pytest.fixture(scope="module")
def sweep():
    reference, plan = rtl_cases.loss_sweep(PERIOD)
    end = rtl_cases.LOSS_FIRST_S + len(plan) * rtl_cases.LOSS_SLOT_S
    return plan, reference.paused(end), edges_until(reference, end), end


# pauses by hand

def test_pause_inside_the_high_half_returns_with_a_fall():
    reference = Reference(2e-9, start_s=1e-9)
    reference.pause(4e-9, 0.25, 3e-9)
    edges = [(round(time * 1e9, 6), level) for time, level in edges_until(reference, 14e-9)]
    assert edges == [(1.0, 1), (2.0, 0), (3.0, 1), (4.0, 0), (5.0, 1), (8.5, 0), (9.5, 1), (10.5, 0),
                     (11.5, 1), (12.5, 0), (13.5, 1)]
    stop, back, level, rise = reference.paused(14e-9)[0]
    assert (round(stop * 1e9, 6), round(back * 1e9, 6), level, round(rise * 1e9, 6)) == (5.5, 8.5, 1, 5.0)


def test_pause_inside_the_low_half_returns_with_a_rise():
    reference = Reference(2e-9, start_s=1e-9)
    reference.pause(4e-9, 0.75, 3e-9)
    edges = [(round(time * 1e9, 6), level) for time, level in edges_until(reference, 14e-9)]
    assert edges == [(1.0, 1), (2.0, 0), (3.0, 1), (4.0, 0), (5.0, 1), (6.0, 0), (9.5, 1), (10.5, 0),
                     (11.5, 1), (12.5, 0), (13.5, 1)]
    assert reference.paused(14e-9)[0][2] == 0


def test_pause_needs_a_phase_inside_one_half():
    reference = Reference(2e-9)
    for phase in (0.0, 0.5, 1.0):
        with pytest.raises(ValueError):
            reference.pause(4e-9, phase, 1e-9)


# the sweep's own reference

def test_sweep_covers_every_phase_and_return(sweep):
    plan, pauses, _, _ = sweep
    phases = sorted({phase for phase, _ in plan})
    assert sum(phase < 0.5 for phase in phases) >= 4 and sum(phase > 0.5 for phase in phases) >= 4
    returns = round(PERIOD / rtl_cases.RETURN_STEP_S)
    assert returns == 250
    for phase in phases:
        offsets = sorted(round(offset * 1e12) for each, offset in plan if each == phase)
        assert offsets == [10 * step for step in range(returns)]
    assert len(pauses) == len(plan)


def test_each_stop_holds_the_level_it_meets(sweep):
    """A stop phase p after a rise that the reference really made finds REFB at its own level and
    makes no edge. The return makes the opposite edge at the return itself."""
    plan, pauses, edges, _ = sweep
    times, levels = edges[:, 0], edges[:, 1]
    for (phase, offset), (stop, back, level, rise) in zip(plan, pauses):
        at = np.searchsorted(times, rise - TOLERANCE)
        assert abs(times[at] - rise) < TOLERANCE and levels[at] == 1
        assert (stop - rise) / PERIOD == pytest.approx(phase, abs=1e-6)
        assert level == int(phase < 0.5)
        assert back - stop == pytest.approx(rtl_cases.LOSS_STOP_S + offset, abs=TOLERANCE)
        before = np.searchsorted(times, stop) - 1
        assert levels[before] == level
        assert times[before + 1] == pytest.approx(back, abs=TOLERANCE)
        assert levels[before + 1] == 1 - level


def test_edges_alternate_and_no_half_is_short(sweep):
    _, _, edges, _ = sweep
    levels = edges[:, 1]
    assert levels[0] == 1 and np.all(levels[1:] != levels[:-1])
    assert np.min(np.diff(edges[:, 0])) >= PERIOD / 2 - TOLERANCE


def test_rises_are_those_of_the_running_reference_outside_the_holds(sweep):
    """The running reference of a stretch is the one that the stretch's start set going: the
    reference's own start for the first stretch, then each return, which makes a rise there after a
    stop low and a fall there after a stop high, with the rises every period after that edge. A
    stretch ends at the next return. Its hold runs from its stop to that return. The sweep's rises
    inside each stretch must be exactly the running reference's rises before the stop, so the count
    of rises over the run equals the running references' count less those inside the holds."""
    _, pauses, edges, _ = sweep
    rises = edges[edges[:, 1] == 1, 0]
    anchor, since = 1e-9, 0.0
    running = inside = found = 0
    for stop, back, level, _ in pauses:
        grid = anchor + PERIOD * np.arange(int((back - anchor) / PERIOD) + 2)
        grid = grid[(grid >= since - TOLERANCE) & (grid < back - TOLERANCE)]
        held = grid[grid >= stop]
        kept = grid[grid < stop]
        seen = rises[np.searchsorted(rises, since - TOLERANCE):np.searchsorted(rises, back - TOLERANCE)]
        assert seen.size == kept.size and np.allclose(seen, kept, rtol=0, atol=TOLERANCE)
        running += grid.size
        inside += held.size
        found += seen.size
        anchor = back + (PERIOD / 2 if level else 0.0)
        since = back
    assert found == running - inside
    assert inside > 0
