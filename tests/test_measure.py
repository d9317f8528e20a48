import math
import pathlib

import numpy as np
import pytest

import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
PS = 1e-12


def square_train(period, high, count, start=10 * PS, edge=20 * PS, fall_edge=None, low=0.0, rail=0.7):
    """Piecewise-linear clock with linear edges, as a time and value array."""
    fall_edge = edge if fall_edge is None else fall_edge
    time, value = [0.0], [low]
    for cycle in range(count):
        rise = start + cycle * period
        fall = rise + high
        time += [rise, rise + edge, fall, fall + fall_edge]
        value += [low, rail, rail, low]
    time.append(start + count * period)
    value.append(low)
    return np.array(time), np.array(value)


def high_fraction(rise, fall, stop, step):
    """Sampled square wave whose samples hold the exact high share of each interval."""
    grid = np.arange(0.0, stop + step / 2, step)
    rise_sum = np.concatenate([[0.0], np.cumsum(rise)])
    fall_sum = np.concatenate([[0.0], np.cumsum(fall)])
    rises = np.searchsorted(rise, grid)
    falls = np.searchsorted(fall, grid)
    high_time = grid * (rises - falls) - rise_sum[rises] + fall_sum[falls]
    return np.diff(high_time) / step


def fft_spur_dbc(rise, f_out, f_ref, reference_periods, step=0.25 * PS):
    """Larger sideband at f_out +- f_ref over the carrier, from an FFT of the square wave."""
    fall = rise + 0.5 / f_out
    spectrum = np.abs(np.fft.rfft(high_fraction(rise, fall, reference_periods / f_ref, step)))
    ratio = int(round(f_out / f_ref))
    carrier = spectrum[ratio * reference_periods]
    upper = spectrum[(ratio + 1) * reference_periods]
    lower = spectrum[(ratio - 1) * reference_periods]
    return 20 * np.log10(max(upper, lower) / carrier)


# wrdata reader

def test_read_ngspice_file():
    data = measure.read_wrdata(CASES / "wrdata_pulse.txt")
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["time"].size == data["v(a)"].size == 116
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(1.3e-9)
    assert data["v(a)"].max() == pytest.approx(0.7)


def test_ngspice_pulse_period_and_duty():
    data = measure.read_wrdata(CASES / "wrdata_pulse.txt")
    time, voltage = data["time"], data["v(a)"]
    rise = measure.crossings(time, voltage, 0.35, "rise")
    fall = measure.crossings(time, voltage, 0.35, "fall")
    assert rise == pytest.approx([5 * PS, 630 * PS, 1255 * PS], abs=1e-15)
    assert fall == pytest.approx([255 * PS, 880 * PS], abs=1e-15)
    assert measure.periods(rise) == pytest.approx([625 * PS, 625 * PS], abs=1e-15)
    assert measure.duty_cycles(rise, fall) == pytest.approx([40.0, 40.0], abs=1e-6)


def test_ngspice_rc_edge():
    data = measure.read_wrdata(CASES / "wrdata_pulse.txt")
    edges = measure.edge_10_90(data["time"], data["v(b)"], 0.0, 0.7, "rise")
    # 1 kohm into 20 fF: 2.2 tau is 44 ps, the 10 ps source ramp adds a little
    assert edges == pytest.approx(44 * PS, rel=0.06)
    assert measure.edge_10_90(data["time"], data["v(a)"], 0.0, 0.7, "fall") == pytest.approx(8 * PS)


