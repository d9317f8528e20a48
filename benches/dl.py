"""Delay-line bench: the free-running ring over bands and fine codes, in stepped transients."""

import sys

import numpy

import measure
import spicerun

BANDS = list(range(16))
FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
CARRY = FINE_TOP // 2
LSB_LOWS = (0, CARRY, FINE_TOP - 1)
RANGE_CODES = (0, FINE_TOP)
STEP_CODES = (0, 1, CARRY, CARRY + 1, FINE_TOP - 1, FINE_TOP)
TARGET_GHZ = (2.4, 3.2)
EDGE_PS = 10
CODE_OHMS = 1000
RESIDUAL = 0.01
NODES = ["v(lin)", "v(xline.n1)", "v(xline.n2)", "v(xline.n3)", "v(lout)", "v(fb)", "v(fbpd)"]

# A band step parks or releases band units through one-fin devices, and the period came within
# 0.01 ps of its final value only 0.8 to 1.0 of a period later at ff, so a slot after a band step
# waits one expected period where its band's LSBs are taken, and 0.8 where only the band's ends
# are. A fine step that toggles several code bits leaves a tail on the period, 0.01 ps half a
# period after the step at ff, so it waits 0.75 of a period before an LSB slot and 0.5 before a
# band end. With 0.5 before the LSB slots too, the LSBs at 511 and 1022 read 0.006 and 0.009 ps
# longer on average at ff and 0 C and the dither 0.606 against 0.521 ps (commit d9a59ac). A step
# of one code bit had settled 0.2 of a period after it at tt, ss and ff.
SETTLE_BAND = 1.0
SETTLE_ENDS = 0.8
SETTLE_FINE = 0.75
SETTLE_FINE_ENDS = 0.5
SETTLE_BIT = 0.2

# Each slot measures one period of every ring node in a window of 1.5 expected periods, which
# holds two rising or two falling edges of every node whatever the phase of the code step. One
# period is enough, because two successive periods of one code gave LSBs that differed by 0.007
# ps rms at tt, where an LSB is about 0.06 ps.
WINDOW = 1.5
LEAST_SERIES = 6

# A 1.5 ps step still left up to 0.06 ps of noise on single LSBs at ff, over half an LSB. A 2 ps
# step moved the band ends by up to 0.19% and FB's edge from 4.00 to 4.69 ps at tt and 0 C, and
# 4 ps made the step collapse at the mux, so every deck keeps 1 ps.
MAXSTEPS = ["1p", "0.75p"]

# The probe slots are sized from a fixed estimate, which fell 5.5% short of band 15's slow end at
# tt and 105 C in run G, so they carry a wide margin. At ff a share of 0.7 fell 23% short at 105 C
# in run N, which left the probe's slot there within 0.3% of one period, so ff takes 0.8 of ss.
# The line slots are interpolated from the probe's periods in band and then in fine code, which
# came within 1.2% of the measured periods.
#
# The probe's four codes are not taken again in the line deck unless their band takes LSB pairs,
# which stay within one deck. A probe slot is longer than the line's would be, because the lowest
# estimate against a measured period was 0.95 (band 0 at fine 1023, ss, 105 C and kw = 2), and at
# tt and 105 C the probe and the line deck of commit 5cde739 gave the same four periods within
# 0.011 ps.
PROBE_MARGIN = 1.3
LINE_MARGIN = 1.03
SERVE_MARGIN = 0.03

# slowest period of a band at ss and 105 C, with the other corners as a share of it
SLOW_PERIOD_NS = (0.35, 0.031)
PROCESS_SHARE = {"ss": 1.0, "tt": 0.8, "ff": 0.8}


def estimated_ns(band, process):
    return (SLOW_PERIOD_NS[0] + SLOW_PERIOD_NS[1] * band) * PROCESS_SHARE.get(process, 1.0)


