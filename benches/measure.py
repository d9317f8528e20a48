"""Edge and waveform measurements shared by the benches."""

import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    pass


# wrdata files

def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open() as handle:
        header = handle.readline()
        while header and not header.strip():
            header = handle.readline()
        names = header.split()
        if not names:
            raise MeasureError(f"{path}: empty")
        if names[0] != "time":
            raise MeasureError(f"{path}: header starts with '{names[0]}', not 'time'")
        if len(set(names)) != len(names):
            # without wr_singlescale every vector brings its own time column
            raise MeasureError(f"{path}: repeated names in header, was wr_singlescale set?")
        rows = handle.read().splitlines()
    if not any(row.strip() for row in rows):
        raise MeasureError(f"{path}: header only")
    try:
        data = np.loadtxt(rows, ndmin=2, comments=None)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time goes backwards (more than one run in the file?)")
    return {name: data[:, column] for column, name in enumerate(names)}


# input checks

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of equal length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time goes backwards")
    return t, v


def _edges(times, least_count):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasureError("edge times must be a 1-D array")
    if times.size < least_count:
        raise MeasureError(f"{times.size} edges, at least {least_count} needed")
    if not np.all(np.isfinite(times)):
        raise MeasureError("edge times hold NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("edge times are not strictly increasing")
    return times


# crossings and edges

def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples.

    A sample exactly at level counts as high, so rising and falling crossings always alternate.
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    t, v = _waveform(t, v)
    if not math.isfinite(level):
        raise MeasureError("level must be finite")

    high = v >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    rising = high[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]
    fraction = (level - v[change]) / (v[change + 1] - v[change])
    return t[change] + fraction * (t[change + 1] - t[change])


def edge_10_90(t, v, low, high, edge):
    """10-90% transition time of every complete edge of one kind, between rails low and high.

    Edges cut by the start or end of the record are left out. An edge inside the record that
    does not reach 10% or 90% within its half cycle raises, and so does a record with no edge.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not high > low:
        raise MeasureError("high rail must be above low rail")
    t, v = _waveform(t, v)
    swing = high - low
    level10 = low + 0.1 * swing
    level90 = low + 0.9 * swing
    middle = low + 0.5 * swing

    centres = crossings(t, v, middle, "both")
    first_level, last_level = (level10, level90) if edge == "rise" else (level90, level10)
    starts = crossings(t, v, first_level, edge)
    ends = crossings(t, v, last_level, edge)
    rising_first = v[0] < middle

    # rising and falling centres alternate
    kind = np.arange(centres.size) % 2 == (0 if rising_first else 1)
    if edge == "fall":
        kind = ~kind

    times = []
    for index in np.flatnonzero(kind):
        centre = centres[index]
        first = index == 0
        last = index + 1 == centres.size
        start = np.searchsorted(starts, centre, side="right") - 1
        end = np.searchsorted(ends, centre, side="left")
        if start < 0 or (not first and starts[start] < centres[index - 1]):
            if first:
                continue
            raise MeasureError(f"{edge} edge at {centre:.6g} s does not start from the {first_level:.4g} V level")
        if end == ends.size or (not last and ends[end] > centres[index + 1]):
            if last:
                continue
            raise MeasureError(f"{edge} edge at {centre:.6g} s does not reach the {last_level:.4g} V level")
        times.append(ends[end] - starts[start])
    if not times:
        raise MeasureError(f"no complete {edge} edge in the record")
    return np.array(times)


# periods, frequency and duty cycle

def slot_periods(rises, starts, slot, settle, count, label):
    """Mean period of the first count + 1 rises after settle in each slot from starts, a line fit."""
    found = []
    for start in starts:
        edges = rises[(rises > start + settle) & (rises < start + slot)]
        if edges.size < count + 1:
            raise MeasureError(f"{label}: slot at {start:.4g} s gave {edges.size} edges, {count + 1} needed")
        edges = edges[:count + 1]
        found.append(float(np.polyfit(np.arange(edges.size), edges, 1)[0]))
    return found


def periods(times):
    return np.diff(_edges(times, 2))


def mean_frequency(rise_times):
    """Mean frequency from the first to the last edge."""
    times = _edges(rise_times, 2)
    return (times.size - 1) / (times[-1] - times[0])


def duty_cycles(rise, fall):
    """High time over period, in percent, for each cycle from a rising edge to the next one."""
    rise = _edges(rise, 2)
    fall = _edges(fall, 1)
    fall = fall[fall > rise[0]]

    # exactly one falling edge between consecutive rising edges, at most one after the last
    count = np.searchsorted(fall, rise[1:]) - np.searchsorted(fall, rise[:-1], side="right")
    if np.any(count != 1) or np.sum(fall > rise[-1]) > 1:
        raise MeasureError("rising and falling edges do not alternate")
    high = fall[: rise.size - 1] - rise[:-1]
    return 100.0 * high / np.diff(rise)


# jitter

def time_interval_error(times, nominal_period=None):
    """Edge time less the best straight-line fit, or less a grid at nominal_period with the best offset."""
    times = _edges(times, 3)
    times = times - times[0]
    index = np.arange(times.size)
    if nominal_period is None:
        slope, offset = np.polyfit(index, times, 1)
        return times - (offset + slope * index)
    error = times - index * nominal_period
    return error - error.mean()


def rms_jitter(times, nominal_period=None):
    error = time_interval_error(times, nominal_period)
    return float(np.sqrt(np.mean(error ** 2)))


def period_jitter_rms(times):
    period = periods(_edges(times, 3))
    return float(np.sqrt(np.mean((period - period.mean()) ** 2)))


# reference spur

SPUR_HARMONICS = 4


def spur_lines(edge_times, f_ref, harmonics=SPUR_HARMONICS, f_out=None):
    """Lines at k f_ref from the carrier for k = 1 to harmonics, in dBc, from rising edge times.

    We take the time interval error against a grid at the mean period over a whole number of
    reference periods. Its sinusoid at k f_ref of amplitude a is a phase modulation of
    phi = 2 pi f_out a, which puts a line of phi/2 on each side of the carrier. The specification
    takes the larger of the lines at plus and minus k f_ref, and for small-angle modulation they
    are equal. The edges sample the error at f_out, so a line at exactly f_out/2 shows as an
    error that alternates edge by edge, and its Fourier sum there is a, not a/2. A line with no
    error returns minus infinity.
    """
    times = _edges(edge_times, 3)
    if not f_ref > 0:
        raise MeasureError("f_ref must be positive")
    if int(harmonics) != harmonics or harmonics < 1:
        raise MeasureError(f"harmonics must be a whole number from 1, not {harmonics}")
    rough_frequency = mean_frequency(times)
    ratio = rough_frequency / f_ref
    if ratio < 2 * harmonics * 0.99:
        raise MeasureError(f"{ratio:.3g} edges per reference period, at least {2 * harmonics} needed "
                           f"for {harmonics} lines")
    whole = math.floor((times.size - 1) / ratio * (1 + 1e-9))
    if whole < 1:
        raise MeasureError("the edges span less than one reference period")

    # grid over exactly `whole` reference periods, so the TIE pattern repeats end to end
    count = int(round(whole * ratio))
    period = (times[count] - times[0]) / count
    index = np.arange(count)
    error = times[:count] - times[0] - index * period
    error -= error.mean()
    if f_out is None:
        f_out = 1.0 / period

    lines = []
    for k in range(1, int(harmonics) + 1):
        cycles = k * f_ref * period
        component = abs(np.mean(error * np.exp(-2j * np.pi * cycles * index)))
        if abs(cycles - 0.5) < 0.005:
            component /= 2
        line = 2 * np.pi * f_out * component
        lines.append(float(20 * np.log10(line)) if line > 0 else float("-inf"))
    return np.array(lines)


def spur_dbc(edge_times, f_ref, f_out=None, harmonics=SPUR_HARMONICS):
    """Largest line at k f_ref from the carrier for k = 1 to harmonics, in dBc."""
    return float(np.max(spur_lines(edge_times, f_ref, harmonics, f_out)))


# worst over seeds and codes

def flag_delay(t, flag, level, enable_at, window_rises):
    """Time from enable_at to the one rise of a flag that must follow the first window after it.

    The flag must be low at enable_at, rise exactly once after it, no earlier than the first
    window rise after enable_at, and stay high to the end of the record.
    """
    rises = crossings(t, flag, level, "rise")
    falls = crossings(t, flag, level, "fall")
    t, flag = _waveform(t, flag)
    if np.interp(enable_at, t, flag) >= level:
        raise MeasureError("the flag is high when the enable rises")
    rises, falls = rises[rises > enable_at], falls[falls > enable_at]
    if rises.size != 1:
        raise MeasureError(f"the flag rises {rises.size} times after the enable, not once")
    if falls.size:
        raise MeasureError(f"the flag falls again at {falls[0]:.4g} s")
    windows = np.asarray(window_rises, dtype=float)
    windows = windows[windows > enable_at]
    if windows.size == 0:
        raise MeasureError("no window opens after the enable")
    if rises[0] < windows[0]:
        raise MeasureError(f"the flag rises at {rises[0]:.4g} s, before the first window at {windows[0]:.4g} s")
    return float(rises[0] - enable_at)


def _values(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0:
        raise MeasureError("no values to pick from")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinite entries")
    return values


def least(values):
    return float(_values(values).min())


def most(values):
    return float(_values(values).max())


def worst_abs(values):
    """The value with the largest magnitude, sign kept."""
    values = _values(values)
    return float(values[np.argmax(np.abs(values))])


# logic levels and the decision-to-code latency

def levels_at(t, v, times, level):
    """Logic level (0 or 1) of v at each of times, against level, by linear interpolation."""
    t = np.asarray(t, dtype=float)
    times = np.asarray(times, dtype=float)
    if t.size < 2 or times.size == 0:
        raise MeasureError("no samples or no times to read levels at")
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError("a time to read a level at lies outside the record")
    return (np.interp(times, t, v) > level).astype(int)


def code_latency(decisions, codes, start=0, longest=4, least_changes=3):
    """Reference cycles from a decision to the code change that it makes.

    decisions[n] is the detector's decision at reference rise n (1 moves the code up) and codes[n]
    the code that the line holds at rise n. Every code change from rise start on must follow, by
    the same number of cycles, a decision of its own sign; the smallest such lag from 1 to longest
    is returned.
    """
    decisions = np.asarray(decisions, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if decisions.size != codes.size:
        raise MeasureError(f"{decisions.size} decisions for {codes.size} codes")
    steps = np.diff(codes)
    changes = np.flatnonzero(steps) + 1
    changes = changes[changes >= max(start, longest)]
    if changes.size < least_changes:
        raise MeasureError(f"{changes.size} code changes, at least {least_changes} needed")
    for lag in range(1, longest + 1):
        sources = changes - lag
        if not np.all(np.isfinite(decisions[sources])):
            continue
        if np.all(np.sign(steps[changes - 1]) == 2 * decisions[sources] - 1):
            return lag
    raise MeasureError(f"no lag of 1 to {longest} cycles gives every code change the sign of its decision")