GARBLED = {
    "empty": "",
    "blank": "\n  \n",
    "header_only": " time v(a) v(b)\n",
    "text_in_number": " time v(a)\n 0.0 0.1\n 1e-12 high\n",
    "short_row": " time v(a) v(b)\n 0.0 0.1 0.2\n 1e-12 0.3\n",
    "long_row": " time v(a)\n 0.0 0.1\n 1e-12 0.3 0.4\n",
    "time_backwards": " time v(a)\n 0.0 0.1\n 2e-12 0.2\n 1e-12 0.3\n",
    "nan": " time v(a)\n 0.0 0.1\n 1e-12 nan\n",
    "no_header": " 0.0 0.1\n 1e-12 0.2\n",
    "no_singlescale": " time v(a) time v(b)\n 0.0 0.1 0.0 0.2\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_read_rejects_garbled(tmp_path, name):
    path = tmp_path / f"{name}.txt"
    path.write_text(GARBLED[name])
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_rejects_missing(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")


# crossings

def test_crossings_of_known_ramps():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.5])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 3.5])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([2.75])
    assert measure.crossings(time, value, 0.25, "both") == pytest.approx([0.25, 2.75, 3.5])


def test_crossing_on_a_sample_counts_once():
    time = np.arange(5.0)
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    assert measure.crossings(time, value, 0.5, "rise") == pytest.approx([1.0])
    assert measure.crossings(time, value, 0.5, "fall") == pytest.approx([3.0])


def test_crossings_reject_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)


# 10-90% edges

def test_edge_10_90_rise_and_fall_not_swapped():
    time, value = square_train(312.5 * PS, 150 * PS, 6, edge=20 * PS, fall_edge=30 * PS)
    rise = measure.edge_10_90(time, value, 0.0, 0.7, "rise")
    fall = measure.edge_10_90(time, value, 0.0, 0.7, "fall")
    assert rise.size == 6 and fall.size == 6
    assert rise == pytest.approx(16 * PS)
    assert fall == pytest.approx(24 * PS)


def test_edge_10_90_skips_cut_edge_and_rejects_runt():
    time, value = square_train(312.5 * PS, 150 * PS, 4, edge=20 * PS)
    # record starts halfway up the first edge
    keep = time >= 20 * PS
    cut_time = np.concatenate([[15 * PS], time[keep]])
    cut_value = np.concatenate([[0.35], value[keep]])
    assert measure.edge_10_90(cut_time, cut_value, 0.0, 0.7, "rise").size == 3

    runt = value.copy()
    runt[(time > 330 * PS) & (time < 480 * PS)] = 0.5
    with pytest.raises(ValueError):
        measure.edge_10_90(time, runt, 0.0, 0.7, "rise")
    with pytest.raises(ValueError):
        measure.edge_10_90(time, np.zeros_like(time), 0.0, 0.7, "rise")


# period, frequency and duty

def test_period_and_frequency_at_3g2():
    rise = 7 * PS + 312.5 * PS * np.arange(40)
    assert measure.periods(rise) == pytest.approx(312.5 * PS, rel=1e-9)
    assert measure.mean_frequency(rise) == pytest.approx(3.2e9, rel=1e-9)


def test_frequency_needs_two_edges():
    with pytest.raises(ValueError):
        measure.mean_frequency([1e-9])
    with pytest.raises(ValueError):
        measure.periods([])


def test_duty_40_percent_from_waveform():
    time, value = square_train(312.5 * PS, 125 * PS, 10, edge=20 * PS)
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    assert measure.duty_cycles(rise, fall) == pytest.approx(40.0)
    inverted = 0.7 - value
    rise = measure.crossings(time, inverted, 0.35, "rise")
    fall = measure.crossings(time, inverted, 0.35, "fall")
    assert measure.duty_cycles(rise, fall) == pytest.approx(60.0)


def test_duty_pairs_each_rise_with_next_fall():
    rise = np.array([1.0, 11.0, 21.0, 31.0])
    fall = np.array([0.5, 4.0, 14.0, 24.0, 34.0])
    assert measure.duty_cycles(rise, fall) == pytest.approx([30.0, 30.0, 30.0])


def test_duty_rejects_edges_out_of_turn():
    rise = np.array([1.0, 11.0, 21.0])
    with pytest.raises(ValueError):
        measure.duty_cycles(rise, np.array([4.0, 6.0, 14.0]))
    with pytest.raises(ValueError):
        measure.duty_cycles(rise, np.array([14.0]))
    with pytest.raises(ValueError):
        measure.duty_cycles(rise, np.array([4.0, 14.0, 24.0, 26.0]))


