"""Known answers of the model bench's edge bookkeeping and of the bandwidth transfer."""

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

import spicerun  # noqa: E402

VDD = 0.7
STEP = 0.1e-12
RAMP = 2e-12

# output rise and fall delay of each segment round the ring, in ring order after LIN
RISE = {"stage1": 30e-12, "stage2": 31e-12, "stage3": 32e-12, "stage4": 33e-12, "tap": 12e-12, "mux": 18e-12}
FALL = {"stage1": 27e-12, "stage2": 28e-12, "stage3": 29e-12, "stage4": 26e-12, "tap": 10e-12, "mux": 16e-12}


def square(time, rises, falls):
    """A trapezoid wave with mid-rail crossings at the given times."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        level += np.clip((time - rise) / RAMP + 0.5, 0, 1) - np.clip((time - fall) / RAMP + 0.5, 0, 1)
    return VDD * level


def ring_wave(cycles=6, start=100e-12):
    """Node waves of a ring whose segments take the delays above."""
    drivers = bench.DRIVERS
    edges = {node: {"rise": [], "fall": []} for node in bench.NODES}
    time, edge = start, "rise"
    edges["lin"]["rise"].append(time)
    for _ in range(cycles):
        for half in range(2):
            for node, driver in zip(bench.NODES[1:] + bench.NODES[:1], drivers):
                if driver != "mux":
                    edge = "fall" if edge == "rise" else "rise"
                time += (RISE if edge == "rise" else FALL)[driver]
                edges[node][edge].append(time)
    stop = time + 50e-12
    grid = np.arange(0, stop, STEP)
    wave = {"time": grid}
    for node in bench.NODES:
        rises, falls = edges[node]["rise"], edges[node]["fall"]
        if falls and (not rises or falls[0] < rises[0]):
            wave[f"v({node})"] = VDD - square(grid, falls, rises + [stop * 2])
        else:
            wave[f"v({node})"] = square(grid, rises, falls + [stop * 2])
    return wave, edges


def test_cycle_delays_give_each_segment_its_own_edge():
    wave, edges = ring_wave()
    found = bench.cycle_delays(bench.Edges(wave, VDD / 2), edges["lin"]["rise"][1])
    for (driver, edge), value in found.items():
        expected = (RISE if edge == "rise" else FALL)[driver]
        assert value == pytest.approx(expected, abs=0.02e-12), (driver, edge)
    assert len(found) == 12


def test_cycle_from_a_lin_fall_gives_the_same_delays():
    wave, edges = ring_wave()
    found = bench.cycle_delays(bench.Edges(wave, VDD / 2), edges["lin"]["fall"][1], "fall")
    for (driver, edge), value in found.items():
        expected = (RISE if edge == "rise" else FALL)[driver]
        assert value == pytest.approx(expected, abs=0.02e-12), (driver, edge)
    assert len(found) == 12


def test_first_lin_edge_takes_the_earlier_direction():
    wave, edges = ring_wave()
    found = bench.Edges(wave, VDD / 2)
    rise, fall = edges["lin"]["rise"][1], edges["lin"]["fall"][1]
    assert rise < fall
    time, edge = bench.first_lin_edge(found, rise - 1e-12, 1e-6)
    assert edge == "rise" and time == pytest.approx(rise, abs=0.02e-12)
    time, edge = bench.first_lin_edge(found, rise + 1e-12, 1e-6)
    assert edge == "fall" and time == pytest.approx(fall, abs=0.02e-12)


def test_first_lin_edge_in_an_empty_slot_fails():
    wave, edges = ring_wave()
    found = bench.Edges(wave, VDD / 2)
    rise = edges["lin"]["rise"][1]
    with pytest.raises(spicerun.BenchError):
        bench.first_lin_edge(found, rise + 1e-12, rise + 2e-12)


def spine_wave(half=80e-12, cycles=8, start=100e-12):
    """LOUT and spine node waves for a spine whose delay is almost two LOUT half-periods."""
    delays = [20e-12] + [15e-12] * 8 + [9e-12]
    inverts = [False] + [True] * 9
    lout = [start + index * half for index in range(2 * cycles)]
    nodes = {"lout": (lout, "rise")}
    times, first = lout, "rise"
    for node, delay, invert in zip(bench.SPINE_NODES, delays, inverts):
        times = [time + delay for time in times]
        first = ("fall" if first == "rise" else "rise") if invert else first
        nodes[node] = (times, first)
    stop = max(times) + 50e-12
    grid = np.arange(0, stop, STEP)
    wave = {"time": grid}
    for node, (edges, first) in nodes.items():
        high = square(grid, edges[0::2], edges[1::2] + [stop * 2])
        wave[f"v({node})"] = high if first == "rise" else VDD - high
    return wave, lout, sum(delays)


def test_spine_edge_follows_a_delay_past_half_a_period():
    wave, lout, delay = spine_wave()
    found = bench.Edges(wave, VDD / 2)
    assert delay > 80e-12
    for index in (4, 5):
        time, edge = bench.spine_edge(found, lout[index])
        assert time - lout[index] == pytest.approx(delay, abs=0.02e-12)
        assert edge == ("fall" if index % 2 == 0 else "rise")
    # the first CKOUT edge after a LOUT edge belongs to the LOUT edge before
    ckout = np.sort(np.concatenate([found("ckout", "rise"), found("ckout", "fall")]))
    assert ckout[ckout > lout[4]][0] - lout[4] == pytest.approx(delay - 80e-12, abs=0.02e-12)


def test_spine_edge_without_a_following_edge_fails():
    wave, lout, _ = spine_wave(cycles=2)
    with pytest.raises(spicerun.BenchError):
        bench.spine_edge(bench.Edges(wave, VDD / 2), lout[-1] + 60e-12)


def test_slot_period_and_length():
    assert bench.slot_period(0, bench.FINE_TOP, "tt") == pytest.approx(0.28e-9)
    assert bench.slot_period(0, 0, "tt") == pytest.approx(0.81 * 0.28e-9)
    assert bench.slot_period(15, bench.FINE_TOP, "ss") == pytest.approx(0.815e-9)
    assert bench.slot_period(15, 0, "ff") < bench.slot_period(15, 511, "ff") < bench.slot_period(15, bench.FINE_TOP, "ff")
    assert bench.slot_length(7, 341, "ss") == pytest.approx(1.1 * 2.3 * bench.slot_period(7, 341, "ss"))


def test_missing_edge_fails():
    wave, edges = ring_wave(cycles=2)
    with pytest.raises(spicerun.BenchError):
        bench.cycle_delays(bench.Edges(wave, VDD / 2), edges["lin"]["rise"][-1])


def test_transfer_reads_a_known_gain():
    sys.path.insert(0, str(ROOT / "model"))
    import rtl_cases

    times = np.arange(4000) * 2.5e-9
    frequency = 1e6
    reference = 2.5e-9 / 8 + 1e-15 * np.sin(2 * np.pi * frequency * times)
    for gain in (0.5, 2.0):
        ring = 2.5e-9 / 8 + gain * 1e-15 * np.sin(2 * np.pi * frequency * times - 0.3)
        assert rtl_cases.transfer(times, reference, ring, frequency) == pytest.approx(gain, rel=1e-3)


def test_a_lock_that_never_came_fails_its_row():
    sys.path.insert(0, str(ROOT / "model"))
    import rtl_cases

    assert rtl_cases.until_lock_us(1.5e-6, 50e-9, 12e-6) == (pytest.approx(1.45), 1)
    assert rtl_cases.until_lock_us(6e-6, 5.2e-6, 12e-6) == (pytest.approx(0.8), 1)
    # no lock: the run's remaining length, which fails the 2 us cold-lock row, and not seen
    value, seen = rtl_cases.until_lock_us(None, 50e-9, 12e-6)
    assert value == pytest.approx(11.95) and seen == 0


class _Flag:
    def __init__(self, time):
        self.time = time

    def first(self, name, value, after_s=0.0):
        return self.time


class _Compares:
    def __init__(self, errors, period):
        self.compares = [(index * period, error) for index, error in enumerate(errors)]


def test_a_runaway_loop_does_not_count_as_locked():
    sys.path.insert(0, str(ROOT / "model"))
    import rtl_cases

    period = 2.5e-9
    # flagged at compare 20 with 100 ps of error, passing through zero once on its way out
    runaway = [100e-12 - 20e-12 * index for index in range(60)]
    flag = 20 * period
    locked, worst = rtl_cases.lock_time(_Flag(flag), _Compares(runaway, period), period)
    assert locked is None and worst > 200e-12

    # the same flag, with the error settling inside the dither from compare 30 on
    settling = [50e-12] * 30 + [0.5e-12] * 30
    locked, _ = rtl_cases.lock_time(_Flag(flag), _Compares(settling, period), period)
    assert locked == pytest.approx(37 * period)

    # eight compares inside the dither before the flag keep the flag's own time
    settled = [50e-12] * 10 + [0.5e-12] * 50
    locked, worst = rtl_cases.lock_time(_Flag(flag), _Compares(settled, period), period)
    assert locked == flag and worst == pytest.approx(0.5e-12)


def test_detector_sense_from_the_far_decisions():
    import bbpd

    assert bbpd.sense([True, False]) is False
    assert bbpd.sense(np.array([False, True])) is True
    for broken in ([True, True], [False, False], [True]):
        with pytest.raises(spicerun.BenchError):
            bbpd.sense(broken)


def test_detector_grid_brackets_each_clock_crossing():
    import bbpd

    text = bbpd.grid(2, 110e-12, 20e-12)
    points = np.array(text.split("PWL(")[1].split(")")[0].split(), dtype=float).reshape(-1, 2)
    times = points[1:, 0]
    per_cycle = int(round(2 * bbpd.GRID_SPAN / bbpd.GRID_STEP)) + 1
    assert times.size == 2 * per_cycle and np.all(points[:, 1] == 0)
    for cycle in range(2):
        crossing = bbpd.FIRST_EDGE + cycle * (110e-12 + bbpd.LOW) + 20e-12
        chunk = times[cycle * per_cycle:(cycle + 1) * per_cycle]
        assert chunk[0] == pytest.approx(crossing - bbpd.GRID_SPAN)
        assert chunk[-1] == pytest.approx(crossing + bbpd.GRID_SPAN)
        assert np.diff(chunk) == pytest.approx(bbpd.GRID_STEP)
    assert np.all(np.diff(times) > 0)


def test_detector_tap_delay_into_the_cycle_before_fails():
    import bbpd

    bbpd.stimulus(VDD, [-40e-12, -25e-12], 110e-12)
    with pytest.raises(spicerun.BenchError):
        bbpd.stimulus(VDD, [-40e-12, -31e-12], 110e-12)


def test_supply_slope_is_negative_where_a_higher_vdd_is_faster():
    assert bench.supply_slope(1.02e-9, 0.98e-9, 0.01) == pytest.approx(-2.0)
    assert bench.supply_slope(0.98e-9, 1.02e-9, 0.01) == pytest.approx(2.0)
    assert bench.supply_slope(1.02e-9, 0.98e-9, 0.02) == pytest.approx(-1.0)
    with pytest.raises(spicerun.BenchError):
        bench.supply_slope(float("nan"), 0.98e-9, 0.01)
    with pytest.raises(spicerun.BenchError):
        bench.supply_slope(1.02e-9, 0.98e-9, 0.0)
