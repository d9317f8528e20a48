"""Model bench: block measurements for the delay tables, the fit, and the RTL against the model."""

import json
import math
import os
import pathlib
import signal
import sys
import threading
import time
from concurrent import futures

import numpy

import bbpd
import measure
import spicerun

sys.path.insert(0, str(spicerun.ROOT))

from model.tables import EDGES, FINE_TOP, SEGMENTS, Tables  # noqa: E402

BANDS = 16
SHAPE_BANDS = (0, 7, 15)
SHAPE_CODES = (0, 341, 682, FINE_TOP)
FINE_BITS = 10
# A cycle that starts within 0.4 periods of a code step came out up to 15 ps off, and one that starts
# 0.44 periods or more after it within 0.25 ps of the settled cycle (ring deck at tt, merged, 4 ps
# step and no settle, against run G's tables at tt).
SETTLE_PERIODS = 0.6
MEASURE_CYCLES = 1
CODE_OHMS = 1000
REF_OHMS = 50
REF_RAMP = 50e-12
EN_RAMP = 20e-12
TARGET_HZ = 3.2e9
# At 3 ps the stepped ring's slot periods stayed within 0.15 ps of run G's at tt (2 ps, not merged)
# for 12% less CPU than 2 ps. 4 and 5 ps saved little more and moved single segments by up to 0.7 ps.
MAXSTEPS = ("3p", "2p", "1.5p")

# slowest period of a band at ss and 105 C, and the other corners as a share of it
SLOW_PERIOD_NS = (0.35, 0.031)
PROCESS_SHARE = {"ss": 1.0, "tt": 0.8, "ff": 0.7}

# Fine code 0 runs at 0.74 to 0.81 of the slowest period in band 0 and 0.88 to 0.91 in band 15
# (run G's tables at tt, ss and ff), so its share is taken at the top of that spread.
FAST_SHARE = (0.81, 0.0067)

# ring nodes in order round the loop, with the segment that drives each
NODES = ("lin", "xline.n1", "xline.n2", "xline.n3", "lout", "fb")
DRIVERS = ("stage1", "stage2", "stage3", "stage4", "tap", "mux")

# spine nodes from LOUT out, each a stage or segment apart
SPINE_NODES = ("xspine.s0", "xspine.s1", "xspine.s2", "xspine.s3", "xspine.s4", "xspine.s5", "xspine.s6",
               "xspine.s7", "xspine.s8", "ckout")


def div8sel(ck, ref, en, sel, selb, div8, cnt):
    """The one instance line of div8sel, so a change of its ports touches only this line."""
    return f"Xdiv {ck} {ref} {en} {sel} {selb} {div8} injecting {' '.join(cnt)} vdd 0 div8sel"


def pwl(points):
    return " ".join(f"{time:.6e} {value:.5g}" for time, value in points)


def code_sources(name, width, values, starts, vdd):
    """One PWL source a code bit through CODE_OHMS, stepping at each start."""
    lines = []
    for bit in range(width):
        levels = [(value >> bit) & 1 for value in values]
        points = [(0.0, levels[0] * vdd)]
        for before, after, start in zip(levels, levels[1:], starts[1:]):
            if before != after:
                points += [(start, before * vdd), (start + 10e-12, after * vdd)]
        lines.append(f"V{name}{bit} {name}{bit}_src 0 PWL({pwl(points)})")
        lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} {CODE_OHMS}")
    return lines


