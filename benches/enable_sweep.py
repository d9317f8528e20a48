"""Enable sweep of the loop bench: the whole core enabled in the order in which the shipped
mdll_ctrl puts its codes on the line, across one ring period of reference phase.

Each deck is one enable. The ring starts from the same initial condition in every deck and runs
free at the codes held before the enable, set by the logic's outputs, here sources through the same
1k as in the loop. The reference rises at DETECT_AT plus the deck's phase (the enable's rise), and
again one and two periods later. en rises LOGIC_DELAY after the enable's rise. The codes of the
start reach the line at the REFB edge at which mdll_ctrl puts them there, LOGIC_DELAY after it:
the edge is read from mdll_ctrl itself, run from reset in Icarus with the edge-by-edge plant on the
corner's model tables (tb/enable_order.py), and codes that reach the line before the deck's ring has
settled are held from the deck's start. div8sel re-phases its count on the enable's rise or on the
next one, whichever it samples first after en, so each deck runs two periods past the enable's rise,
and the first select window after en is the one whose reference rise is printed. The phase steps by
COARSE_PS across one ring period of the start's codes, and by FINE_PS through the coarse step before
the earliest reference rise of a window that cut LIN's low phase, where the cut is deepest.

Two kinds of start are swept:
- After band search (the auto start), at 300 MHz: the start codes are band search's largest residual
  either side of the lock code, the lock code plus and minus RESIDUAL LSB, in the band whose span
  holds both (logic description: the start code after band search lies within 128 LSB of the lock
  code). Before the codes reach the line the ring runs the last trial code, which is 128 LSB from
  the start code (trial 6 sets the second fine bit); the bench takes it on the far side from the
  lock code, the larger period error.
- From IDLE with band search skipped and the codes written by the host (OVERRIDES): the ring runs
  the reset codes until the written ones reach the line. The written codes lie about 100 LSB either
  side of the lock code at tt and 3.2 GHz (band 5, whose lock code is 279 in the model tables of
  tt), and at ss and 2.4 GHz in band 5 at fine 128; at both the reset code (band 8, fine 512) runs
  slower than the written one (tt: 385.3 against 318.7 ps at fine 384; ss: 515.4 against 409.2 ps,
  model tables, from the model bench at commit ee34778).
With the codes held after they reach the line, every period error of the start reaches the first
window whole.
"""

import json
import math
import os
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

import measure
import sel
import spicerun

