"""Enable sweep of the loop bench: the whole core at 300 MHz, enabled with its ring off the lock code.

Each deck is one enable from IDLE. The ring starts from the same initial condition in every deck and
runs free at a start code held by the logic's outputs, here sources through the same 1k as in the
loop, with en high from EN_AT. The reference stays low until its first rise, DETECT_AT plus the
deck's phase, which re-phases the count, and rises again one reference period later, where the
first window after the enable is due. The logic raises en about 50 ps after a REFB rise; in hand
runs at tt on commit 5eb077d that timing gave no earlier reference in the first window than en
ahead of the reference does. The phase steps by COARSE_PS across one ring period, and by FINE_PS through the coarse step
before the earliest reference rise of a window that cut LIN's low phase, where the cut is deepest.

The start codes are band search's largest residual either side of the lock code at 300 MHz, the
lock code plus and minus RESIDUAL LSB, in the band whose span holds both (logic description: the
start code after band search lies within 128 LSB of the lock code). With the codes held, every period
error of the start reaches the first window whole.
"""

import math
import os
import time
from concurrent.futures import ThreadPoolExecutor

import numpy

import measure
import sel
import spicerun

REF_HZ = 300e6
REF_PERIOD = 1 / REF_HZ
REF_EDGE = 40e-12
REF_OHMS = 50
FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
BANDS = 16
RESIDUAL = 128
COARSE_PS = 10
FINE_PS = 1
EN_AT = 0.3e-9
DETECT_AT = 0.8e-9
# The deck runs this long after the due reference rise: a first window that waits ends by its
# expiry, about 400 ps after LOUT falls at ss (model tables), and the CKOUT half-periods that follow
# it end within about 1 ns.
AFTER_WINDOW = 1.2e-9
# Half periods are read from SETTLED on at LIN, after the ring's start from its initial condition,
# and SPINE later at CKOUT.
SETTLED = 0.5e-9
SPINE = 0.2e-9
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


def pwl(points):
    return " ".join(f"{at:.6e} {value:.5g}" for at, value in points)


def core(corner, band, fine_points, ref_pulses, en_points):
    """The whole core with its codes, en and reference from sources; fine_points per bit, and band
    a band or, as fine_points, points per bit."""
    vdd = corner.vdd
    refin = [(0.0, 0.0)]
    for rise, fall in ref_pulses:
        refin += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    lines = ["Vdd vdd 0 {vdd}", f"Vrefsrc refsrc 0 PWL({pwl(refin)})", f"Rref refsrc refin {REF_OHMS}",
             f"Ven en_src 0 PWL({pwl(en_points)})", "Ren en_src en 1k"]
    for bit in range(4):
        level = f"{((band >> bit) & 1) * vdd:.4g}" if isinstance(band, int) else f"PWL({pwl(band[bit])})"
        lines += [f"Vband{bit} band{bit}_src 0 {level}", f"Rband{bit} band{bit}_src band{bit} 1k"]
    for bit in range(FINE_BITS):
        lines += [f"Vfine{bit} fine{bit}_src 0 PWL({pwl(fine_points[bit])})", f"Rfine{bit} fine{bit}_src fine{bit} 1k"]
    lines.append(f"Xdut refin refb ckout early div8 injecting cnt3 cnt2 cnt1 cnt0 en {BAND_NETS} {FINE_NETS} vdd 0 mdll")
    # the logic's inputs, as the d_cosim bridge's input load in the loop
    lines += [f"C{net} {net} 0 1f" for net in OUTPUTS]
    lines += [OPTIONS.get(corner.process, OPTIONS_OTHER), ".ic v(xdut.lin)=0"]
    return "\n".join(lines) + "\n"


def run(corner, name, circuit, stop, vectors):
    def text(step):
        control = spicerun.tran("1p", f"{stop:.6e}", vectors, maxstep=step, uic=True)
        return spicerun.deck(corner, circuit, control, levels=("dline", "spine", "mdll"),
                             title=f"loop bench, enable sweep {name}", merge=True)

    folder, _ = spicerun.run_steps(corner, name, text, stop, MAXSTEPS)
    return measure.read_wrdata(folder / "wave.txt")