def ring_circuit(corner, bands, fines, starts, refin_points, en_points, vdd_points=None):
    """The whole ring with refbuf, div8sel, bbpd and the spine as its loads."""
    fine_nets = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
    lines = [
        f"Vdd vdd 0 PWL({pwl(vdd_points)})" if vdd_points else "Vdd vdd 0 {vdd}",
        f"Vrefin refin_src 0 PWL({pwl(refin_points)})",
        f"Rrefin refin_src refin {REF_OHMS}",
        "Crefin refin 0 {0.15f*kc}",
        "Xref refin refb vdd 0 refbuf",
        "Xmux refb fb sel selb lin vdd 0 nandmux",
        f"Xline lin lout fb band3 band2 band1 band0 {fine_nets} vdd 0 dline",
        f"Ven en_src 0 PWL({pwl(en_points)})",
        f"Ren en_src en {CODE_OHMS}",
        "Cen en 0 {0.15f*kc}",
        div8sel("lout", "refb", "en", "sel", "selb", "div8", ["cnt3", "cnt2", "cnt1", "cnt0"]),
        "Xtappd lout fbpd vdd 0 fbtap",
        "Xpd refb fbpd early vdd 0 bbpd",
        "Xspine lout ckout vdd 0 spine",
        # logic inputs on div8, the count and early
        "Cdiv8 div8 0 0.3f",
        "Ccnt3 cnt3 0 0.3f",
        "Ccnt2 cnt2 0 0.3f",
        "Ccnt1 cnt1 0 0.3f",
        "Ccnt0 cnt0 0 0.3f",
        "Cearly early 0 0.3f",
    ]
    lines += code_sources("band", 4, bands, starts, corner.vdd)
    lines += code_sources("fine", FINE_BITS, fines, starts, corner.vdd)
    # The detector's regeneration on each REFB rise stalls ngspice's step control at the default
    # charge tolerance, so the tolerance is tightened as in the select bench.
    lines += [".option rshunt=1e12 chgtol=1e-16", ".ic v(lin)=0"]
    return "\n".join(lines) + "\n"


def run_ring(corner, name, circuit, stop, vectors):
    def text(step):
        control = spicerun.tran("1p", f"{stop:.6e}", vectors, maxstep=step, uic=True)
        return spicerun.deck(corner, circuit, control, levels=("dline", "spine"), merge=True, title=f"model {name}")

    folder, _ = spicerun.run_steps(corner, name, text, stop, MAXSTEPS)
    return measure.read_wrdata(folder / "wave.txt")


class Edges:
    """Crossings of the written nodes at mid-rail, looked up by node, direction and time."""

    def __init__(self, wave, level):
        self.time = wave["time"]
        self.found = {}
        for key, values in wave.items():
            if key == "time":
                continue
            node = key[2:-1]
            for edge in EDGES:
                self.found[(node, edge)] = measure.crossings(self.time, values, level, edge)

    def __call__(self, node, edge):
        return self.found[(node, edge)]

    def after(self, node, edge, time, within=2e-9):
        times = self.found[(node, edge)]
        later = times[(times > time) & (times < time + within)]
        if later.size == 0:
            raise spicerun.BenchError(f"no {node} {edge} within {within * 1e12:.0f} ps after {time * 1e9:.4f} ns")
        return float(later[0])

    def before(self, node, edge, time, within=2e-9):
        times = self.found[(node, edge)]
        earlier = times[(times <= time) & (times > time - within)]
        if earlier.size == 0:
            raise spicerun.BenchError(f"no {node} {edge} within {within * 1e12:.0f} ps before {time * 1e9:.4f} ns")
        return float(earlier[-1])


def other(edge):
    return "fall" if edge == "rise" else "rise"


def spine_edge(edges, time):
    """The CKOUT edge that a LOUT edge at time makes, and its direction.

    The spine's delay can be longer than half a ring period (ff, doubled wire loads), so the first
    CKOUT edge after a LOUT edge may be the last one's. The edge is followed node by node instead.
    """
    for node in SPINE_NODES:
        following = []
        for edge in EDGES:
            times = edges(node, edge)
            later = times[times > time]
            if later.size:
                following.append((float(later[0]), edge))
        if not following:
            raise spicerun.BenchError(f"no {node} edge after {time * 1e9:.4f} ns")
        time, edge = min(following)
    return time, edge


def cycle_delays(edges, lin_start, first="rise"):
    """Segment delays of one ring cycle that starts with a LIN edge, keyed by (segment, output edge)."""
    found = {}
    time = lin_start
    for start_edge in (first, other(first)):
        edge = start_edge
        for node, driver in zip(NODES[1:] + NODES[:1], DRIVERS):
            edge = other(edge) if driver != "mux" else edge
            following = edges.after(node, edge, time)
            found[(driver, edge)] = following - time
            time = following
    return found


# delay tables from the stepped ring

def slot_codes():
    slots = []
    for band in range(BANDS):
        codes = SHAPE_CODES if band in SHAPE_BANDS else (0, FINE_TOP)
        slots += [(band, code) for code in codes]
    return slots


def slot_period(band, fine, process):
    """Estimated ring period of a code, at or above the slowest seen at that corner."""
    slow = (SLOW_PERIOD_NS[0] + SLOW_PERIOD_NS[1] * band) * 1e-9 * PROCESS_SHARE.get(process, 1.0)
    fast = FAST_SHARE[0] + FAST_SHARE[1] * band
    return slow * (fast + (1 - fast) * fine / FINE_TOP)