def probe_ends(probe):
    """Both fine ends of every band in s, interpolated in band from the probe's four corner codes."""
    first, last = BANDS[0], BANDS[-1]
    ends = {}
    for band in BANDS:
        for fine in RANGE_CODES:
            low, high = probe[(first, fine)], probe[(last, fine)]
            ends[(band, fine)] = low + (high - low) * (band - first) / (last - first)
    return ends


def line_codes(ends, step_bands, measured=(), margin=LINE_MARGIN):
    """Codes of the line deck with their periods in ns: both fine ends of every band, and the
    fine-step codes in the bands of step_bands, each period interpolated in fine code from ends.
    Codes in measured are left out."""
    codes = []
    for band in BANDS:
        fast, slow = ends[(band, 0)], ends[(band, FINE_TOP)]
        for fine in STEP_CODES if band in step_bands else RANGE_CODES:
            if (band, fine) not in measured:
                codes.append((band, fine, margin * 1e9 * (fast + (slow - fast) * fine / FINE_TOP)))
    return codes


def step_codes(ends, bands, margin=LINE_MARGIN):
    """Fine-step codes of the bands, each with its period in ns interpolated from the band ends."""
    codes = []
    for band in bands:
        fast, slow = ends[(band, 0)], ends[(band, FINE_TOP)]
        for fine in STEP_CODES:
            codes.append((band, fine, margin * 1e9 * (fast + (slow - fast) * fine / FINE_TOP)))
    return codes


def schedule(codes, lsb_bands=(), start=0.25):
    """Slots (band, fine, start, first, end) in ns, one after the other, for codes given with a
    period in ns. The window from first to end follows the settle after the code step."""
    slots, before = [], None
    for band, fine, period in codes:
        if before is None or band != before[0]:
            settle = SETTLE_BAND if band in lsb_bands else SETTLE_ENDS
        elif bin(fine ^ before[1]).count("1") == 1:
            settle = SETTLE_BIT
        else:
            settle = SETTLE_FINE if band in lsb_bands else SETTLE_FINE_ENDS
        first = start + settle * period
        end = first + WINDOW * period
        slots.append((band, fine, start, first, end))
        start, before = end, (band, fine)
    return slots, round(start, 4)


def bit_sources(name, width, values, slots, vdd):
    lines = []
    for bit in range(width):
        points, level = [(0.0, 0.0)], None
        for value, slot in zip(values, slots):
            start = slot[2]
            new = (value >> bit) & 1
            if level is None:
                points = [(0.0, new * vdd)]
            elif new != level:
                points.append((start * 1e-9, level * vdd))
                points.append((start * 1e-9 + EDGE_PS * 1e-12, new * vdd))
            level = new
        pwl = " ".join(f"{t:.6g} {v:.4g}" for t, v in points)
        lines.append(f"V{name}{bit} {name}{bit}_src 0 PWL({pwl})")
        lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} {CODE_OHMS}")
    return lines


def circuit(corner, slots):
    bands = [slot[0] for slot in slots]
    fines = [slot[1] for slot in slots]
    fine_nets = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
    band_nets = " ".join(f"band{bit}" for bit in reversed(range(4)))
    lines = [
        "Vdd vdd 0 {vdd}",
        "* mux held on the feedback path with the reference stopped low; static inputs are tied,",
        "* because a resistor on a gate whose stack floats makes the time step collapse",
        "Xmux 0 fb 0 vdd lin vdd 0 nandmux",
        f"Xline lin lout fb {band_nets} {fine_nets} vdd 0 dline",
        "* real loads on LOUT and FB",
        "Xdrv lout drv vdd 0 outdrv",
        "Xseg drv seg vdd 0 spine_seg",
        "Xdiv lout 0 0 dsel dselb div8 injecting cnt3 cnt2 cnt1 cnt0 vdd 0 div8sel",
        "Xtappd lout fbpd vdd 0 fbtap",
        "Xpd 0 fbpd early vdd 0 bbpd",
        "* code steps",
    ]
    lines += bit_sources("band", 4, bands, slots, corner.vdd)
    lines += bit_sources("fine", FINE_BITS, fines, slots, corner.vdd)
    lines += [".option rshunt=1e12", ".ic v(lin)=0"]
    return "\n".join(lines) + "\n"


