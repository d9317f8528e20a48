import math
import pathlib

import numpy
import pytest

import dl

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def band_ends(name):
    ends = {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#"):
            continue
        band, fast, slow = line.split()
        ends[int(band)] = (float(fast), float(slow))
    return ends


def test_serving_bands_of_a_measured_corner():
    ends = band_ends("dl_band_ends_tt_0c.txt")
    assert dl.serving_bands(ends, margin=0.0) == [2, 3, 4, 5, 6, 7, 8, 9]
    assert dl.serving_bands(ends, margin=0.03) == [2, 3, 4, 5, 6, 7, 8, 9]

    # band 10 reaches 2.3201 GHz and band 1 comes down to 3.4164 GHz
    assert dl.serving_bands(ends, margin=0.04) == [2, 3, 4, 5, 6, 7, 8, 9, 10]
    assert dl.serving_bands(ends, margin=0.07) == list(range(1, 11))


def test_serving_bands_edges_of_the_target():
    ends = {0: (3.5, 3.3), 1: (3.3, 3.1), 2: (2.6, 2.2), 3: (2.3, 2.0)}
    assert dl.serving_bands(ends, margin=0.0) == [1, 2]
    assert dl.serving_bands({1: (3.2, 3.0)}, margin=0.0) == [1]
    assert dl.serving_bands({1: (2.5, 2.4)}, margin=0.0) == [1]


def test_serving_bands_follow_band_order_not_input_order():
    ends = {5: (2.9, 2.5), 4: (3.1, 2.7)}
    assert dl.serving_bands(ends, margin=0.0) == [4, 5]


@pytest.mark.parametrize("ends", [
    {},
    {0: (4.0, 3.5), 1: (2.2, 2.0)},
    {0: (2.5, 2.9)},
    {0: (math.nan, 2.5)},
    {0: (3.0, -1.0)},
    {0: ("2.9",)},
])
def test_serving_bands_refuses_bad_tables(ends):
    with pytest.raises((ValueError, TypeError)):
        dl.serving_bands(ends, margin=0.0)


def synthetic_wave(periods_ps, cycles, rail=0.7):
    offset, now, step = 0.0, 0.0, 0.2
    time, angle = [], []
    for period, count in zip(periods_ps, cycles):
        grid = numpy.arange(0.0, period * count, step)
        time.append((now + grid) * 1e-12)
        angle.append(offset + grid / period)
        now += period * count
        offset += count
    time, angle = numpy.concatenate(time), numpy.concatenate(angle)
    wave = {"time": time}
    for index, node in enumerate(dl.NODES):
        wave[node] = rail / 2 * (1 + numpy.sin(2 * numpy.pi * (angle + index / 7)))
    return wave, now * 1e-3


def test_slot_periods_known_answer():
    wave, _ = synthetic_wave([300.0, 250.0, 400.0], [6, 6, 6])
    slots = [(3, 0, 0.0, 1.8), (3, 1, 1.8, 3.3), (4, 0, 3.3, 5.7)]
    period = dl.slot_periods(wave, slots, 0.35, 1, 3)
    assert period[(3, 0)] == pytest.approx(300e-12, abs=1e-16)
    assert period[(3, 1)] == pytest.approx(250e-12, abs=1e-16)
    assert period[(4, 0)] == pytest.approx(400e-12, abs=1e-16)


def test_slot_periods_fails_a_short_slot():
    wave, _ = synthetic_wave([300.0], [10])
    with pytest.raises(dl.spicerun.BenchError):
        dl.slot_periods(wave, [(0, 0, 0.0, 0.9)], 0.35, 1, 3)


def test_slot_periods_needs_every_node():
    wave, _ = synthetic_wave([300.0], [10])
    del wave["v(fb)"]
    with pytest.raises(KeyError):
        dl.slot_periods(wave, [(0, 0, 0.0, 3.0)], 0.35, 1, 3)


def test_step_and_range_codes_interpolate():
    ends = {(2, 0): 250e-12, (2, dl.FINE_TOP): 350e-12}
    codes = dl.step_codes(ends, [2])
    assert [fine for _, fine, _ in codes] == list(dl.STEP_CODES)
    assert codes[0][2] == pytest.approx(dl.STEP_MARGIN * 0.25)
    assert codes[-1][2] == pytest.approx(dl.STEP_MARGIN * 0.35)
    assert codes[2][2] == pytest.approx(dl.STEP_MARGIN * (0.25 + 0.1 * dl.CARRY / dl.FINE_TOP))

    probe = {(0, 0): 200e-12, (0, dl.FINE_TOP): 260e-12, (15, 0): 500e-12, (15, dl.FINE_TOP): 600e-12}
    codes = {(band, fine): period for band, fine, period in dl.range_codes(probe)}
    assert len(codes) == 32
    assert codes[(0, 0)] == pytest.approx(dl.RANGE_MARGIN * 0.2)
    assert codes[(5, dl.FINE_TOP)] == pytest.approx(dl.RANGE_MARGIN * (0.26 + 0.34 * 5 / 15))
    assert codes[(15, 0)] == pytest.approx(dl.RANGE_MARGIN * 0.5)