def slot_length(band, fine, process):
    """Settle, a wait of up to half a period for a LIN edge, the measured cycles and a margin."""
    return 1.1 * (SETTLE_PERIODS + 0.5 + MEASURE_CYCLES + 0.2) * slot_period(band, fine, process)


def first_lin_edge(edges, after, before):
    """The first LIN edge of either direction inside a slot, and its direction."""
    found = []
    for edge in EDGES:
        times = edges("lin", edge)
        times = times[(times > after) & (times < before)]
        if times.size:
            found.append((float(times[0]), edge))
    if not found:
        raise spicerun.BenchError(f"no LIN edge between {after * 1e9:.4f} and {before * 1e9:.4f} ns")
    return min(found)


def measure_tables(corner):
    slots = slot_codes()
    starts, time = [], 0.3e-9
    for band, fine in slots:
        starts.append(time)
        time += slot_length(band, fine, corner.process)
    # The spine's CKOUT edges of the last slot come up to a period after its cycle.
    stop = round((time + slot_period(*slots[-1], corner.process)) * 1e12) * 1e-12
    circuit = ring_circuit(corner, [band for band, _ in slots], [fine for _, fine in slots], starts,
                           [(0.0, 0.0)], [(0.0, 0.0)])
    vectors = [f"v({node})" for node in NODES + SPINE_NODES] + ["v(div8)"]
    wave = run_ring(corner, "ring", circuit, stop, vectors)
    edges = Edges(wave, corner.vdd / 2)

    delays = {}
    spine, count = {"rise": [], "fall": []}, []
    ends = starts[1:] + [stop]
    for (band, fine), start, end in zip(slots, starts, ends):
        settled = start + SETTLE_PERIODS * slot_period(band, fine, corner.process)
        cycles, time = [], settled
        for _ in range(MEASURE_CYCLES):
            lin_start, first = first_lin_edge(edges, time, end)
            cycles.append(cycle_delays(edges, lin_start, first))
            cycle_end = lin_start + sum(cycles[-1].values())
            if cycle_end >= end:
                raise spicerun.BenchError(f"band {band} fine {fine}: the measured cycle runs past its slot")
            time = cycle_end - 1e-15
        delays[(band, fine)] = {key: float(numpy.mean([cycle[key] for cycle in cycles])) for key in cycles[0]}

        # spine delays from the first LOUT rise and fall after the settle, count delays from the slot
        lout_rise = edges.after("lout", "rise", settled)
        for lout_edge, from_rise in ((lout_rise, True), (edges.after("lout", "fall", lout_rise), False)):
            time, edge = spine_edge(edges, lout_edge)
            spine[edge].append((time - lout_edge, from_rise))
        for edge in EDGES:
            for time in edges("div8", edge)[(edges("div8", edge) > start) & (edges("div8", edge) < end)]:
                count.append(time - edges.before("lout", "rise", time, 1e-9))

    fine_codes = [list(SHAPE_CODES if band in SHAPE_BANDS else (0, FINE_TOP)) for band in range(BANDS)]
    table = {segment: {edge: [[delays[(band, code)][(segment, edge)] for code in fine_codes[band]]
                              for band in range(BANDS)] for edge in EDGES} for segment in SEGMENTS}
    if not spine["rise"] or not spine["fall"] or not count:
        raise spicerun.BenchError("no CKOUT or DIV8 edges to time")
    rise_from_fall = [not from_rise for _, from_rise in spine["rise"]]
    if 0 < numpy.mean(rise_from_fall) < 1:
        raise spicerun.BenchError("CKOUT rises follow both LOUT edges")
    spine_inverts = int(rise_from_fall[0])
    figures = {
        "spine_rise_s": float(numpy.mean([delay for delay, _ in spine["rise"]])),
        "spine_fall_s": float(numpy.mean([delay for delay, _ in spine["fall"]])),
        "spine_inverts": spine_inverts,
        "count_delay_s": float(numpy.mean(count)),
    }
    return fine_codes, table, figures


# window, reference path and REFB load, at a code near 3.2 GHz