# jitter

def test_jitter_of_alternating_offset():
    offset = 1.5 * PS
    index = np.arange(1001)
    rise = 312.5 * PS * index + offset * (-1.0) ** index
    assert measure.rms_jitter(rise) == pytest.approx(offset, rel=0.01)
    assert measure.period_jitter_rms(rise) == pytest.approx(2 * offset, rel=0.01)


def test_jitter_ignores_frequency_offset_unless_nominal_given():
    rng = np.random.default_rng(7)
    index = np.arange(2000)
    error = rng.normal(0.0, 1.0 * PS, index.size)
    rise = 312.0 * PS * index + error
    assert measure.rms_jitter(rise) == pytest.approx(1.0 * PS, rel=0.05)
    assert measure.period_jitter_rms(rise) == pytest.approx(math.sqrt(2) * PS, rel=0.05)
    assert measure.rms_jitter(rise, nominal_period=312.0 * PS) == pytest.approx(1.0 * PS, rel=0.05)
    # a 0.5 ps period error ramps to 1 ns over the run
    assert measure.rms_jitter(rise, nominal_period=312.5 * PS) > 100 * PS


# reference spur

F_OUT = 3.2e9
F_REF = 0.4e9
OFFSET = 4 * PS


def repeated_offset_train(reference_periods, offset=OFFSET, extra=1):
    """One ring period in eight short by offset, as in a locked loop with a static phase error."""
    index = np.arange(8 * reference_periods + extra)
    return 10 * PS + index / F_OUT + (index % 8) * offset / 8


def test_spur_of_repeated_offset_matches_estimate_and_fft():
    rise = repeated_offset_train(16)
    spur = measure.spur_dbc(rise, F_REF)
    exact = 20 * math.log10(math.pi * F_OUT * OFFSET / (8 * math.sin(math.pi / 8)))
    assert spur == pytest.approx(exact, abs=0.05)
    assert spur == pytest.approx(20 * math.log10(1.03 * F_OUT * OFFSET), abs=0.1)
    assert spur == pytest.approx(fft_spur_dbc(rise, F_OUT, F_REF, 16), abs=1.0)


def test_spur_of_one_displaced_edge_matches_fft():
    index = np.arange(8 * 16 + 1)
    rise = 10 * PS + index / F_OUT + np.where(index % 8 == 3, OFFSET, 0.0)
    spur = measure.spur_dbc(rise, F_REF)
    assert spur == pytest.approx(20 * math.log10(math.pi / 4 * F_OUT * OFFSET), abs=0.05)
    assert spur == pytest.approx(fft_spur_dbc(rise, F_OUT, F_REF, 16), abs=1.0)


def test_spur_of_sinusoidal_phase():
    amplitude = 2 * PS
    index = np.arange(8 * 40 + 3)
    ideal = index / F_OUT
    rise = ideal + amplitude * np.sin(2 * np.pi * F_REF * ideal + 0.3)
    expected = 20 * math.log10(2 * math.pi * F_OUT * amplitude / 2)
    assert measure.spur_dbc(rise, F_REF) == pytest.approx(expected, abs=0.05)
    assert measure.spur_dbc(rise, F_REF, f_out=F_OUT) == pytest.approx(expected, abs=0.05)


def test_spur_scales_with_offset_and_ignores_partial_period():
    small = measure.spur_dbc(repeated_offset_train(32, extra=6), F_REF)
    large = measure.spur_dbc(repeated_offset_train(32, 2 * OFFSET, extra=1), F_REF)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_spur_at_half_the_reference_period_is_not_a_first_line():
    index = np.arange(8 * 32 + 1)
    rise = index / F_OUT + np.where(index % 4 == 0, OFFSET, 0.0)
    lines = measure.spur_lines(rise, F_REF)
    assert lines[0] < -100
    assert lines[2] < -100
    assert np.argmax(lines) == 1
    assert measure.spur_dbc(rise, F_REF) == lines[1]


