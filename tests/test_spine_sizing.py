import math

import numpy as np
import pytest

import measure
import spicerun
import spine

NS = 1e-9


# run length from a measured frequency

def test_stop_time_at_3g2():
    # start, one settling cycle, 20 cycles and one spare, 3% slower than measured
    stop = spine.stop_time(3.2e9, 20, 1)
    assert stop == pytest.approx(23 / (3.2e9 * 0.97))
    assert stop == pytest.approx(7.410 * NS, abs=0.001 * NS)


def test_stop_time_scales_with_period():
    assert spine.stop_time(2.4e9, 20, 1) == pytest.approx(spine.stop_time(3.2e9, 20, 1) * 3.2 / 2.4)
    assert spine.stop_time(1.6e9, 253, 3) == pytest.approx(2 * spine.stop_time(3.2e9, 253, 3))


def test_stop_time_holds_500_edges_when_slower():
    # the ring 2.5% slower than measured must still give 253 settled cycles
    frequency = 2.4e9
    stop = spine.stop_time(frequency, 253, 3)
    slower = frequency * 0.975
    assert math.floor(stop * slower) - spine.START_CYCLES - 3 >= 253


@pytest.mark.parametrize("frequency, cycles, settle", [(0.0, 20, 1), (-3.2e9, 20, 1), (float("nan"), 20, 1),
                                                      (3.2e9, 0, 1), (3.2e9, 20, -1)])
def test_stop_time_rejects_bad_input(frequency, cycles, settle):
    with pytest.raises(spicerun.BenchError):
        spine.stop_time(frequency, cycles, settle)


def test_stop_time_without_spare_cycle():
    # the duty ring deck: start, one settling cycle and one count of eight
    stop = spine.stop_time(3.2e9, 8, 1, spare=spine.DUTY_SPARE_CYCLES)
    assert stop == pytest.approx(10 / (3.2e9 * 0.97))
    assert stop == pytest.approx(spine.stop_time(3.2e9, 8, 1) - 1 / (3.2e9 * 0.97))
    # a first whole period that begins 0.65 periods in, on a ring 1% slower than probed
    assert (0.65 + 9) / (3.2e9 * 0.99) < stop
    with pytest.raises(spicerun.BenchError):
        spine.stop_time(3.2e9, 8, 1, spare=-1)


# settled record

def test_settle_after_given_rise():
    rises = np.array([0.21, 0.54, 0.87, 1.21]) * NS
    assert spine.settle_time(rises, 1) == pytest.approx(0.54 * NS - 1e-12)
    assert spine.settle_time(rises, 3) == pytest.approx(1.21 * NS - 1e-12)
    kept = rises[rises > spine.settle_time(rises, 1)]
    assert kept.size == 3


def test_settle_skips_a_startup_pulse():
    # LOUT rises of a hand run at ff (band 4, fine 1023, seed 13): a 79 ps start-up pulse, then 303 ps
    rises = np.array([0.0166, 0.0960, 0.3999, 0.7036, 1.0071, 1.3108]) * NS
    assert spine.settle_time(rises, 1) == pytest.approx(0.3999 * NS - 1e-12)
    assert spine.settle_time(rises[1:], 1) == pytest.approx(0.3999 * NS - 1e-12)


def test_settle_needs_enough_rises():
    rises = np.array([0.21, 0.54]) * NS
    assert spine.settle_time(rises, 2) is None
    assert spine.settle_time(np.array([]), 0) is None


# probe sizing

def probes(measured):
    codes = spine.Codes(None)
    codes.measured = dict(measured)
    return codes


def test_expected_linear_in_period_over_band():
    codes = probes({(4, 0): 3.2e9, (8, 0): 2.4e9})
    period = 1 / 3.2e9 + (1 / 2.4e9 - 1 / 3.2e9) * 2 / 4
    assert codes.expected(6, 0) == pytest.approx(1 / period)
    assert codes.expected(2, 0) > 3.2e9


def test_expected_fine_top_sized_slow_from_fine_zero():
    codes = probes({(4, 0): 3.2e9})
    assert codes.expected(4, spine.FINE_TOP) == pytest.approx(3.2e9 * spine.FINE_SPAN_SLOWEST)
    assert probes({}).expected(4, 0) == spine.PROBE_SLOWEST_HZ


# worst duty over the targets