def target_code(tables, target_hz=TARGET_HZ):
    """Slowest band whose fastest code reaches the target, and the fine code nearest to it."""
    period = 1 / target_hz
    bands = [band for band in range(BANDS) if tables.period(band, 0) <= period]
    if not bands:
        raise spicerun.BenchError(f"no band reaches {target_hz * 1e-9:.2f} GHz")
    band = max(bands)
    codes = numpy.arange(FINE_TOP + 1)
    periods = numpy.array([tables.period(band, int(code)) for code in codes])
    return band, int(codes[numpy.argmin(numpy.abs(periods - period))])


def window_schedule(period):
    """Reference and enable: REFB held high, injection, a disable, then a reload and a stop low."""
    ref_period = 8 * period
    high_from = 0.3e-9 + 7 * period
    high_to = high_from + 7 * period
    enable_on = high_to + 0.1e-9
    first = high_to + 0.6e-9
    injected = [first + n * ref_period for n in range(4)]
    enable_off = injected[-1] + 2 * period
    enable_again = injected[-1] + 0.6 * ref_period
    reload = injected[-1] + ref_period
    stop = reload + 2 * ref_period + 1.0e-9
    refin = [(0.0, 0.0), (high_from, 0.0), (high_from + REF_RAMP, 1.0), (high_to, 1.0), (high_to + REF_RAMP, 0.0)]
    for rise in injected + [reload]:
        refin += [(rise - REF_RAMP / 2, 0.0), (rise + REF_RAMP / 2, 1.0),
                  (rise + ref_period / 2 - REF_RAMP / 2, 1.0), (rise + ref_period / 2 + REF_RAMP / 2, 0.0)]
    en = [(0.0, 0.0), (enable_on, 0.0), (enable_on + EN_RAMP, 1.0), (enable_off, 1.0),
          (enable_off + EN_RAMP, 0.0), (enable_again, 0.0), (enable_again + EN_RAMP, 1.0)]
    marks = {"low": (0.3e-9, high_from), "high": (high_from + 2 * period, high_to), "inject": (first, enable_off),
             "reload": (reload, stop)}
    return refin, en, stop, marks


