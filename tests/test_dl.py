import math
import types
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
    slots = [(3, 0, 0.0, 0.3, 1.8), (3, 1, 1.8, 2.1, 3.3), (4, 0, 3.3, 3.7, 5.7)]
    period = dl.slot_periods(wave, slots, 0.35)
    assert period[(3, 0)] == pytest.approx(300e-12, abs=1e-16)
    assert period[(3, 1)] == pytest.approx(250e-12, abs=1e-16)
    assert period[(4, 0)] == pytest.approx(400e-12, abs=1e-16)


def test_slot_periods_leave_out_the_code_step():
    wave, _ = synthetic_wave([300.0, 200.0], [4, 6])
    period = dl.slot_periods(wave, [(5, 1, 1.2, 1.4, 1.8)], 0.35)
    assert period[(5, 1)] == pytest.approx(200e-12, abs=1e-16)
    period = dl.slot_periods(wave, [(5, 1, 1.2, 1.0, 1.6)], 0.35)
    assert period[(5, 1)] > 205e-12


def test_window_holds_a_period_of_every_node_at_any_phase():
    wave, _ = synthetic_wave([300.0], [40])
    for offset in numpy.arange(0.5, 0.8, 0.01):
        slots, _ = dl.schedule([(2, 0, 0.3 * dl.LINE_MARGIN)], start=offset)
        period = dl.slot_periods(wave, slots, 0.35, least=len(dl.NODES))
        assert period[(2, 0)] == pytest.approx(300e-12, abs=1e-16)


def test_slot_periods_fails_a_short_window():
    wave, _ = synthetic_wave([300.0], [10])
    with pytest.raises(dl.spicerun.BenchError):
        dl.slot_periods(wave, [(0, 0, 0.0, 0.3, 0.55)], 0.35)


def test_slot_periods_needs_every_node():
    wave, _ = synthetic_wave([300.0], [10])
    del wave["v(fb)"]
    with pytest.raises(KeyError):
        dl.slot_periods(wave, [(0, 0, 0.0, 0.3, 3.0)], 0.35)


def test_schedule_settles_by_the_kind_of_step():
    codes = [(1, 0, 0.28), (1, dl.FINE_TOP, 0.34), (2, 0, 0.3), (2, 1, 0.3), (2, 511, 0.35), (2, 512, 0.35),
             (2, 1022, 0.4), (2, 1023, 0.4), (3, 0, 0.32)]
    slots, stop = dl.schedule(codes, lsb_bands=[2], start=0.5)
    settles = [dl.SETTLE_ENDS, dl.SETTLE_FINE_ENDS, dl.SETTLE_BAND, dl.SETTLE_BIT, dl.SETTLE_FINE,
               dl.SETTLE_FINE, dl.SETTLE_FINE, dl.SETTLE_BIT, dl.SETTLE_ENDS]
    start = 0.5
    for (band, fine, period), slot, settle in zip(codes, slots, settles):
        assert slot[:3] == (band, fine, pytest.approx(start))
        assert slot[3] == pytest.approx(start + settle * period)
        assert slot[4] == pytest.approx(slot[3] + dl.WINDOW * period)
        start = slot[4]
    assert stop == pytest.approx(start, abs=1e-4)
    assert dl.SETTLE_BIT < dl.SETTLE_FINE_ENDS < dl.SETTLE_FINE < dl.SETTLE_ENDS < dl.SETTLE_BAND


def test_line_and_step_codes_interpolate():
    probe = {(0, 0): 200e-12, (0, dl.FINE_TOP): 260e-12, (15, 0): 500e-12, (15, dl.FINE_TOP): 600e-12}
    ends = dl.probe_ends(probe)
    assert len(ends) == 32
    assert ends[(0, 0)] == pytest.approx(200e-12)
    assert ends[(5, dl.FINE_TOP)] == pytest.approx(260e-12 + 340e-12 * 5 / 15)
    assert ends[(15, 0)] == pytest.approx(500e-12)

    codes = dl.line_codes(ends, [4, 5])
    assert len(codes) == 14 * 2 + 2 * 6
    assert [(band, fine) for band, fine, _ in codes[:4]] == [(0, 0), (0, dl.FINE_TOP), (1, 0), (1, dl.FINE_TOP)]
    assert [fine for band, fine, _ in codes if band == 5] == list(dl.STEP_CODES)
    period = {(band, fine): value for band, fine, value in codes}
    assert period[(0, 0)] == pytest.approx(dl.LINE_MARGIN * 0.2)
    assert period[(15, dl.FINE_TOP)] == pytest.approx(dl.LINE_MARGIN * 0.6)
    fast, slow = ends[(5, 0)] * 1e9, ends[(5, dl.FINE_TOP)] * 1e9
    assert period[(5, dl.CARRY)] == pytest.approx(dl.LINE_MARGIN * (fast + (slow - fast) * dl.CARRY / dl.FINE_TOP))

    ends = {(2, 0): 250e-12, (2, dl.FINE_TOP): 350e-12}
    codes = dl.step_codes(ends, [2])
    assert [fine for _, fine, _ in codes] == list(dl.STEP_CODES)
    assert codes[0][2] == pytest.approx(dl.LINE_MARGIN * 0.25)
    assert codes[-1][2] == pytest.approx(dl.LINE_MARGIN * 0.35)
    assert codes[2][2] == pytest.approx(dl.LINE_MARGIN * (0.25 + 0.1 * dl.CARRY / dl.FINE_TOP))