def test_duty_extremes_per_target_and_overall():
    figures = spine.duty_extremes({"3g2": [49.0, 51.5, 50.2], "2g4": [47.5, 50.0]})
    assert figures["duty_min_3g2_pct"] == 49.0
    assert figures["duty_max_3g2_pct"] == 51.5
    assert figures["duty_min_2g4_pct"] == 47.5
    assert figures["duty_max_2g4_pct"] == 50.0
    assert figures["duty_min_pct"] == 47.5
    assert figures["duty_max_pct"] == 51.5


def test_duty_extremes_in_both_orders():
    figures = spine.duty_extremes({"2g4": [50.0, 52.6], "3g2": [48.1, 47.2]})
    assert figures["duty_min_pct"] == 47.2
    assert figures["duty_max_pct"] == 52.6
    assert figures["duty_min_3g2_pct"] == 47.2
    assert figures["duty_max_2g4_pct"] == 52.6


@pytest.mark.parametrize("values", [{}, {"3g2": [50.0], "2g4": []}, {"3g2": [50.0, float("nan")]}])
def test_duty_extremes_rejects_missing(values):
    with pytest.raises(measure.MeasureError):
        spine.duty_extremes(values)


# a run that comes out short is taken again from its own frequency

class Rail:
    vdd = 0.7


def ring_wave(frequency, stop, step=1e-12):
    # first LOUT rise at 0.65 period, as the ring gives from uic
    time = np.arange(0.0, stop + step, step)
    phase = (time * frequency + 0.35) % 1.0
    lout = np.where(phase < 0.5, 0.7, 0.0)
    return {"time": time, "v(lout)": lout, "v(ckout)": 0.7 - lout}


def fake_runs(monkeypatch, frequency, stops):
    def simulate(run, corner, band, fine, seed, rails, vectors, maxsteps):
        stops.append(run.stop)
        run.wave = ring_wave(frequency, run.stop)
        run.time = run.wave["time"]
    monkeypatch.setattr(spine.Run, "simulate", simulate)


def test_run_sized_right_is_taken_once(monkeypatch):
    stops = []
    fake_runs(monkeypatch, 3.0e9, stops)
    run = spine.Run(Rail(), "duty", 4, 0, 3.0e9, 21, 1)
    assert len(stops) == 1
    assert run.lout_rise.size >= 22
    assert run.frequency() == pytest.approx(3.0e9, rel=1e-3)


def test_slow_ring_is_rerun_from_its_own_frequency(monkeypatch):
    # sized for 3.2 GHz, the ring runs at 2.4 GHz: the first record is short by a quarter
    stops = []
    fake_runs(monkeypatch, 2.4e9, stops)
    before = spine.Run.resized
    run = spine.Run(Rail(), "noisy", 4, 71, 3.2e9, 253, 3)
    assert len(stops) == 2
    assert stops[1] == pytest.approx(stops[0] * 3.2 / 2.4, rel=1e-3)
    assert spine.Run.resized == before + 1
    assert run.lout_rise.size >= 254


def test_ring_that_does_not_run_fails(monkeypatch):
    def simulate(run, corner, band, fine, seed, rails, vectors, maxsteps):
        run.time = np.arange(0.0, run.stop, 1e-12)
        run.wave = {"time": run.time, "v(lout)": np.zeros(run.time.size), "v(ckout)": np.zeros(run.time.size)}
    monkeypatch.setattr(spine.Run, "simulate", simulate)
    with pytest.raises(spicerun.BenchError, match="does not run"):
        spine.Run(Rail(), "probe", 4, 0, 3.2e9, 6, 1)


# jitter step

def test_jitter_step_gives_200_a_period():
    first, fallback = spine.jitter_maxsteps(3.2e9)
    assert first == "1562f"
    assert fallback == "1041f"
    assert spine.jitter_maxsteps(1.6e9)[0] == "3125f"


def test_jitter_step_never_below_200_a_period():
    for frequency in (2.37e9, 3.2e9, 3.31e9, 4.1e9):
        step = float(spine.jitter_maxsteps(frequency)[0][:-1]) * 1e-15
        assert 1 / (frequency * step) >= 200
        assert 1 / (frequency * step) < 201


@pytest.mark.parametrize("frequency", [0.0, -3.2e9, float("nan")])
def test_jitter_step_rejects_bad_frequency(frequency):
    with pytest.raises(spicerun.BenchError):
        spine.jitter_maxsteps(frequency)


def test_noisy_margin_sizes_shorter_run():
    # 253 cycles and one settling cycle from a measured 3.2 GHz, 0.5% to spare
    stop = spine.stop_time(3.2e9, 253, 1, spine.NOISY_MARGIN)
    assert stop == pytest.approx(256 / (3.2e9 * 0.995))
    assert stop < spine.stop_time(3.2e9, 253, 1)
    with pytest.raises(spicerun.BenchError):
        spine.stop_time(3.2e9, 253, 1, -0.01)


