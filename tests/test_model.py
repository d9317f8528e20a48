"""Known answers of the edge-by-edge model."""

import json
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model.compare import run_schedule  # noqa: E402
from model.plant import Plant, johnson  # noqa: E402
from model.reference import Reference  # noqa: E402
from model.settle import back_in_dither  # noqa: E402
from model.supply import Supply  # noqa: E402
from model.tables import Tables, uniform  # noqa: E402

STAGE = 26e-12
PERIOD = 12 * STAGE


def enable_at(at_s):
    def logic(plant, time, name, value):
        plant.inj_en = int(time >= at_s)
    return logic


def ring_rises(plant):
    return np.array([time for time, level in plant.lout_edges if level == 1])


class WhiteNoise:
    def __init__(self, sigma):
        self.sigma = sigma

    def draw(self, rng, count):
        return rng.normal(0.0, self.sigma, count)


# counting and the Johnson state

def test_johnson_count_runs_eight_states():
    states, cnt = [], 0
    for _ in range(8):
        cnt = johnson(cnt)
        states.append(cnt)
    assert states == [0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000, 0b0000]


def test_unused_state_joins_the_count():
    cnt = 0b0101
    for _ in range(5):
        cnt = johnson(cnt)
    assert cnt in (0b0001, 0b0011, 0b0111, 0b1111, 0b1110, 0b1100, 0b1000, 0b0000)


def test_equal_stages_give_eight_cycles_per_reference_period():
    tables = uniform(STAGE)
    assert tables.period(0, 0) == pytest.approx(PERIOD, rel=1e-12)
    plant = Plant(tables, Reference(8 * PERIOD, start_s=1.3e-9), band=0, fine=0)
    plant.run_until(60e-9, enable_at(4e-9))
    rises, ring = np.array(plant.refb_rises), ring_rises(plant)
    counts = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(rises[:-1], rises[1:])]
    assert counts[4:] == [8] * len(counts[4:])
    assert [outcome for _, outcome, _ in plant.windows[1:]] == ["injected"] * (len(plant.windows) - 1)


def test_free_ring_period_matches_the_table_sum():
    tables = uniform(STAGE, band_step=0.05)
    plant = Plant(tables, Reference(10e-9, start_s=1e-6), band=3, fine=0)
    plant.run_until(20e-9)
    ring = ring_rises(plant)
    assert np.mean(np.diff(ring[5:])) == pytest.approx(12 * STAGE * (4 * 1.15 + 2) / 6, rel=1e-9)


# lock

@pytest.mark.parametrize("offset", [0.0, 2e-12, -2e-12])
def test_phase_error_at_lock_follows_the_detector_offset(offset):
    tables = uniform(STAGE, fine_span=0.02, pd_offset_s=offset)
    lock_code = 500
    rises = 1e-9 + 8 * tables.period(0, lock_code) * np.arange(240)
    _, errors, plant = run_schedule(tables, rises, 0, 420, 5e-9, (), 4)
    settled = errors[-64:]
    # one LSB is 8 x 6.1 fs of phase, so the dither stays well below 0.2 ps
    assert np.mean(settled) == pytest.approx(-offset, abs=0.2e-12)
    assert np.ptp(settled) < 0.2e-12


def test_an_inverted_detector_walks_the_code_away_from_lock():
    lock_code, start = 500, 420
    for inverted, moves_towards_lock in ((0, True), (1, False)):
        tables = uniform(STAGE, fine_span=0.02, pd_inverted=inverted)
        rises = 1e-9 + 8 * tables.period(0, lock_code) * np.arange(240)
        _, errors, plant = run_schedule(tables, rises, 0, start, 5e-9, (), 4)
        if moves_towards_lock:
            assert abs(plant.fine - lock_code) <= 2 and np.max(np.abs(errors[-64:])) < 0.2e-12
        else:
            assert plant.fine < start - 100 and np.min(np.abs(errors[-64:])) > 2e-12


# window rules

def test_window_refused_while_reference_is_high():
    tables = uniform(STAGE)
    reference = Reference(8 * PERIOD, start_s=1.3e-9)
    reference.stop(20e-9, 10e-9, 1)
    plant = Plant(tables, reference, band=0, fine=0)
    plant.run_until(40e-9, enable_at(4e-9))
    held = [outcome for time, outcome, _ in plant.windows if 20.5e-9 < time < 30e-9]
    assert held and set(held) == {"refused"}
    halves = np.array([length for time, length in plant.half_periods if 20e-9 < time < 30e-9])
    assert halves.min() == pytest.approx(PERIOD / 2, rel=1e-6)
    assert halves.max() == pytest.approx(PERIOD / 2, rel=1e-6)