def test_spur_rejects_short_record():
    with pytest.raises(ValueError):
        measure.spur_dbc(repeated_offset_train(1, extra=-2), F_REF)
    with pytest.raises(ValueError):
        measure.spur_dbc(repeated_offset_train(4), 2e9)


# lines at k f_ref

def phase_modulated(amplitudes, phases=(0.3, 1.1, 2.0, 0.0), periods=40):
    """Rising edges with a sinusoidal time error of amplitudes[k - 1] at k f_ref."""
    index = np.arange(8 * periods + 1)
    ideal = index / F_OUT
    error = sum(amplitude * np.cos(2 * np.pi * k * F_REF * ideal + phase)
                for k, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1))
    return ideal + error


def expected_line(amplitude):
    return 20 * math.log10(2 * math.pi * F_OUT * amplitude / 2)


def test_spur_lines_known_answer_at_each_k():
    amplitudes = [2 * PS, 1 * PS, 0.5 * PS, 0.25 * PS]
    lines = measure.spur_lines(phase_modulated(amplitudes), F_REF)
    assert lines.size == 4
    for line, amplitude in zip(lines, amplitudes):
        assert line == pytest.approx(expected_line(amplitude), abs=0.1)


def test_spur_line_at_half_the_carrier_with_any_phase():
    # at k = 4 the edges sample the error at exactly two points a cycle
    for phase in (0.0, 0.5, 1.0):
        rise = phase_modulated([0, 0, 0, 1 * PS], phases=(0, 0, 0, phase))
        line = measure.spur_lines(rise, F_REF)[3]
        assert line == pytest.approx(expected_line(1 * PS * abs(math.cos(phase))), abs=0.1)


def test_spur_third_line_alone_is_the_largest():
    rise = phase_modulated([0, 0, 1.5 * PS, 0])
    lines = measure.spur_lines(rise, F_REF)
    assert np.argmax(lines) == 2
    assert all(line < -100 for k, line in enumerate(lines, start=1) if k != 3)
    assert measure.spur_dbc(rise, F_REF) == pytest.approx(expected_line(1.5 * PS), abs=0.1)


@pytest.mark.parametrize("first, third", [(2 * PS, 1 * PS), (1 * PS, 2 * PS)])
def test_spur_picks_the_larger_line_in_both_orders(first, third):
    spur = measure.spur_dbc(phase_modulated([first, 0, third, 0]), F_REF)
    assert spur == pytest.approx(expected_line(max(first, third)), abs=0.1)


def test_spur_lines_reject_garbled_and_short_input():
    rise = phase_modulated([1 * PS, 0, 0, 0])
    garbled = rise.copy()
    garbled[17] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.spur_lines(garbled, F_REF)
    swapped = rise.copy()
    swapped[[20, 21]] = swapped[[21, 20]]
    with pytest.raises(measure.MeasureError):
        measure.spur_lines(swapped, F_REF)
    with pytest.raises(measure.MeasureError):
        measure.spur_lines(rise[:6], F_REF)
    # six edges a reference period cannot show a line at 4 f_ref
    with pytest.raises(measure.MeasureError):
        measure.spur_lines(np.arange(60) / (6 * F_REF), F_REF)
    with pytest.raises(measure.MeasureError):
        measure.spur_lines(rise, F_REF, harmonics=0)


# worst over seeds

def test_worst_in_both_orders():
    assert measure.worst_abs([1.0, -3.0]) == -3.0
    assert measure.worst_abs([-3.0, 1.0]) == -3.0
    assert measure.worst_abs([3.0, -1.0]) == 3.0
    assert measure.worst_abs([-1.0, 3.0]) == 3.0
    assert measure.least([48.5, 51.0]) == 48.5
    assert measure.least([51.0, 48.5]) == 48.5
    assert measure.most([48.5, 51.0]) == 51.0
    assert measure.most([51.0, 48.5]) == 51.0