# free-running periods

def free_periods(corner, band, codes, name):
    """The free ring's period at each code, one slot a code, in one transient with injection off."""
    slot = PRE_SETTLE + (PRE_PERIODS + 2) * 1.3 * REF_PERIOD / 8
    starts = [index * slot for index in range(len(codes))]
    bits = sel.fine_levels(codes, starts, corner.vdd)
    stop = len(codes) * slot
    wave = run(corner, name, core(corner, band, bits, [], [(0.0, 0.0)]), stop, ["v(xdut.lout)"])
    rises = measure.crossings(wave["time"], wave["v(xdut.lout)"], corner.vdd / 2, "rise")
    try:
        return measure.slot_periods(rises, starts, slot, PRE_SETTLE, PRE_PERIODS, f"enable sweep, fine {codes}")
    except measure.MeasureError as error:
        raise spicerun.BenchError(str(error)) from None


def lock_code(codes, periods):
    """Fine code at which eight ring periods equal one reference period, from a quadratic fit."""
    fit = numpy.polyfit(codes, periods, 2)
    roots = numpy.roots(fit - numpy.array([0, 0, REF_PERIOD / 8]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= FINE_TOP]
    return inside[0] if len(inside) == 1 else None


def starts(corner):
    """Band, lock code and the two start codes, band search's residual slow and fast of the lock code."""
    band = SWEEP_BANDS.get(corner.process, 8)
    for _ in range(BANDS):
        periods = free_periods(corner, band, PRE_CODES, f"sweep_prerun_band{band}")
        lock = lock_code(PRE_CODES, periods)
        if lock is not None and RESIDUAL <= lock <= FINE_TOP - RESIDUAL:
            break
        # towards the band whose span holds the lock code away from both rails
        step = 1 if (lock is None and periods[-1] < REF_PERIOD / 8) or (lock is not None and lock > FINE_TOP / 2) \
            else -1
        if not 0 <= band + step < BANDS:
            raise spicerun.BenchError(f"enable sweep: no band holds the 300 MHz lock code {RESIDUAL} LSB from a rail")
        band += step
    else:
        raise spicerun.BenchError("enable sweep: no band found")
    slow, fast = int(round(lock)) + RESIDUAL, int(round(lock)) - RESIDUAL
    return band, lock, {"slow": slow, "fast": fast}


# one enable

def enable_deck(corner, band, fine, period, phase, name):
    """One enable at one reference phase; returns the figures of its first window. The half periods
    are shares of the nominal, half of 2.4 GHz's period, as in the loop's other runs."""
    vdd = corner.vdd
    detect = DETECT_AT + phase
    due = detect + REF_PERIOD
    pulses = [(detect, detect + REF_PERIOD / 2), (due, due + REF_PERIOD / 2)]
    stop = due + AFTER_WINDOW
    bits = [[(0.0, ((fine >> bit) & 1) * vdd)] for bit in range(FINE_BITS)]
    en = [(0.0, 0.0), (EN_AT, 0.0), (EN_AT + 20e-12, vdd)]
    vectors = ["v(xdut.lin)", "v(xdut.lout)", "v(refb)", "v(ckout)", "v(xdut.sel)"]
    wave = run(corner, name, core(corner, band, bits, pulses, en), stop, vectors)
    times = wave["time"]
    half = vdd / 2
    try:
        lout_rises = measure.crossings(times, wave["v(xdut.lout)"], half, "rise")
        lin = measure.crossings(times, wave["v(xdut.lin)"], half, "both")
        lin = lin[lin > SETTLED]
        ckout = measure.crossings(times, wave["v(ckout)"], half, "both")
        ckout = ckout[ckout > SETTLED + SPINE]
        refb = measure.crossings(times, wave["v(refb)"], half, "rise")
        sel = measure.crossings(times, wave["v(xdut.sel)"], half, "rise")
        sel_falls = measure.crossings(times, wave["v(xdut.sel)"], half, "fall")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"{name}: {error}") from None
    if lin.size < 3 or ckout.size < 3:
        raise spicerun.BenchError(f"{name}: LIN or CKOUT does not toggle")
    opened = sel[sel > detect]
    if opened.size == 0:
        raise spicerun.BenchError(f"{name}: no select window opened after the enable")
    # The window's reference rise: the first REFB rise after the LOUT rise that opened the window
    # and before it closed, none where the window closed by its expiry. A rise before the window
    # opened still passes when it opens, as REFB is high then.
    window_rise = lout_rises[lout_rises < opened[0]][-1]
    closes = sel_falls[sel_falls > opened[0]]
    close = closes[0] if closes.size else times[-1]
    inside = refb[(refb > window_rise) & (refb < close)]
    after_fall = float(inside[0] - (window_rise + period / 2)) if inside.size else math.nan
    nominal = REF_PERIOD / 16
    return {
        "phase_ps": phase * 1e12,
        "period_ps": period * 1e12,
        "refb_after_lout_fall_ps": after_fall * 1e12,
        "lin_min_pct": float(numpy.min(numpy.diff(lin))) / nominal * 100,
        "lin_max_pct": float(numpy.max(numpy.diff(lin))) / nominal * 100,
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


def sweep(corner, band, fine, label, pool):
    """Coarse steps across one ring period, then fine steps before the deepest cut."""
    periods = free_periods(corner, band, [fine], f"sweep_{label}_free")

    def deck(phase):
        return enable_deck(corner, band, fine, periods[0], phase, f"sweep_{label}_{phase * 1e12:05.0f}")

    rows = list(pool.map(deck, coarse_phases(periods[0])))
    rows += list(pool.map(deck, fine_phases(rows, periods[0])))
    return sorted(rows, key=lambda row: row["phase_ps"])


def body(corner):
    """The sweep's figures and its table, written to sweep.txt in the corner's folder."""
    started = time.monotonic()
    band, lock, codes = starts(corner)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = {label: sweep(corner, band, fine, label, pool) for label, fine in codes.items()}
    spent = [run for name, run in corner.runs.items() if name.startswith("sweep_")]
    lines = [f"enable sweep at 300 MHz, band {band}, lock code {lock:.1f}"]
    for label, rows in results.items():
        lines.append(f"start {label}, fine {codes[label]}")
        lines.append("phase_ps period_ps refb_after_lout_fall_ps lin_min_pct lin_max_pct ckout_min_pct ckout_max_pct")
        for row in rows:
            lines.append(" ".join(f"{row[key]:.2f}" for key in ("phase_ps", "period_ps", "refb_after_lout_fall_ps",
                                                                 "lin_min_pct", "lin_max_pct", "ckout_min_pct",
                                                                 "ckout_max_pct")))
    (corner.dir / "sweep.txt").write_text("\n".join(lines) + "\n")
    every = [row for rows in results.values() for row in rows]
    found = {
        "sweep_band": band,
        "sweep_lock_code": float(lock),
        "sweep_slow_fine": codes["slow"],
        "sweep_fast_fine": codes["fast"],
        "sweep_cut_enables": sum(1 for row in every if cut(row)),
        "sweep_earliest_refb_ps": min((row["refb_after_lout_fall_ps"] for row in every
                                       if not math.isnan(row["refb_after_lout_fall_ps"])), default=math.nan),
        "sweep_lin_min_half_pct": min(row["lin_min_pct"] for row in every),
        "sweep_min_half_pct": min(row["ckout_min_pct"] for row in every),
        "sweep_max_half_pct": max(row["ckout_max_pct"] for row in every),
    }
    for label, rows in results.items():
        found[f"sweep_{label}_min_half_pct"] = min(row["ckout_min_pct"] for row in rows)
    found["sweep_run_enables"] = len(every)
    found["sweep_run_sim_ns"] = float(sum(run["sim_ns"] for run in spent))
    found["sweep_run_cpu_s"] = float(sum(run["cpu_s"] for run in spent))
    found["sweep_run_wall_s"] = time.monotonic() - started
    return found
