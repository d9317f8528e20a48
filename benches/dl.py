"""Delay-line bench: the free-running ring over bands and fine codes, in one stepped transient."""

import numpy

import measure
import spicerun

BANDS = list(range(16))
FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
FINE_CODES = [0, 1, FINE_TOP // 2, FINE_TOP // 2 + 1, FINE_TOP - 1, FINE_TOP]
SETTLE_CYCLES = 2
MEASURE_CYCLES = 4
EDGE_PS = 10
CODE_OHMS = 1000
RESIDUAL = 0.01
# A 1.5 ps step still left up to 0.06 ps of noise on single LSBs at ff, over half an LSB.
MAXSTEPS = ["1p", "0.75p"]


# slowest period of a band at ss and 105 C, with the other corners as a share of it
SLOW_PERIOD_NS = (0.35, 0.031)
PROCESS_SHARE = {"ss": 1.0, "tt": 0.8, "ff": 0.7}


def slot_ns(band, process):
    period = (SLOW_PERIOD_NS[0] + SLOW_PERIOD_NS[1] * band) * PROCESS_SHARE.get(process, 1.0)
    return 1.15 * (SETTLE_CYCLES + MEASURE_CYCLES + 1.5) * period


def schedule(process):
    slots, start = [], 0.5
    for band in BANDS:
        for fine in FINE_CODES:
            slots.append((band, fine, start, start + slot_ns(band, process)))
            start += slot_ns(band, process)
    return slots, start


def bit_sources(name, width, values, slots, vdd):
    lines = []
    for bit in range(width):
        points, level = [(0.0, 0.0)], None
        for value, (_, _, start, _) in zip(values, slots):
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
    bands = [band for band, _, _, _ in slots]
    fines = [fine for _, fine, _, _ in slots]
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


def body(corner):
    slots, stop_ns = schedule(corner.process)
    stop_ns = round(stop_ns, 4)
    nodes = ["v(lin)", "v(xline.n1)", "v(xline.n2)", "v(xline.n3)", "v(lout)", "v(fb)", "v(fbpd)"]
    circuit_text = circuit(corner, slots)

    def text(step):
        control = spicerun.tran("1p", f"{stop_ns:.4f}n", nodes, maxstep=step, uic=True)
        return spicerun.deck(corner, circuit_text, control, levels=("dline",), title="dl bench")

    folder, _ = spicerun.run_steps(corner, "dl", text, stop_ns * 1e-9, MAXSTEPS)
    wave = measure.read_wrdata(folder / "wave.txt")
    time, fb = wave["time"], wave["v(fbpd)"]
    half = corner.vdd / 2

    # each code's period is the mean of line fits to the rising and the falling edges of six
    # ring nodes, which averages the interpolation error of single crossings
    series = [measure.crossings(time, wave[node], half, edge) for node in nodes for edge in ("rise", "fall")]
    period = {}
    for band, fine, start, end in slots:
        estimates = []
        for edges in series:
            window = edges[(edges > start * 1e-9) & (edges < end * 1e-9)]
            if len(window) < SETTLE_CYCLES + MEASURE_CYCLES + 1:
                raise spicerun.BenchError(f"band {band} fine {fine}: the ring does not toggle "
                                          f"({len(window)} edges in its slot)")
            used = window[SETTLE_CYCLES:SETTLE_CYCLES + MEASURE_CYCLES + 1]
            estimates.append(numpy.polyfit(numpy.arange(len(used)), used, 1)[0])
        period[(band, fine)] = numpy.mean(estimates)

    # FB edge over every code
    fb_rise = measure.edge_10_90(time, fb, 0.0, corner.vdd, "rise")
    fb_fall = measure.edge_10_90(time, fb, 0.0, corner.vdd, "fall")
    fb_edge = max(measure.most(fb_rise), measure.most(fb_fall)) * 1e12

    # range and overlap
    frequencies = [1 / value for value in period.values()]
    overlaps, margins, steps = [], [], []
    for band in BANDS:
        slow, fast = period[(band, FINE_TOP)], period[(band, 0)]
        if band + 1 in BANDS:
            next_slow, next_fast = period[(band + 1, FINE_TOP)], period[(band + 1, 0)]
            shared = 1 / next_fast - 1 / slow
            narrower = min(1 / fast - 1 / slow, 1 / next_fast - 1 / next_slow)
            overlaps.append(100 * shared / narrower)
            step = next_fast - fast
            steps.append(step)
            margins.append(100 * ((slow - fast) / (step + 2 * RESIDUAL * next_fast) - 1))

    # dither at both ends and the major carry of every band
    lsb = []
    for band in BANDS:
        for low in (0, FINE_TOP // 2, FINE_TOP - 1):
            lsb.append(period[(band, low + 1)] - period[(band, low)])
    dither = 8 * measure.worst_abs(lsb) * 1e12
    for index, value in enumerate(lsb):
        band, low = BANDS[index // 3], (0, FINE_TOP // 2, FINE_TOP - 1)[index % 3]
        print(f"lsb_band{band}_at{low}_ps = {value * 1e12:.4f}")

    for band in BANDS:
        print(f"band{band}_fast_ghz = {1e-9 / period[(band, 0)]:.4f}")
        print(f"band{band}_slow_ghz = {1e-9 / period[(band, FINE_TOP)]:.4f}")
    print(f"f_lo_ghz = {measure.least(frequencies) * 1e-9:.4f}")
    print(f"f_hi_ghz = {measure.most(frequencies) * 1e-9:.4f}")
    print(f"overlap_pct = {measure.least(overlaps):.2f}")
    print(f"span_margin_pct = {measure.least(margins):.2f}")
    print(f"band_step_max_ps = {measure.most(steps) * 1e12:.3f}")
    print(f"lsb_min_ps = {measure.least(lsb) * 1e12:.4f}")
    print(f"lsb_max_ps = {measure.most(lsb) * 1e12:.4f}")
    print(f"dither_ps = {abs(dither):.4f}")
    print(f"fb_edge_ps = {fb_edge:.3f}")


if __name__ == "__main__":
    spicerun.main(body)