def mean_period(rises, start, end):
    window = rises[(rises > start) & (rises < end)]
    if window.size < 3:
        raise spicerun.BenchError(f"{window.size} ring edges between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return float(numpy.polyfit(numpy.arange(window.size), window, 1)[0])


def measure_window(corner, band, fine, period):
    refin, en, stop, marks = window_schedule(period)
    vdd = corner.vdd
    circuit = ring_circuit(corner, [band], [fine], [0.0],
                           [(time, level * vdd) for time, level in refin],
                           [(time, level * vdd) for time, level in en])
    vectors = ["v(lin)", "v(lout)", "v(fb)", "v(refb)", "v(sel)"]
    wave = run_ring(corner, "window", circuit, round(stop * 1e12) * 1e-12, vectors)
    edges = Edges(wave, vdd / 2)

    lout_rises = edges("lout", "rise")
    low = mean_period(lout_rises, *marks["low"])
    high = mean_period(lout_rises, *marks["high"])

    opens, closes, reference_paths, expiries = [], [], [], []
    refb_rises = edges("refb", "rise")
    sel_rises = edges("sel", "rise")
    for sel_rise in sel_rises[sel_rises > marks["inject"][0]]:
        opens.append(sel_rise - edges.before("lout", "rise", sel_rise, period))
        sel_fall = edges.after("sel", "fall", sel_rise, 4 * period)
        # The ring waits for a late reference inside the window, so the last LOUT fall can be
        # more than one period before the close.
        lout_fall = edges.before("lout", "fall", sel_fall, 2 * period)
        inside = refb_rises[(refb_rises > sel_rise) & (refb_rises < sel_fall)]
        if inside.size:
            closes.append(sel_fall - max(lout_fall, inside[0]))
            reference_paths.append(edges.after("lin", "rise", inside[0], period) - inside[0])
        else:
            expiries.append((sel_rise, edges.after("lin", "rise", lout_fall, 4 * period) - lout_fall))
    # The first window after the enable can expire just before its reference: div8sel re-phases
    # on a REFB edge sampled by the ring, and where that edge falls next to a ring edge the window
    # opens a whole ring period early (at tt with the pmos-type fine loads of commit 9c51163, since
    # taken back, the window closed 1.3 ps before the reference). Only that window may expire
    # before the reload.
    early = [expiry for expiry in expiries if expiry[0] < marks["reload"][0]]
    expiries = [expiry for expiry in expiries if expiry[0] >= marks["reload"][0]]
    first_window = sel_rises[sel_rises > marks["inject"][0]][0]
    if len(early) > 1 or (early and early[0][0] != first_window):
        raise spicerun.BenchError(f"window deck: {len(early)} windows expired between the enable and the reload")
    if len(reference_paths) != 3 - len(early) or len(expiries) != 2:
        raise spicerun.BenchError(f"window deck: {len(reference_paths)} injected and {len(expiries)} expired windows "
                                  f"after the reload, {3 - len(early)} and 2 expected")
    print(f"window_first_expired = {len(early)}")
    return {
        "mux_ref_rise_s": float(numpy.mean(reference_paths)),
        "window_open_s": float(numpy.mean(opens)),
        "window_close_s": float(numpy.mean(closes)),
        "expire_first_s": float(expiries[0][1]),
        "expire_s": float(expiries[1][1]),
        "refb_high_load": high / low - 1,
    }, low, high


# supply slope of the ring period, at the codes of both ends of the output range

SUPPLY_TARGETS_HZ = (2.4e9, 3.2e9)
# vdd is stepped this far either side of the corner's own, and the slope is the central difference
SUPPLY_STEP_V = 0.01
SUPPLY_CYCLES = 3


def measure_supply(corner, tables):
    """Share of change of the free-running ring period per volt of vdd at each target's code."""
    slots = [(target_code(tables, target), volts) for target in SUPPLY_TARGETS_HZ
             for volts in (-SUPPLY_STEP_V, SUPPLY_STEP_V)]
    lengths = [1.1 * (SETTLE_PERIODS + 0.5 + SUPPLY_CYCLES + 0.3) * tables.period(*code) for code, _ in slots]
    starts = list(0.3e-9 + numpy.concatenate([[0.0], numpy.cumsum(lengths[:-1])]))
    stop = round((starts[-1] + lengths[-1]) * 1e12) * 1e-12
    vdd = [(0.0, corner.vdd + slots[0][1])]
    for before, after, start in zip(slots, slots[1:], starts[1:]):
        vdd += [(start, corner.vdd + before[1]), (start + 10e-12, corner.vdd + after[1])]
    circuit = ring_circuit(corner, [band for (band, _), _ in slots], [fine for (_, fine), _ in slots], starts,
                           [(0.0, 0.0)], [(0.0, 0.0)], vdd_points=vdd)
    wave = run_ring(corner, "ring_supply", circuit, stop, ["v(lin)"])
    # The crossings are taken at the corner's own mid-rail, which moves by 5 mV at most against
    # the stepped one, the same in every cycle of a slot.
    rises = Edges(wave, corner.vdd / 2)("lin", "rise")
    periods = {}
    for (code, volts), start, length in zip(slots, starts, lengths):
        settled = start + SETTLE_PERIODS * tables.period(*code)
        window = rises[(rises > settled) & (rises < start + length)]
        if window.size < SUPPLY_CYCLES + 1:
            raise spicerun.BenchError(f"supply deck: {window.size} LIN rises at band {code[0]} fine {code[1]}, "
                                      f"{volts * 1e3:+.0f} mV")
        periods[(code, volts)] = (window[SUPPLY_CYCLES] - window[0]) / SUPPLY_CYCLES
    found = []
    for target in SUPPLY_TARGETS_HZ:
        code = target_code(tables, target)
        slope = supply_slope(periods[(code, -SUPPLY_STEP_V)], periods[(code, SUPPLY_STEP_V)], SUPPLY_STEP_V)
        found.append((tables.period(*code), slope, code))
    return sorted(found)


def supply_slope(low_s, high_s, step_v):
    """Share of change of the period per volt, from the periods at vdd - step_v and vdd + step_v."""
    if not (low_s > 0 and high_s > 0 and step_v > 0):
        raise spicerun.BenchError(f"supply slope from periods {low_s} and {high_s} s at {step_v} V")
    return (high_s - low_s) / (2 * step_v) / ((high_s + low_s) / 2)


# detector, the short version of the phase-detector bench

def measure_detector(corner):
    # The sense of the decision is measured too, so that a detector wired the wrong way round
    # turns the model's loop round as it would the circuit's. The probe places d by its skew at the
    # pins, because the tap's own delay is 15 to 22 ps: placed 20 ps either side of ck by the tap's
    # input, d came after ck both times at ss with doubled wire loads.
    centre, lag = bbpd.calibrate(corner, 0, "pd_calibrate")
    probe = bbpd.Cycles(corner, 0, [centre - bbpd.FAR, centre + bbpd.FAR], "pd_sense", lag=lag)
    inverted = bbpd.sense(probe.early_decision)
    offset, _, runs = bbpd.flip_point(corner, 0, centre, bbpd.NOMINAL_SPAN, "pd", lag, inverted=inverted)
    # The decision time is taken either side of the flip, where the model needs it.
    timed = bbpd.decision_times(corner, runs, offset, (offset - bbpd.DECIDE_SKEW, offset + bbpd.DECIDE_SKEW), lag,
                                "pd_decide", inverted)
    decide = max(time for _, _, time in timed)
    return {"pd_offset_s": float(offset), "pd_decide_s": float(decide), "pd_inverted": int(inverted)}


def fit(corner):
    # the detector first, because it is the short run and a broken detector stops the fit
    detector = measure_detector(corner)
    fine_codes, table, figures = measure_tables(corner)
    figures.update(detector)
    provisional = dict(mux_ref_rise_s=1e-12, window_open_s=1e-12, window_close_s=1e-12, expire_s=1e-12,
                       expire_first_s=1e-12, refb_high_load=0.0)
    tables = Tables(corner=corner.name, fine_codes=fine_codes, delay=table, **provisional, **figures)
    band, fine = target_code(tables)
    window, low, high = measure_window(corner, band, fine, tables.period(band, fine))
    figures.update(window)
    supply = measure_supply(corner, tables)
    tables = Tables(corner=corner.name, fine_codes=fine_codes, delay=table, source=f"benches/model.py at {corner.name}",
                    supply_periods_s=[period for period, _, _ in supply],
                    supply_slope_per_v=[slope for _, slope, _ in supply], **figures)
    tables.save(corner.dir / "tables.json")

    print(f"window_band = {band}")
    print(f"window_fine = {fine}")
    print(f"ring_low_ps = {low * 1e12:.3f}")
    print(f"ring_high_ps = {high * 1e12:.3f}")
    print(f"table_period_ps = {tables.period(band, fine) * 1e12:.3f}")
    for name, value in figures.items():
        if name.endswith("_s"):
            print(f"{name[:-2]}_ps = {value * 1e12:.3f}")
    print(f"refb_high_load_pct = {tables.refb_high_load * 100:.4f}")
    for period, slope, (band, fine) in supply:
        megahertz = round(1e-6 / (8 * period), -1)
        print(f"supply_{megahertz:.0f}mhz_band = {band}")
        print(f"supply_{megahertz:.0f}mhz_fine = {fine}")
        print(f"supply_{megahertz:.0f}mhz_pct_per_mv = {slope * 0.1:.4f}")
    print(f"pd_inverted = {tables.pd_inverted}")
    for band in range(BANDS):
        print(f"band{band}_fast_ghz = {1e-9 / tables.period(band, 0):.4f}")
        print(f"band{band}_slow_ghz = {1e-9 / tables.period(band, FINE_TOP):.4f}")
    return tables


# the RTL against the fitted model

RTL = ("ref_watchdog", "bb_acc", "band_search", "lock_det", "seq", "regs", "mdll_ctrl")
RTL_CASES = 7
FIGURES = ("lock_us", "lock_seen", "lock_err_ps", "lock_search_us", "lock_enable_us", "lock_acquire_us", "lock_qualify_us",
           "lock_band", "lock_distance_lsb",
           "relock_us", "relock_seen", "relock_low_us", "relock_high_us", "relock_codes_held",
           "lock_400mhz_us", "lock_400mhz_seen", "lock_400mhz_err_ps",
           "min_half_pct", "min_half_phase", "min_half_level", "min_half_return_ps", "min_half_at_us",
           "min_half_from_return_ns", "min_half_after_return",
           "refloss_events", "refloss_unlocked", "refloss_not_lost", "refloss_lost_max_ns", "refloss_relock_max_us",
           "lock_far_band", "lock_far_boundary", "lock_far_count_lsb", "lock_far_placed",
           "lock_far_low_us", "lock_far_low_seen", "lock_far_low_lsb", "lock_far_low_count", "lock_far_low_scale_pct",
           "lock_far_high_us", "lock_far_high_seen", "lock_far_high_lsb", "lock_far_high_count", "lock_far_high_scale_pct",
           "fail_100mhz", "fail_100mhz_us", "fail_800mhz", "fail_800mhz_us",
           "bw_mhz", "bw_locked_us", "bw_noise", "bw_period_amplitude_ps")


def run_rtl(corner, tables_path, noise_sources):
    import resource
    import shutil

    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    if not shutil.which("iverilog"):
        raise spicerun.BenchError("iverilog is not installed")
    sources = [spicerun.ROOT / "rtl" / f"{name}.sv" for name in RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    harness = spicerun.ROOT / "tb" / "harness.py"
    if missing or not harness.is_file():
        raise spicerun.BenchError(f"missing {' '.join(missing + ([] if harness.is_file() else [str(harness)]))}")
    sys.path.insert(0, str(spicerun.ROOT / "model"))
    folder = corner.dir / "rtl"
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="mdll_ctrl", build_args=["-g2012"], build_dir=folder / "build",
                 timescale=("1ps", "1ps"))
    environment = {"MODEL_TABLES": str(tables_path), "MODEL_RESULTS": str(results)}
    if noise_sources is not None:
        environment["MODEL_NOISE"] = json.dumps(noise_sources.as_dict())
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    xml = runner.test(test_module="rtl_cases", hdl_toplevel="mdll_ctrl", build_dir=folder / "build",
                      test_dir=folder, seed=1, extra_env=environment)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"rtl_cpu_s = {after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime:.2f}")
    tests, failures = get_results(pathlib.Path(xml))
    found = json.loads(results.read_text()) if results.is_file() else {}
    # the supply steps' and the drifts' figures in the order that their cases recorded them
    for name in FIGURES + tuple(name for name in found if name.startswith(("supply_", "drift_"))):
        if found.get(name) is not None:
            print(f"{name} = {found[name]:.4g}" if isinstance(found[name], float) else f"{name} = {found[name]}")
    for index, gain in enumerate(found.get("bw_gains", [])):
        print(f"bw_gain_{index} = {gain:.4f}")
    if tests != RTL_CASES or failures:
        raise spicerun.BenchError(f"{failures} of {tests} RTL cases failed ({RTL_CASES} expected), see {folder}")
    # A lock that never came is printed as the run's remaining length, a lower bound that fails its row.
    for name in ("lock", "relock", "lock_400mhz", "lock_far_low", "lock_far_high"):
        if found.get(f"{name}_seen") == 0:
            print(f"no lock in the run: {name}_us = {found[f'{name}_us']:.4g} is the run's remaining length",
                  file=sys.stderr)
    if found.get("lock_far_placed") != 1:
        print("band search did not land on both sides of the far-end boundary, see the cases' log", file=sys.stderr)
    # A figure that the cases could not form is left out, so its row fails as not measured.
    absent = [name for name in ("lock_us", "relock_us", "min_half_pct", "bw_mhz", "supply_lost", "supply_min_half_pct",
                                "drift_lost", "drift_min_half_pct")
              if found.get(name) is None]
    if absent:
        print(f"no figure for {' '.join(absent)}, see {folder}", file=sys.stderr)