SEARCH_HZ = 300e6
REF_EDGE = 40e-12
REF_OHMS = 50
FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
BANDS = 16
RESIDUAL = 128
# band search's trial 6 lies this far from its start code
LAST_TRIAL = 128
# host starts from IDLE: reference, band and fine written, by corner
OVERRIDES = {"tt": [(400e6, 5, 384), (400e6, 5, 180)], "ss": [(300e6, 5, 128)]}
# The issue of the first window after an enable asked for steps of 13 ps or less.
COARSE_PS = 13
FINE_PS = 1
# The logic's outputs follow its REFB edge by about this much in the loop (d_cosim's output and the
# 1k into the line's code gates).
LOGIC_DELAY = 30e-12
DETECT_AT = 0.8e-9
# The deck runs this long after the second reference rise after the enable: a first window that
# waits ends by its expiry, about 400 ps after LOUT falls at ss (model tables), and the CKOUT
# half-periods that follow it end within about 1 ns.
AFTER_WINDOW = 1.2e-9
# The ring has settled from its initial condition by SETTLED; codes that reach the line before it
# are held from the deck's start.
SETTLED = 0.5e-9
# Band at each process from the model tables of the model bench (tt, ss and ff of commit ee34778),
# the band whose span holds the 300 MHz lock code more than RESIDUAL LSB from both rails; the
# pre-run checks it and steps to a neighbour where it does not.
SWEEP_BANDS = {"tt": 10, "ss": 5, "ff": 15}
PRE_CODES = [0, FINE_TOP // 2, FINE_TOP]
PRE_SETTLE = 0.5e-9
PRE_PERIODS = 8
MAXSTEPS = ["2p", "1.5p", "1p"]
# At ff a 1 fC charge tolerance, as the loop's own ff decks take, collapsed 93 of 95 sweep decks at
# 2 ps and 26 again at 1.5 ps (3536 CPU s by hand on commit 5eb077d); 0.03 fC, as the sel bench's ff
# decks take, went through at 2 ps (2307 CPU s; shortest CKOUT half-period 76.54% against 77.62%).
OPTIONS = {"ff": ".option rshunt=1e12 chgtol=3e-17"}
OPTIONS_OTHER = ".option rshunt=1e12"
# decks side by side; the loop bench's own runs go beside them
WORKERS = int(os.environ.get("SWEEP_WORKERS", "3"))

FINE_NETS = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
BAND_NETS = "band3 band2 band1 band0"
OUTPUTS = ("div8", "cnt3", "cnt2", "cnt1", "cnt0", "injecting", "early")
COLUMNS = ("phase_ps", "period_ps", "window_opened", "refb_after_lout_fall_ps", "lin_min_pct", "ckout_min_pct",
           "ckout_max_pct")


class Start:
    """One start: its reference, the codes held before the enable and after it, and the REFB half
    period, counted from the enable's rise, at which band and fine change (None: never)."""

    def __init__(self, label, kind, reference_hz, band, fine, before=None, halves=None):
        self.label = label
        self.kind = kind
        self.reference_hz = reference_hz
        self.band = band
        self.fine = fine
        self.before = before or {}
        self.halves = halves or {}

    @property
    def period(self):
        return 1 / self.reference_hz

    def order_request(self):
        request = {"name": self.label, "kind": self.kind, "reference_hz": self.reference_hz}
        if self.kind == "override":
            request.update(band=self.band, fine=self.fine)
        return request


def pwl(points):
    return " ".join(f"{at:.6e} {value:.5g}" for at, value in points)


def core(corner, band_points, fine_points, ref_pulses, en_points):
    """The whole core with its codes, en and reference from sources, the codes as points per bit."""
    vdd = corner.vdd
    refin = [(0.0, 0.0)]
    for rise, fall in ref_pulses:
        refin += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    lines = ["Vdd vdd 0 {vdd}", f"Vrefsrc refsrc 0 PWL({pwl(refin)})", f"Rref refsrc refin {REF_OHMS}",
             f"Ven en_src 0 PWL({pwl(en_points)})", "Ren en_src en 1k"]
    for bit in range(4):
        lines += [f"Vband{bit} band{bit}_src 0 PWL({pwl(band_points[bit])})", f"Rband{bit} band{bit}_src band{bit} 1k"]
    for bit in range(FINE_BITS):
        lines += [f"Vfine{bit} fine{bit}_src 0 PWL({pwl(fine_points[bit])})", f"Rfine{bit} fine{bit}_src fine{bit} 1k"]
    lines.append(f"Xdut refin refb ckout early div8 injecting cnt3 cnt2 cnt1 cnt0 en {BAND_NETS} {FINE_NETS} vdd 0 mdll")
    # the logic's inputs, as the d_cosim bridge's input load in the loop
    lines += [f"C{net} {net} 0 1f" for net in OUTPUTS]
    lines += [OPTIONS.get(corner.process, OPTIONS_OTHER), ".ic v(xdut.lin)=0"]
    return "\n".join(lines) + "\n"


def held(codes, bits, vdd):
    return sel.fine_levels([codes], [0.0], vdd)[:bits]


def run(corner, name, circuit, stop, vectors):
    def text(step):
        control = spicerun.tran("1p", f"{stop:.6e}", vectors, maxstep=step, uic=True)
        return spicerun.deck(corner, circuit, control, levels=("dline", "spine", "mdll"),
                             title=f"loop bench, enable sweep {name}", merge=True)

    folder, _ = spicerun.run_steps(corner, name, text, stop, MAXSTEPS)
    return measure.read_wrdata(folder / "wave.txt")


# the logic's order

def enable_order(corner, starts):
    """Run tb/enable_order.py on the shipped mdll_ctrl for every start; its results by label."""
    folder = corner.dir / "enable_order"
    results = folder / "results.json"
    sources = sorted((spicerun.ROOT / "rtl").glob("*.sv"))
    environment = {"ENABLE_ORDER_CORNER": corner.process,
                   "ENABLE_ORDER_STARTS": json.dumps([start.order_request() for start in starts]),
                   "ENABLE_ORDER_RESULTS": str(results)}
    found = spicerun.run_cocotb(sources, "mdll_ctrl", "enable_order", folder, environment, results,
                                "enable order run")
    return {entry["name"]: entry for entry in found}


# free-running periods

def free_periods(corner, band, codes, name):
    """The free ring's period at each code, one slot a code, in one transient with injection off."""
    slot = PRE_SETTLE + (PRE_PERIODS + 2) * 1.3 * (1 / SEARCH_HZ) / 8
    starts = [index * slot for index in range(len(codes))]
    bits = sel.fine_levels(codes, starts, corner.vdd)
    bands = held(band, 4, corner.vdd)
    stop = len(codes) * slot
    wave = run(corner, name, core(corner, bands, bits, [], [(0.0, 0.0)]), stop, ["v(xdut.lout)"])
    rises = measure.crossings(wave["time"], wave["v(xdut.lout)"], corner.vdd / 2, "rise")
    try:
        return measure.slot_periods(rises, starts, slot, PRE_SETTLE, PRE_PERIODS, f"enable sweep, fine {codes}")
    except measure.MeasureError as error:
        raise spicerun.BenchError(str(error)) from None


def lock_code(codes, periods, reference_period):
    """Fine code at which eight ring periods equal one reference period, from a quadratic fit."""
    fit = numpy.polyfit(codes, periods, 2)
    roots = numpy.roots(fit - numpy.array([0, 0, reference_period / 8]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= FINE_TOP]
    return inside[0] if len(inside) == 1 else None


def search_band(corner):
    """Band and lock code at 300 MHz, the lock code RESIDUAL LSB or more from both rails."""
    band = SWEEP_BANDS.get(corner.process, 8)
    for _ in range(BANDS):
        periods = free_periods(corner, band, PRE_CODES, f"sweep_prerun_band{band}")
        lock = lock_code(PRE_CODES, periods, 1 / SEARCH_HZ)
        if lock is not None and RESIDUAL <= lock <= FINE_TOP - RESIDUAL:
            return band, lock
        # towards the band whose span holds the lock code away from both rails
        step = 1 if (lock is None and periods[-1] < 1 / SEARCH_HZ / 8) or (lock is not None and lock > FINE_TOP / 2) \
            else -1
        if not 0 <= band + step < BANDS:
            raise spicerun.BenchError(f"enable sweep: no band holds the 300 MHz lock code {RESIDUAL} LSB from a rail")
        band += step
    raise spicerun.BenchError("enable sweep: no band found")


def starts_at(corner):
    """Every start of the corner, the codes and order still to be filled in from the logic."""
    band, lock = search_band(corner)
    found = []
    for label, sign in (("search_slow", 1), ("search_fast", -1)):
        fine = int(round(lock)) + sign * RESIDUAL
        before = min(max(fine + sign * LAST_TRIAL, 0), FINE_TOP)
        found.append(Start(label, "search", SEARCH_HZ, band, fine, before={"band": band, "fine": before}))
    for reference_hz, written_band, written_fine in OVERRIDES.get(corner.process, []):
        label = f"idle_{reference_hz / 1e6:.0f}mhz_band{written_band}_fine{written_fine}"
        found.append(Start(label, "override", reference_hz, written_band, written_fine))
    return band, lock, found


def apply_order(starts, order):
    """Each start's switching edges from the logic, and for a start from IDLE the codes held
    before it; a search start's order must show the trial code LAST_TRIAL from its start code."""
    for start in starts:
        entry = order.get(start.label)
        if entry is None:
            raise spicerun.BenchError(f"enable sweep: no enable order for {start.label}")
        start.halves = {name: entry[name]["halves"] for name in ("band", "fine")}
        if start.kind == "override":
            if (entry["band"]["after"], entry["fine"]["after"]) != (start.band, start.fine):
                raise spicerun.BenchError(f"enable sweep: {start.label} started at band {entry['band']['after']}, "
                                          f"fine {entry['fine']['after']} in the logic")
            start.before = {name: entry[name]["before"] for name in ("band", "fine")}
        elif abs(entry["fine"]["after"] - entry["fine"]["before"]) != LAST_TRIAL:
            raise spicerun.BenchError(f"enable sweep: the last trial code {entry['fine']['before']} is not "
                                      f"{LAST_TRIAL} LSB from the start code {entry['fine']['after']} in the logic")


# one enable

def code_points(start, name, bits, switch_at, vdd):
    """Points per bit of one code: the code before the enable until switch_at, then the start's."""
    after = getattr(start, name)
    if switch_at is None:
        return held(after, bits, vdd)
    before = start.before.get(name, after)
    return sel.fine_levels([before, after], [0.0, switch_at], vdd)[:bits]


def switch_times(start, enable):
    """When band and fine take the start's codes in a deck whose enable rises at enable: LOGIC_DELAY
    after the logic's edge, None where the codes are held from the deck's start."""
    switches = {}
    for code in ("band", "fine"):
        halves = start.halves.get(code)
        at = None if halves is None else enable + halves * start.period / 2 + LOGIC_DELAY
        switches[code] = None if at is None or at < SETTLED else at
    return switches


def enable_deck(corner, start, period, phase, name):
    """One enable at one reference phase; returns the figures of its first window. The half periods
    are shares of the nominal, half of the output period that the start's reference locks to."""
    vdd = corner.vdd
    reference = start.period
    enable = DETECT_AT + phase
    rises = [enable + index * reference for index in range(3)]
    pulses = [(rise, rise + reference / 2) for rise in rises]
    stop = rises[-1] + AFTER_WINDOW
    switches = switch_times(start, enable)
    bands = code_points(start, "band", 4, switches["band"], vdd)
    fines = code_points(start, "fine", FINE_BITS, switches["fine"], vdd)
    en_at = enable + LOGIC_DELAY
    en = [(0.0, 0.0), (en_at, 0.0), (en_at + 20e-12, vdd)]
    vectors = ["v(xdut.lin)", "v(xdut.lout)", "v(refb)", "v(ckout)", "v(xdut.sel)"]
    wave = run(corner, name, core(corner, bands, fines, pulses, en), stop, vectors)
    times = wave["time"]
    half = vdd / 2
    try:
        lout_rises = measure.crossings(times, wave["v(xdut.lout)"], half, "rise")
        lin = measure.crossings(times, wave["v(xdut.lin)"], half, "both")
        lin = lin[lin > en_at]
        ckout = measure.crossings(times, wave["v(ckout)"], half, "both")
        ckout = ckout[ckout > en_at]
        refb = measure.crossings(times, wave["v(refb)"], half, "rise")
        opens = measure.crossings(times, wave["v(xdut.sel)"], half, "rise")
        closes = measure.crossings(times, wave["v(xdut.sel)"], half, "fall")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"{name}: {error}") from None
    if lin.size < 3 or ckout.size < 3:
        raise spicerun.BenchError(f"{name}: LIN or CKOUT does not toggle")
    # A first window that is refused (its REFB already high) disarms the count, which re-phases on
    # a later rise, so a deck can end with no window open; its half periods still count, and the
    # sweep prints how many decks had none.
    opened = opens[opens > en_at]
    after_fall = math.nan
    if opened.size:
        # The window's reference rise: the first REFB rise after the LOUT rise that opened the
        # window and before it closed, none where the window closed by its expiry. A rise before
        # the window opened still passes when it opens, as REFB is high then.
        window_rise = lout_rises[lout_rises < opened[0]][-1]
        closing = closes[closes > opened[0]]
        close = closing[0] if closing.size else times[-1]
        inside = refb[(refb > window_rise) & (refb < close)]
        after_fall = float(inside[0] - (window_rise + period / 2)) if inside.size else math.nan
    nominal = reference / 16
    return {
        "phase_ps": phase * 1e12,
        "period_ps": period * 1e12,
        "window_opened": int(opened.size > 0),
        "refb_after_lout_fall_ps": after_fall * 1e12,
        "lin_min_pct": float(numpy.min(numpy.diff(lin))) / nominal * 100,
        "ckout_min_pct": float(numpy.min(numpy.diff(ckout))) / nominal * 100,
        "ckout_max_pct": float(numpy.max(numpy.diff(ckout))) / nominal * 100,
    }


def cut(row):
    """The window's reference rose while LOUT was still high, before LIN's low phase was whole."""
    return not math.isnan(row["refb_after_lout_fall_ps"]) and row["refb_after_lout_fall_ps"] < 0


def coarse_phases(period):
    """Reference phases across one ring period in steps of COARSE_PS, from 0."""
    count = math.ceil(round(period * 1e12, 6) / COARSE_PS)
    return [index * COARSE_PS * 1e-12 for index in range(count)]


def fine_phases(rows, period):
    """FINE_PS steps through the coarse step before the window with the earliest reference rise
    that cut LIN, where the cut deepens towards the wrap to the window before; none without a cut.
    The phase is taken modulo the ring period, so the step before phase 0 is the period's last."""
    cuts = [row for row in rows if cut(row)]
    if not cuts:
        return []
    deepest = min(cuts, key=lambda row: row["refb_after_lout_fall_ps"])
    low = deepest["phase_ps"] - COARSE_PS
    return [((low + step) * 1e-12) % period for step in range(FINE_PS, COARSE_PS, FINE_PS)]


def sweep(corner, start, pool):
    """Coarse steps across one ring period of the start's codes, then fine steps before the deepest cut."""
    periods = free_periods(corner, start.band, [start.fine], f"sweep_{start.label}_free")

    def deck(phase):
        return enable_deck(corner, start, periods[0], phase, f"sweep_{start.label}_{phase * 1e12:05.0f}")

    rows = list(pool.map(deck, coarse_phases(periods[0])))
    rows += list(pool.map(deck, fine_phases(rows, periods[0])))
    return sorted(rows, key=lambda row: row["phase_ps"])


def body(corner, workers=WORKERS):
    """The sweep's figures and the lines of its table; the table is also written to sweep.txt in
    the corner's folder."""
    started = time.monotonic()
    band, lock, starts = starts_at(corner)
    apply_order(starts, enable_order(corner, starts))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = {start.label: sweep(corner, start, pool) for start in starts}
    spent = [run for name, run in corner.runs.items() if name.startswith("sweep_")]
    lines = [f"enable sweep: search band {band} at 300 MHz, lock code {lock:.1f}"]
    for start in starts:
        order = ", ".join(f"{name} at {'no edge' if start.halves[name] is None else start.halves[name]}"
                          for name in ("band", "fine"))
        lines.append(f"start {start.label}: {start.reference_hz / 1e6:.0f} MHz, band {start.before.get('band')} "
                     f"fine {start.before.get('fine')} to band {start.band} fine {start.fine}, codes reach the line "
                     f"(REFB half periods from the enable's rise): {order}")
        lines.append(" ".join(COLUMNS))
        for row in results[start.label]:
            lines.append(" ".join(f"{row[key]:.2f}" for key in COLUMNS))
    (corner.dir / "sweep.txt").write_text("\n".join(lines) + "\n")
    every = [row for rows in results.values() for row in rows]
    found = {
        "sweep_band": band,
        "sweep_lock_code": float(lock),
        "sweep_slow_fine": starts[0].fine,
        "sweep_fast_fine": starts[1].fine,
        "sweep_cut_enables": sum(1 for row in every if cut(row)),
        "sweep_no_window_enables": sum(1 for row in every if not row["window_opened"]),
        "sweep_earliest_refb_ps": min((row["refb_after_lout_fall_ps"] for row in every
                                       if not math.isnan(row["refb_after_lout_fall_ps"])), default=math.nan),
        "sweep_lin_min_half_pct": min(row["lin_min_pct"] for row in every),
        "sweep_min_half_pct": min(row["ckout_min_pct"] for row in every),
        "sweep_max_half_pct": max(row["ckout_max_pct"] for row in every),
    }
    for start in starts:
        rows = results[start.label]
        for name in ("band", "fine"):
            if start.halves[name] is not None:
                found[f"sweep_{start.label}_{name}_halves"] = start.halves[name]
        found[f"sweep_{start.label}_lin_min_half_pct"] = min(row["lin_min_pct"] for row in rows)
        found[f"sweep_{start.label}_min_half_pct"] = min(row["ckout_min_pct"] for row in rows)
        found[f"sweep_{start.label}_max_half_pct"] = max(row["ckout_max_pct"] for row in rows)
    found["sweep_run_enables"] = len(every)
    found["sweep_run_sim_ns"] = float(sum(run["sim_ns"] for run in spent))
    found["sweep_run_cpu_s"] = float(sum(run["cpu_s"] for run in spent))
    found["sweep_run_wall_s"] = time.monotonic() - started
    return found, lines