def run_slots(corner, name, slots, stop_ns, maxsteps):
    """One stepped transient over the slots; its waveform."""
    circuit_text = circuit(corner, slots)

    def text(step):
        control = spicerun.tran("1p", f"{stop_ns:.4f}n", NODES, maxstep=step, uic=True)
        return spicerun.deck(corner, circuit_text, control, levels=("dline",), title=f"dl bench, {name}", merge=True)

    folder, _ = spicerun.run_steps(corner, name, text, stop_ns * 1e-9, maxsteps)
    return measure.read_wrdata(folder / "wave.txt")


def slot_periods(wave, slots, half, least=LEAST_SERIES):
    """Mean period of each slot, from the crossings of the ring nodes in its window.

    Every rising and every falling series whose window holds two crossings gives one period, and
    the slot's period is their mean, which averages the interpolation error of single crossings.
    The settle before the window is counted in expected periods rather than in edges, because a
    code step that meets a ring node at mid-swing can add a glitch crossing.
    """
    time = wave["time"]
    series = [measure.crossings(time, wave[node], half, edge) for node in NODES for edge in ("rise", "fall")]
    period = {}
    for band, fine, _, first, end in slots:
        estimates = []
        for edges in series:
            window = edges[(edges > first * 1e-9) & (edges < end * 1e-9)]
            if len(window) >= 2:
                estimates.append(window[1] - window[0])
        if len(estimates) < least:
            raise spicerun.BenchError(f"band {band} fine {fine}: {len(estimates)} node periods in its window, "
                                      f"{least} needed")
        period[(band, fine)] = float(numpy.mean(estimates))
    return period


def fb_edges(wave, vdd, slots):
    """Slower 10-90% edge of FB from the first slot's window on.

    The ring's first edges from uic are left out: with 14-fin stage drivers the first FB rise at
    ss, 105 C and kw = 2 took 10.9 ps against 7.2 ps for every edge at a code.
    """
    after = wave["time"] >= slots[0][3] * 1e-9
    time, fb = wave["time"][after], wave["v(fbpd)"][after]
    rise = measure.edge_10_90(time, fb, 0.0, vdd, "rise")
    fall = measure.edge_10_90(time, fb, 0.0, vdd, "fall")
    return max(measure.most(rise), measure.most(fall))


def serving_bands(ends_ghz, target=TARGET_GHZ, margin=SERVE_MARGIN):
    """Bands whose fine span, from the slow to the fast end, meets the target widened by margin.

    Band search never picks a band whose whole span lies outside the target, so its fine step
    never reaches the output. ends_ghz maps each band to its (fast, slow) frequency in GHz.
    """
    if not ends_ghz:
        raise ValueError("no band ends")
    low, high = target[0] / (1 + margin), target[1] * (1 + margin)
    bands = []
    for band, ends in sorted(ends_ghz.items()):
        fast, slow = (float(value) for value in ends)
        if not (numpy.isfinite(fast) and numpy.isfinite(slow)) or slow <= 0 or fast <= slow:
            raise ValueError(f"band {band}: fast end {fast} GHz is not above slow end {slow} GHz")
        if slow <= high and fast >= low:
            bands.append(band)
    if not bands:
        raise ValueError(f"no band meets {target[0]} to {target[1]} GHz")
    return bands