def ring_wave(slots, period_ns, rail=0.7, step_ps=0.5):
    """Ring nodes for a stepped run, each slot at period_ns[(band, fine)] from its own start."""
    stop = slots[-1][-1]
    time = numpy.arange(0.0, stop * 1e3, step_ps)
    angle = numpy.zeros_like(time)
    offset = 0.0
    for band, fine, start, _, end in slots:
        inside = (time >= start * 1e3) & (time < end * 1e3)
        period = period_ns[(band, fine)] * 1e3
        angle[inside] = offset + (time[inside] - start * 1e3) / period
        offset += (end - start) * 1e3 / period
    wave = {"time": time * 1e-12}
    for index, node in enumerate(dl.NODES):
        wave[node] = rail / 2 * (1 + numpy.sin(2 * numpy.pi * (angle + index / 7)))
    return wave


def test_a_serving_band_missed_by_the_probe_gets_a_step_deck(monkeypatch, capsys):
    # band 8 runs 4% faster than a straight line through bands 0 and 15, so the probe's
    # interpolation leaves it out of the target while its measured ends reach it
    def period_ns(band, fine):
        line = (0.21 + 0.028 * band) * (1 + 0.25 * fine / dl.FINE_TOP)
        return line * (0.96 if band == 8 else 1.0)

    decks = {}

    def run_slots(corner, name, slots, stop_ns, maxsteps):
        decks[name] = [(band, fine) for band, fine, _, _, _ in slots]
        return ring_wave(slots, {(band, fine): period_ns(band, fine) for band, fine, _, _, _ in slots})

    monkeypatch.setattr(dl, "run_slots", run_slots)
    dl.body(types.SimpleNamespace(vdd=0.7, process="tt"))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert [fine for band, fine in decks["line"] if band == 8] == list(dl.RANGE_CODES)
    assert decks["step"] == [(8, fine) for fine in dl.STEP_CODES]
    assert int(printed["lsb_band_last"]) == 8
    lsb = 1e3 * (period_ns(8, 1) - period_ns(8, 0))
    assert float(printed["lsb_band8_at0_ps"]) == pytest.approx(lsb, abs=1e-3)
    assert float(printed["f_hi_ghz"]) == pytest.approx(1 / period_ns(0, 0), abs=1e-4)


def fake_runs(monkeypatch, period_ns):
    decks = {}

    def run_slots(corner, name, slots, stop_ns, maxsteps):
        decks[name] = [(band, fine) for band, fine, _, _, _ in slots]
        return ring_wave(slots, {(band, fine): period_ns(band, fine) for band, fine, _, _, _ in slots})

    monkeypatch.setattr(dl, "run_slots", run_slots)
    return decks


def test_the_line_deck_leaves_out_the_probe_codes(monkeypatch, capsys):
    def period_ns(band, fine):
        return (0.21 + 0.028 * band) * (1 + 0.25 * fine / dl.FINE_TOP)

    decks = fake_runs(monkeypatch, period_ns)
    dl.body(types.SimpleNamespace(vdd=0.7, process="tt"))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    probe_codes = [(band, fine) for band in (0, 15) for fine in dl.RANGE_CODES]
    assert decks["probe"] == probe_codes
    assert not set(probe_codes) & set(decks["line"])
    assert {band for band, _ in decks["line"]} == set(range(1, 15))
    assert float(printed["f_hi_ghz"]) == pytest.approx(1 / period_ns(0, 0), abs=1e-4)
    assert float(printed["f_lo_ghz"]) == pytest.approx(1 / period_ns(15, dl.FINE_TOP), abs=1e-4)
    assert float(printed["band15_fast_ghz"]) == pytest.approx(1 / period_ns(15, 0), abs=1e-4)


def test_a_probe_band_that_serves_keeps_its_lsb_pairs_in_the_line_deck(monkeypatch, capsys):
    # band 0 runs from 3.2 to 2.6 GHz, so its LSB pairs are taken
    def period_ns(band, fine):
        return (0.3125 + 0.028 * band) * (1 + 0.25 * fine / dl.FINE_TOP)

    decks = fake_runs(monkeypatch, period_ns)
    dl.body(types.SimpleNamespace(vdd=0.7, process="ss"))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["lsb_band_first"]) == 0
    assert [fine for band, fine in decks["line"] if band == 0] == list(dl.STEP_CODES)
    assert not [code for code in decks["line"] if code[0] == 15]
    lsb = 1e3 * (period_ns(0, 1) - period_ns(0, 0))
    assert float(printed["lsb_band0_at0_ps"]) == pytest.approx(lsb, abs=1e-3)