# LOUT replayed into the spine for the noise run

class Recorded:
    name = "quiet"
    half = 0.35

    def __init__(self, frequency, stop):
        self.wave = ring_wave(frequency, stop)
        self.time = self.wave["time"]
        rises = measure.crossings(self.time, self.wave["v(lout)"], self.half, "rise")
        self.lout_rise = rises[rises > spine.settle_time(rises, 1)]


def replayed(source, time):
    """LOUT as the REPLAY deck's pwl gives it, with the table read back from its text."""
    numbers = np.array([float(word) for word in source["table"].split(",")])
    table_time, table_value = numbers[0::2], numbers[1::2]
    local = time - source["start"] - source["period"] * np.floor((time - source["start"]) / source["period"])
    return np.interp(local, table_time, table_value)


def test_replay_covers_one_count_from_a_rise():
    run = Recorded(3.2e9, 4 * NS)
    source = spine.replay_source(run)
    assert source["start"] == pytest.approx(run.lout_rise[0])
    assert source["period"] == pytest.approx(8 / 3.2e9, rel=1e-3)
    numbers = [float(word) for word in source["table"].split(",")]
    assert numbers[0] == 0.0 and numbers[1] == pytest.approx(run.half)
    assert numbers[-2] == pytest.approx(source["period"]) and numbers[-1] == pytest.approx(run.half)


def test_replay_puts_edges_where_the_recorded_run_had_them():
    run = Recorded(3.2e9, 4 * NS)
    source = spine.replay_source(run)
    time = np.arange(0.0, 40 * NS, 0.25e-12)
    rises = measure.crossings(time, replayed(source, time), run.half, "rise")
    # the recorded rises inside the count, and the same spacing before and after it
    inside = run.lout_rise[:spine.QUIET_CYCLES + 1]
    assert np.all(np.abs(rises[:, None] - inside[None, :]).min(axis=0) < 0.5e-12)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 1 / 3.2e9), rel=1e-3)
    assert rises[-1] > 39 * NS


def test_replay_needs_a_whole_count():
    run = Recorded(3.2e9, 2 * NS)
    with pytest.raises(spicerun.BenchError, match="settled cycles to replay"):
        spine.replay_source(run)


@pytest.mark.parametrize("start_ns", [0.05, 0.31, 1.7, 2.49])
def test_spine_deck_without_spare_holds_the_duty_record(start_ns):
    # a count recorded at any phase, replayed into a spine deck sized with no spare cycle
    run = Recorded(3.2e9, 4 * NS)
    source = dict(spine.replay_source(run), start=start_ns * NS)
    frequency = spine.DUTY_RING_CYCLES / source["period"]
    stop = spine.stop_time(frequency, spine.DUTY_CYCLES + 1, spine.DUTY_SETTLE_CYCLES, spine.NOISY_MARGIN,
                           spine.DUTY_SPARE_CYCLES)
    time = np.arange(0.0, stop, 0.25e-12)
    rises = measure.crossings(time, replayed(source, time), run.half, "rise")
    settled = rises[rises > spine.settle_time(rises, spine.DUTY_SETTLE_CYCLES)]
    assert settled.size >= spine.DUTY_CYCLES + 2


def test_resampled_replay_keeps_the_edges():
    run = Recorded(3.2e9, 4 * NS)
    source = spine.replay_source(run, spine.DUTY_RING_CYCLES, spine.REPLAY_SPACING)
    numbers = np.array([float(word) for word in source["table"].split(",")])
    table_time = numbers[0::2]
    assert table_time[0] == 0.0 and table_time[-1] == pytest.approx(source["period"])
    assert np.diff(table_time[:-1]) == pytest.approx(np.full(table_time.size - 2, spine.REPLAY_SPACING), rel=1e-3)
    assert 0 < table_time[-1] - table_time[-2] < 1.5 * spine.REPLAY_SPACING
    # monotone, so no overshoot past the rails of the recorded square wave
    assert numbers[1::2].min() >= 0.0 and numbers[1::2].max() <= 0.7
    time = np.arange(0.0, 10 * NS, 0.25e-12)
    rises = measure.crossings(time, replayed(source, time), run.half, "rise")
    inside = run.lout_rise[:spine.DUTY_RING_CYCLES + 1]
    assert np.all(np.abs(rises[:, None] - inside[None, :]).min(axis=0) < 1e-12)