# random jitter, from the jitter estimate's noise sources

JITTER_SPAN_S = 22e-6
JITTER_SETTLE_S = 2e-6


def noise_module():
    """benches/noise.py, or a bench error: a run without its noise sources gives no figures."""
    try:
        import noise
    except Exception as error:
        raise spicerun.BenchError(f"benches/noise.py cannot be imported ({type(error).__name__}: {error}), "
                                  "so the model has no noise sources") from None
    if not callable(getattr(noise, "sources", None)):
        raise spicerun.BenchError("benches/noise.py gives no noise sources")
    return noise


def noise_sources(corner, noise=None):
    """The jitter estimate's noise sources for the plant, and the figures that made them."""
    noise = noise_module() if noise is None else noise
    sources, figures = noise.sources(corner)
    if sources is None:
        raise spicerun.BenchError("benches/noise.py returned no noise sources")
    return sources, figures


def random_jitter(tables, sources):
    """CKOUT jitter from 1 to 150 MHz with every source on, with the white sources alone, and with none."""
    from model import jitter
    from model.compare import run_schedule

    band, fine = target_code(tables)
    period = 1 / (TARGET_HZ / 8)
    rises = 1e-9 + period * numpy.arange(int(JITTER_SPAN_S / period))
    found = {}
    for name, noise_on in (("on", sources), ("white", sources.without_flicker()), ("off", None)):
        _, _, plant = run_schedule(tables, rises, band, fine, 5e-9, (), 4, noise=noise_on, seed=11)
        edges = numpy.array([time for time, level in plant.ckout_edges if level == 1 and time > JITTER_SETTLE_S])
        found[name] = jitter.integrated_jitter_s(edges).rms_s
    return found["on"], found["white"], found["off"]