def body(corner):
    # probe: the four corner codes of the line, to size the line deck
    codes = [(band, fine, PROBE_MARGIN * estimated_ns(band, corner.process))
             for band in (BANDS[0], BANDS[-1]) for fine in RANGE_CODES]
    slots, stop_ns = schedule(codes)
    wave = run_slots(corner, "probe", slots, stop_ns, MAXSTEPS)
    probe = slot_periods(wave, slots, corner.vdd / 2)
    fb_edge = fb_edges(wave, corner.vdd, slots)

    # line deck: both fine ends of every band, and the LSB pairs of the bands that the probe
    # expects to serve
    guess = probe_ends(probe)
    expected = serving_bands({band: (1e-9 / guess[(band, 0)], 1e-9 / guess[(band, FINE_TOP)]) for band in BANDS})
    period = {code: value for code, value in probe.items() if code[0] not in expected}
    slots, stop_ns = schedule(line_codes(guess, expected, period), expected)
    wave = run_slots(corner, "line", slots, stop_ns, MAXSTEPS)
    period.update(slot_periods(wave, slots, corner.vdd / 2))
    fb_edge = max(fb_edge, fb_edges(wave, corner.vdd, slots))
    ends = {(band, fine): period[(band, fine)] for band in BANDS for fine in RANGE_CODES}

    # serving bands from the measured ends; a serving band that the probe missed gets its LSB
    # pairs in a deck of its own
    served = serving_bands({band: (1e-9 / ends[(band, 0)], 1e-9 / ends[(band, FINE_TOP)]) for band in BANDS})
    if served != list(range(served[0], served[-1] + 1)):
        raise spicerun.BenchError(f"serving bands {served} are not adjacent, so the line is not monotonic")
    missed = [band for band in served if band not in expected]
    if missed:
        print(f"serving bands {missed} were not expected from the probe, so they get a step deck", file=sys.stderr)
        slots, stop_ns = schedule(step_codes(ends, missed), missed)
        wave = run_slots(corner, "step", slots, stop_ns, MAXSTEPS)
        period.update(slot_periods(wave, slots, corner.vdd / 2))
        fb_edge = max(fb_edge, fb_edges(wave, corner.vdd, slots))

    # range and overlap from the line deck; the line is monotonic in band and fine code, so the
    # lowest frequency is band 15 at the top fine code and the highest band 0 at fine 0
    frequencies = [1 / value for value in ends.values()]
    overlaps, margins, steps = [], [], []
    for band in BANDS[:-1]:
        slow, fast = ends[(band, FINE_TOP)], ends[(band, 0)]
        next_slow, next_fast = ends[(band + 1, FINE_TOP)], ends[(band + 1, 0)]
        shared = 1 / next_fast - 1 / slow
        narrower = min(1 / fast - 1 / slow, 1 / next_fast - 1 / next_slow)
        overlaps.append(100 * shared / narrower)
        step = next_fast - fast
        steps.append(step)
        margins.append(100 * ((slow - fast) / (step + 2 * RESIDUAL * next_fast) - 1))

    # dither at both ends and the major carry of every serving band
    lsb = {(band, low): period[(band, low + 1)] - period[(band, low)] for band in served for low in LSB_LOWS}
    dither = 8 * measure.worst_abs(lsb.values()) * 1e12
    print(f"lsb_band_first = {served[0]}")
    print(f"lsb_band_last = {served[-1]}")
    for (band, low), value in lsb.items():
        print(f"lsb_band{band}_at{low}_ps = {value * 1e12:.4f}")

    for band in BANDS:
        print(f"band{band}_fast_ghz = {1e-9 / ends[(band, 0)]:.4f}")
        print(f"band{band}_slow_ghz = {1e-9 / ends[(band, FINE_TOP)]:.4f}")
    print(f"f_lo_ghz = {measure.least(frequencies) * 1e-9:.4f}")
    print(f"f_hi_ghz = {measure.most(frequencies) * 1e-9:.4f}")
    print(f"overlap_pct = {measure.least(overlaps):.2f}")
    print(f"span_margin_pct = {measure.least(margins):.2f}")
    print(f"band_step_max_ps = {measure.most(steps) * 1e12:.3f}")
    print(f"lsb_min_ps = {measure.least(lsb.values()) * 1e12:.4f}")
    print(f"lsb_max_ps = {measure.most(lsb.values()) * 1e12:.4f}")
    print(f"dither_ps = {abs(dither):.4f}")
    print(f"fb_edge_ps = {fb_edge * 1e12:.3f}")


if __name__ == "__main__":
    spicerun.main(body)