@pytest.mark.parametrize("pick", [measure.worst_abs, measure.least, measure.most])
def test_worst_rejects_empty_and_nan(pick):
    with pytest.raises(ValueError):
        pick([])
    with pytest.raises(ValueError):
        pick([1.0, float("nan")])


# injecting flag

def flag_wave(rise, fall=None, stop=10.0):
    time = [0.0, rise, rise + 0.1]
    value = [0.0, 0.0, 1.0]
    if fall is not None:
        time += [fall, fall + 0.1]
        value += [1.0, 0.0]
    time.append(stop)
    value.append(value[-1])
    return np.array(time), np.array(value)


def test_flag_delay_from_enable():
    time, value = flag_wave(4.0)
    assert measure.flag_delay(time, value, 0.5, 1.0, [0.5, 3.5, 7.0]) == pytest.approx(3.05)
    assert measure.flag_delay(time, value, 0.5, 2.0, [3.9]) == pytest.approx(2.05)


def test_flag_delay_rejects_early_late_and_dropped_flags():
    time, value = flag_wave(4.0)
    with pytest.raises(ValueError):
        measure.flag_delay(time, value, 0.5, 1.0, [5.0])
    with pytest.raises(ValueError):
        measure.flag_delay(time, value, 0.5, 5.0, [6.0])
    with pytest.raises(ValueError):
        measure.flag_delay(time, value, 0.5, 1.0, [])
    time, value = flag_wave(4.0, fall=6.0)
    with pytest.raises(ValueError):
        measure.flag_delay(time, value, 0.5, 1.0, [3.0])
    with pytest.raises(ValueError):
        measure.flag_delay(np.array([0.0, 1.0]), np.array([0.0, np.nan]), 0.5, 0.5, [0.7])


# logic levels and the decision-to-code latency

def test_levels_at_reads_a_square_wave():
    time, value = square_train(100 * PS, 50 * PS, 4)
    reads = np.array([40, 90, 140, 190]) * PS
    assert list(measure.levels_at(time, value, reads, 0.35)) == [1, 0, 1, 0]
    with pytest.raises(measure.MeasureError):
        measure.levels_at(time, value, [time[-1] + PS], 0.35)
    with pytest.raises(measure.MeasureError):
        measure.levels_at(time[:1], value[:1], reads, 0.35)


def bang_bang_record(lag, count=40, lock=20.3, step=1):
    """Codes of a bang-bang loop whose decision at rise n reaches the code at rise n + lag."""
    codes, decisions = [10] * lag, []
    for n in range(count):
        decisions.append(int(codes[n] < lock))
        codes.append(codes[-1] + (step if decisions[-1] else -step))
    return decisions, codes[:count]


@pytest.mark.parametrize("lag", [1, 2, 3])
def test_code_latency_finds_the_lag(lag):
    decisions, codes = bang_bang_record(lag)
    assert measure.code_latency(decisions, codes) == lag
    # a start past the first changes reads the same lag
    assert measure.code_latency(decisions, codes, start=15) == lag


def test_code_latency_catches_a_swapped_sign():
    decisions, codes = bang_bang_record(2)
    with pytest.raises(measure.MeasureError):
        measure.code_latency([1 - value for value in decisions], codes)


def test_code_latency_rejects_unequal_flat_and_garbled_records():
    decisions, codes = bang_bang_record(2)
    with pytest.raises(measure.MeasureError):
        measure.code_latency(decisions[:-1], codes)
    with pytest.raises(measure.MeasureError):
        measure.code_latency(decisions, [codes[0]] * len(codes))
    garbled = list(decisions)
    garbled[10:20] = [float("nan")] * 10
    with pytest.raises(measure.MeasureError):
        measure.code_latency(garbled, codes)