def test_reference_stopped_low_does_not_stall_the_ring():
    tables = uniform(STAGE)
    reference = Reference(8 * PERIOD, start_s=1.3e-9)
    reference.stop(20e-9, 10e-9, 0)
    plant = Plant(tables, reference, band=0, fine=0)
    plant.run_until(40e-9, enable_at(4e-9))
    expired = [time for time, outcome, _ in plant.windows if outcome == "expired"]
    assert len(expired) >= 3
    ring = ring_rises(plant)
    stopped = ring[(ring > 20e-9) & (ring < 30e-9)]
    # each expired window stretches one cycle by the expiry less the normal FB path
    assert np.max(np.diff(stopped)) == pytest.approx(PERIOD + 4 * STAGE - 2 * STAGE, rel=1e-6)
    assert len(stopped) > 0.9 * 10e-9 / PERIOD


def test_first_window_after_enable_opens_before_the_next_reference_edge():
    tables = uniform(STAGE)
    plant = Plant(tables, Reference(8 * PERIOD, start_s=1.3e-9 + 0.4 * PERIOD), band=0, fine=0)
    plant.run_until(30e-9, enable_at(4e-9))
    rises = np.array(plant.refb_rises)
    first_time, outcome, _ = plant.windows[0]
    assert outcome == "injected"
    following = rises[rises > 4e-9]
    assert following[0] < first_time < following[1]


def test_reference_hold_edges():
    reference = Reference(2e-9, start_s=1e-9)
    reference.stop(4.5e-9, 3e-9, 1)
    edges = []
    for edge in reference.edges():
        edges.append((round(edge[0] * 1e9, 6), edge[1]))
        if edge[0] > 10e-9:
            break
    assert edges[:7] == [(1.0, 1), (2.0, 0), (3.0, 1), (4.0, 0), (4.5, 1), (8.0, 0), (9.0, 1)]


# noise accumulation

def test_edge_sigma_accumulates_as_the_square_root_of_the_edge_count():
    sigma = 0.1e-12
    plant = Plant(uniform(STAGE), Reference(10e-9, start_s=1.0), noise=WhiteNoise(sigma), seed=3,
                  band=0, fine=0)
    plant.run_until(3e-6)
    edges = np.array([time for time, _ in plant.lout_edges])
    for count in (2, 8, 32):
        spans = edges[count:] - edges[:-count]
        assert np.std(spans) == pytest.approx(sigma * np.sqrt(count), rel=0.1), count


# accumulator closed around the plant

def test_run_schedule_acquires_one_lsb_per_decision_in_the_right_direction():
    tables = uniform(STAGE, fine_span=0.02)
    fast = 1e-9 + 8 * tables.period(0, 900) * np.arange(40)
    _, _, plant = run_schedule(tables, fast, 0, 200, 4e-9, (), 4)
    # enable is seen at rise 2, the accumulator restarts at rise 3 and drops its decision
    codes = plant.codes[3:]
    assert codes[:3] == [200, 200, 200]
    assert codes[3:12] == list(range(201, 210))

    slow = 1e-9 + 8 * tables.period(0, 10) * np.arange(40)
    _, _, plant = run_schedule(tables, slow, 0, 200, 4e-9, (), 4)
    assert plant.codes[3:15] == [200, 200, 200] + list(range(199, 190, -1))


def test_acquire_window_keeps_whole_lsb_steps():
    tables = uniform(STAGE, fine_span=0.02)
    rises = 1e-9 + 8 * tables.period(0, 300) * np.arange(120)
    _, _, tracking = run_schedule(tables, rises, 0, 296, 4e-9, (), 5)
    _, _, forced = run_schedule(tables, rises, 0, 296, 4e-9, [(0.0, 1.0)], 5)
    steps = np.abs(np.diff(forced.codes[40:]))
    assert set(steps) == {1}
    assert set(np.abs(np.diff(tracking.codes[40:]))) <= {0, 1}
    assert np.count_nonzero(np.diff(tracking.codes[40:])) < len(steps) / 4


# tables input