def noise_children(thread_ids):
    """ngspice runs started by the noise thread, from the kernel's list of each thread's children."""
    found = []
    for thread_id in thread_ids:
        path = pathlib.Path(f"/proc/{os.getpid()}/task/{thread_id}/children")
        try:
            found += [int(pid) for pid in path.read_text().split()]
        except FileNotFoundError:
            pass
    return found


def stop_noise(noise, running, thread_ids):
    """After a failed fit, let no further noise deck start and kill the one that is running."""
    noise.STOPPED.set()
    while not running.done():
        for pid in noise_children(thread_ids):
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        # The wait only paces the loop. A deck that started just before the flag was set is
        # killed on the next pass.
        futures.wait([running], timeout=0.1)


def body(corner):
    import contextlib
    import io

    # The noise estimate has its own decks and needs nothing from the fit, so it runs beside it.
    # The fit's lines are held back until the noise sources are in, so a failed noise run prints
    # no figure at all.
    noise = noise_module()
    held = io.StringIO()
    thread_ids = []

    def noise_thread():
        thread_ids.append(threading.get_native_id())
        return noise_sources(corner, noise)

    pool = futures.ThreadPoolExecutor(max_workers=1)
    noise_run = pool.submit(noise_thread)
    try:
        started = time.thread_time()
        with contextlib.redirect_stdout(held):
            tables = fit(corner)
        fit_python = time.thread_time() - started
    except BaseException:
        stop_noise(noise, noise_run, thread_ids)
        raise
    finally:
        pool.shutdown()
    sources, noise_figures = noise_run.result()
    sys.stdout.write(held.getvalue())
    for name, value in noise_figures.items():
        print(f"{name} = {value:.4f}")
    print(f"fit_python_cpu_s = {fit_python:.2f}")
    started = time.thread_time()
    on, white, off = random_jitter(tables, sources)
    print(f"jitter_cpu_s = {time.thread_time() - started:.2f}")
    from model import jitter
    print(f"rj_on_ps = {on * 1e12:.4f}")
    print(f"rj_dither_ps = {off * 1e12:.4f}")
    try:
        random = jitter.without_dither_s(on, off)
        print(f"rj_ps = {random * 1e12:.4f}")
        # Shares in power. The flicker part is what the flicker adds to the white sources' figure,
        # so the two runs' loops must follow the same path for it to be exact.
        thermal = jitter.without_dither_s(min(white, on), off)
        flicker = math.sqrt(max(random ** 2 - thermal ** 2, 0.0))
        print(f"rj_thermal_ps = {thermal * 1e12:.4f}")
        print(f"rj_flicker_ps = {flicker * 1e12:.4f}")
        print(f"rj_thermal_share_pct = {100 * thermal ** 2 / random ** 2:.2f}")
        print(f"rj_flicker_share_pct = {100 * flicker ** 2 / random ** 2:.2f}")
    except (jitter.JitterError, ZeroDivisionError) as error:
        # A loop that does not lock (a detector wired the wrong way round) leaves no random part
        # to take; the row then fails as not measured and the RTL cases still run.
        print(f"no figure for rj_ps: {error}", file=sys.stderr)
    run_rtl(corner, corner.dir / "tables.json", sources)
    detector = [deck for deck in corner.runs if deck.startswith("pd_")]
    for name, decks in (("detector", detector), ("ring", ["ring"]), ("window", ["window"]), ("supply", ["ring_supply"])):
        print(f"{name}_cpu_s = {sum(corner.runs[deck]['cpu_s'] for deck in decks):.2f}")


def save_runs(corner):
    """Each deck's CPU, wall time and simulated time, for the run-time tables."""
    (corner.dir / "runs.json").write_text(json.dumps(corner.runs, indent=1, sort_keys=True) + "\n")


def run(corner):
    try:
        body(corner)
    finally:
        save_runs(corner)


if __name__ == "__main__":
    spicerun.main(run)