def test_tables_round_trip_and_garbled_files(tmp_path):
    tables = uniform(STAGE)
    path = tmp_path / "tables.json"
    tables.save(path)
    again = Tables.load(path)
    assert again.period(5, 300) == pytest.approx(tables.period(5, 300))

    data = json.loads(path.read_text())
    del data["expire_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        Tables.load(path)

    tables.save(path)
    bad = json.loads(path.read_text())
    bad["delay"]["stage2"]["rise"][4][1] = float("nan")
    path.write_text(json.dumps(bad))
    with pytest.raises(ValueError):
        Tables.load(path)

    path.write_text("{ not json")
    with pytest.raises(ValueError):
        Tables.load(path)


def test_interpolation_uses_the_nearest_shape_band():
    tables = uniform(STAGE, fine_span=0.02)
    tables.fine_codes[7] = [0, 1023]
    for segment in tables.delay.values():
        for rows in segment.values():
            rows[7] = [rows[7][0] * 1.1, rows[7][-1] * 1.1]
    tables._cache.clear()
    # the shape band is linear, so band 7 stays linear over fine at its own ends
    assert tables.segment_delay("stage1", "rise", 7, 512) == pytest.approx(1.1 * STAGE * (1 + 0.02 * 512 / 1023))


def test_segment_with_a_tiny_span_ignores_its_noisy_shape():
    tables = uniform(STAGE, fine_span=0.02)
    shape_band = 7
    rows = tables.delay["mux"]["rise"]
    codes = tables.fine_codes[shape_band]
    # the shape band's mux moves by 10 fs end to end, with 50 fs of noise inside
    rows[shape_band] = [STAGE + (50e-15 if 0 < index < len(codes) - 1 else 10e-15 * index / (len(codes) - 1))
                        for index in range(len(codes))]
    for band in range(len(tables.fine_codes)):
        if band != shape_band:
            tables.fine_codes[band] = [0, 1023]
            for segment in tables.delay.values():
                for edge_rows in segment.values():
                    edge_rows[band] = [edge_rows[band][0], edge_rows[band][-1]]
    rows[3] = [STAGE, STAGE + 10e-15]
    tables._cache.clear()
    value = tables.segment_delay("mux", "rise", 3, 512)
    assert STAGE <= value <= STAGE + 10e-15
    assert value == pytest.approx(STAGE + 10e-15 * 512 / 1023)


# supply schedule and slope

def test_supply_schedule_is_piecewise_linear_and_held_outside():
    supply = Supply([(1e-9, 0.0), (2e-9, -2e-3), (4e-9, 1e-3)])
    assert supply(0.0) == 0.0
    assert supply(1.5e-9) == pytest.approx(-1e-3)
    assert supply(3e-9) == pytest.approx(-0.5e-3)
    assert supply(9e-9) == pytest.approx(1e-3)
    step = Supply.step(5e-9, 2e-3, ramp_s=1e-9)
    assert step(4.9e-9) == 0.0 and step(5.5e-9) == pytest.approx(1e-3) and step(7e-9) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        Supply([(2e-9, 0.0), (1e-9, 1e-3)])


def sloped(slopes=(-2.0, -3.0)):
    tables = uniform(STAGE, fine_span=0.02)
    tables.supply_periods_s = [tables.period(0, 0), tables.period(0, 1023)]
    tables.supply_slope_per_v = list(slopes)
    return tables


def test_supply_scale_follows_the_slope_of_the_nearest_periods():
    tables = sloped()
    assert tables.supply_scale(0, 0, -0.01) == pytest.approx(1.02)
    assert tables.supply_scale(0, 1023, 0.01) == pytest.approx(0.97)
    assert tables.supply_scale(0, 1023 // 2, 0.01) == pytest.approx(0.975, abs=1e-4)
    assert tables.supply_scale(5, 1023, 0.01) == pytest.approx(0.97)
    assert uniform(STAGE).supply_scale(0, 0, 0.0) == 1.0
    with pytest.raises(ValueError):
        uniform(STAGE).supply_scale(0, 0, 0.002)


def test_tables_refuse_garbled_supply_slopes(tmp_path):
    data = json.loads(json.dumps({field: getattr(sloped(), field) for field in sloped().__dataclass_fields__}))
    data["supply_slope_per_v"] = [-2.0]
    path = tmp_path / "tables.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Tables.load(path)
    data["supply_slope_per_v"] = [-2.0, -3.0]
    data["supply_periods_s"] = data["supply_periods_s"][::-1]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Tables.load(path)


def test_a_supply_step_slows_the_free_ring_by_its_slope():
    tables = sloped((-2.0, -2.0))
    plant = Plant(tables, Reference(100e-9, start_s=1.0), band=0, fine=0,
                  supply=Supply.step(20e-9, -5e-3, ramp_s=1e-12))
    plant.run_until(45e-9)
    rises = ring_rises(plant)
    before = np.diff(rises[(rises > 5e-9) & (rises < 19e-9)]).mean()
    after = np.diff(rises[(rises > 22e-9) & (rises < 44e-9)]).mean()
    assert before == pytest.approx(tables.period(0, 0), rel=1e-9)
    assert after / before == pytest.approx(1.01, rel=1e-6)


# recovery after a disturbance

def test_back_in_dither_counts_from_the_first_compare_outside():
    compares = [(t, e) for t, e in enumerate([0.2, 0.1, 3.0, 2.0, 0.5, 0.4, 1.5, 0.1, 0.2, 0.3, 0.9])]
    assert back_in_dither(compares, 0, 1.0, count=3) == 9
    assert back_in_dither(compares, 0, 1.0, count=4) == 10
    assert back_in_dither(compares, 0, 1.0, count=5) is None
    assert back_in_dither(compares, 7, 1.0, count=3) == 7
    assert back_in_dither([(0, -2.0), (1, -0.5), (2, 0.5)], 0, 1.0, count=2) == 2
