"""Select-window bench: the ring with div8sel and refbuf, its select margins, enables and reference stops."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from typing import NamedTuple

import numpy

import measure
import spicerun

TARGET_HZ = 3.2e9
FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
BANDS = 16
PRE_CODES = [0, FINE_TOP // 2, FINE_TOP]
PRE_SETTLE_NS = 0.5
PRE_PERIODS = 5
CODE_OHMS = 1000
REF_OHMS = 50
REF_RAMP = 50e-12
EN_RAMP = 20e-12
# A collapse is a Newton failure in the detector, not at refin. An FB edge while REFB is high, after
# the clock half has won, dumps drain_d from its precharge level through Nind onto the grounded tail,
# and Newton then fails at every step down to 1e-24 s. ngspice names the deck's first node
# (xref.mid1, and xref.mid2 once mid1's line was moved down), so that name says nothing. Part 1 at
# ff and 0 C stopped there at 6.415 ns with or without the tail reset devices (hand decks of commit
# 642fc74).
# Longer steps also take more Newton iterations a point (4.4 at 4 ps against 3.6 at 2 ps), and at
# 3 ps the free-running period moved by up to 0.3 ps, so tt and ss stay at 2 ps.
MAXSTEPS = ("2p", "1.5p")


class Attempt(NamedTuple):
    maxstep: str
    chgtol: float = 1e-16

    def __str__(self):
        return f"{self.maxstep} with chgtol {self.chgtol:g}"


# At ff the detector's kick stops a 2 ps run (part 1 at ff and 0 C at 22.18 ns), and 1.5 ps
# collapsed at 0 C in run H. A charge tolerance of 3e-17 makes the step control shorten the step on
# that kick alone, so at ff the run takes 2 ps and falls back to the old limit. By hand (machine
# shared) at ff and 0 C this took 771 CPU s and 104172 points against 1074 s and 179480 points at
# 1 ps, and at ff and 105 C 639 s and 99650 points against 749 s and 121996 at 1.5 ps, with every
# figure within 0.1 ps or 0.3%.
MAIN_ATTEMPTS = {
    ("ff", False): (Attempt("2p", 3e-17), Attempt("1.5p")),
    ("ff", True): (Attempt("2p", 3e-17), Attempt("1p")),
}
DEFAULT_ATTEMPTS = tuple(Attempt(step) for step in MAXSTEPS)

# Lock offsets are fractions of a ring period; a positive offset brings the reference late.
# The source stops at four phases of the reference period after its last rise, the first two
# while it is high. Each last rise comes at one of the lock offsets, and the earliest offset
# gets two windows of its own at the end.
STOP_PHASES = [0.125, 0.375, 0.625, 0.875]
STOPS_HIGH = [0.125, -0.125]
STOPS_LOW = [0.25, 0.0]
EARLIEST = -0.25
ENABLE_STEP = 10e-12
FREE_RUN = 1.2e-9
TAIL_PERIODS = 2


# The band that band search picks at each process and temperature, the slowest whose fine code 0
# reaches 3.2 GHz (dl bench of run U, commit ed4586c, 14-fin line), so the windows are timed
# where the loop puts the ring when injection starts.
SEARCH_BANDS = {"tt": (6, 4), "ss": (2, 1), "ff": (9, 7)}


def band_for(corner):
    cold, hot = SEARCH_BANDS.get(corner.process, (5, 5))
    return hot if corner.temp > 50 else cold


def pwl(points):
    return " ".join(f"{time:.6e} {value:.5g}" for time, value in points)


def ring(corner, band, fine_points, refin_points, en_points, chgtol=1e-16):
    """The ring, its loads and sources; fine_points gives each fine bit as a list of (time, level)."""
    vdd = corner.vdd
    lines = [
        "Vdd vdd 0 {vdd}",
        f"Vrefin refin_src 0 PWL({pwl(refin_points)})",
        f"Rrefin refin_src refin {REF_OHMS}",
        "Crefin refin 0 {0.15f*kc}",
        "Xref refin refb vdd 0 refbuf",
        "Xmux refb fb sel selb lin vdd 0 nandmux",
        "Xline lin lout fb band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 "
        "fine1 fine0 vdd 0 dline",
        f"Ven en_src 0 PWL({pwl(en_points)})",
        f"Ren en_src en {CODE_OHMS}",
        "Cen en 0 {0.15f*kc}",
        "Xdiv lout refb en sel selb div8 injecting cnt3 cnt2 cnt1 cnt0 vdd 0 div8sel",
        "Xtappd lout fbpd vdd 0 fbtap",
        "Xpd refb fbpd early vdd 0 bbpd",
        "Xdrv lout drv vdd 0 outdrv",
        # first spine section as the tap buffer's load
        "Rspine drv spine {40*kr*kw}",
        "Cdrv drv 0 {30f*kc*kw}",
        "Cspine spine 0 {30f*kc*kw}",
        # logic inputs on div8, the count and injecting
        "Cdiv8 div8 0 0.3f",
        "Ccnt3 cnt3 0 0.3f",
        "Ccnt2 cnt2 0 0.3f",
        "Ccnt1 cnt1 0 0.3f",
        "Ccnt0 cnt0 0 0.3f",
        "Cinjecting injecting 0 0.3f",
        "Cearly early 0 0.3f",
    ]
    for bit in range(4):
        level = (band >> bit) & 1
        lines.append(f"Vband{bit} band{bit}_src 0 {level * vdd:.4g}")
        lines.append(f"Rband{bit} band{bit}_src band{bit} {CODE_OHMS}")
    for bit in range(FINE_BITS):
        lines.append(f"Vfine{bit} fine{bit}_src 0 PWL({pwl(fine_points[bit])})")
        lines.append(f"Rfine{bit} fine{bit}_src fine{bit} {CODE_OHMS}")
    # The detector's kicks on each REFB and FBPD edge stall the step at the default charge
    # tolerance, so the tolerance is tightened.
    lines += [f".option rshunt=1e12 chgtol={chgtol:g}", ".ic v(lin)=0"]
    return "\n".join(lines) + "\n"


def control(stop, vectors, maxstep):
    return spicerun.tran("1p", f"{stop:.6e}", vectors, maxstep=maxstep, uic=True)


def fine_levels(codes, starts, vdd):
    bits = []
    for bit in range(FINE_BITS):
        points = [(0.0, ((codes[0] >> bit) & 1) * vdd)]
        for before, code, start in zip(codes, codes[1:], starts[1:]):
            old, new = (before >> bit) & 1, (code >> bit) & 1
            if old != new:
                points += [(start, old * vdd), (start + 10e-12, new * vdd)]
        bits.append(points)
    return bits


def free_periods(corner, band, codes, name):
    """Free-running ring period at each fine code, one slot a code, in one transient."""
    slot = PRE_SETTLE_NS * 1e-9 + (PRE_PERIODS + 1.5) / (0.8 * TARGET_HZ)
    starts = [index * slot for index in range(len(codes))]
    stop = len(codes) * slot
    circuit = ring(corner, band, fine_levels(codes, starts, corner.vdd), [(0.0, 0.0)], [(0.0, 0.0)])
    folder, _ = spicerun.run_steps(
        corner, name, lambda step: spicerun.deck(corner, circuit, control(stop, ["v(lout)"], step),
                                                 levels=("dline",), title=f"sel {name}", merge=True), stop, MAXSTEPS)
    wave = measure.read_wrdata(folder / "wave.txt")
    rises = measure.crossings(wave["time"], wave["v(lout)"], corner.vdd / 2, "rise")
    try:
        return measure.slot_periods(rises, starts, slot, PRE_SETTLE_NS * 1e-9, PRE_PERIODS, f"{name}, fine {codes}")
    except measure.MeasureError as error:
        raise spicerun.BenchError(str(error)) from None


def pick_fine(codes, periods):
    """Fine code nearest to the target period, from a quadratic through the pre-run periods."""
    target = 1 / TARGET_HZ
    fit = numpy.polyfit(codes, periods, 2)
    grid = numpy.arange(FINE_TOP + 1)
    return int(grid[numpy.argmin(numpy.abs(numpy.polyval(fit, grid) - target))])


# stimulus schedule

class Schedule:
    """Reference pulses, enable levels and the marked stretches that the figures read."""

    def __init__(self, period):
        self.period = period
        self.ref_period = 8 * period
        self.pulses = []
        self.en = [(0.0, 0)]
        self.marks = []

    def pulse(self, rise, fall=None):
        self.pulses.append([rise, rise + self.ref_period / 2 if fall is None else fall])

    def set_en(self, time, level):
        self.en.append((time, level))

    def enable(self, anchor, phase, kind):
        """en drops after the injection at anchor and rises again before the next reference edge.

        Between the two the reference skips ahead: its pulse at anchor ends after two ring periods
        and the next rise comes four ring periods plus phase after anchor, so an enable costs about
        12 ring periods and not 16. en rises phase later as well, so its instant steps with phase.
        """
        last = self.pulses[-1]
        if last[0] == anchor:
            last[1] = min(last[1], anchor + 2 * self.period)
        detect = anchor + 4 * self.period + phase
        inject = detect + self.ref_period
        self.set_en(anchor + self.period, 0)
        self.set_en(anchor + 2.5 * self.period + phase, 1)
        self.pulse(detect)
        self.pulse(inject)
        self.marks.append((kind, anchor + 2.5 * self.period, inject + 0.5 * self.ref_period, phase))
        return inject

    def offset(self, anchor, offset, fall=None):
        rise = anchor + self.ref_period + offset * self.period
        self.pulse(rise, fall)
        self.marks.append(("offset", rise - self.period, rise + 0.5 * self.ref_period, offset))
        return rise

    def stop(self, anchor, offset, phase):
        """The last reference rise comes at the offset, and the source stops phase x Tr after it.

        A stop in the high half holds the reference high; it falls only when the source returns,
        after en has dropped. One window is due while it is stopped and en is still high.
        """
        high = phase < 0.5
        rise = anchor + self.ref_period + offset * self.period
        self.offset(anchor, offset, rise + 1.5 * self.ref_period if high else None)
        self.marks.append(("stopped", rise + phase * self.ref_period, rise + 1.35 * self.ref_period, offset))
        return rise + self.ref_period + 2 * self.period

    def end(self):
        # a short tail closes the last stretch's final half period and margin
        return max(end for _, _, end, _ in self.marks) + TAIL_PERIODS * self.period

    def refin(self, vdd):
        points = [(0.0, 0.0)]
        for rise, fall in sorted(self.pulses):
            points += [(rise - REF_RAMP / 2, 0.0), (rise + REF_RAMP / 2, vdd),
                       (fall - REF_RAMP / 2, vdd), (fall + REF_RAMP / 2, 0.0)]
        return points

    def enable_levels(self, vdd):
        points, level = [(0.0, 0.0)], 0
        for time, new in sorted(self.en[1:]):
            if new != level:
                points += [(time, level * vdd), (time + EN_RAMP, new * vdd)]
                level = new
        return points


def build(period, part):
    """Initial enable, one part of the enable sweep, and that part's lock offsets and stops.

    The schedule is cut in two parts that run side by side as two transients, each from its own
    free-running start and first enable. Part 0 holds the two stops high between its first sweep
    events and the first half of the sweep; part 1 the second half, the stops low and the
    earliest offset. In run M (commit 9a08168) the one transient of both took 8 to 14 minutes a
    corner and the sel bench at ff and 0 C ended the spec group.
    """
    plan = Schedule(period)
    ref_period = plan.ref_period
    count = math.ceil(period / ENABLE_STEP)
    every = [index * period / count for index in range(count)]
    # part 1's stops low, their enables and the earliest offset take about four enables' time
    half = (count + 1) // 2 + 2
    phases = iter(every[:half] if part == 0 else every[half:])

    # first enable from the free-running ring, whose phase is not known
    plan.set_en(FREE_RUN, 1)
    first = FREE_RUN + 0.45 * ref_period
    plan.pulse(first)
    plan.pulse(first + ref_period)
    plan.marks.append(("enable_extra", FREE_RUN, first + 1.5 * ref_period, 0.0))
    anchor = first + ref_period

    if part == 0:
        # two stops high between the first sweep events, then the rest of this half of the sweep
        for offset, phase in zip(STOPS_HIGH, STOP_PHASES[:2]):
            anchor = plan.enable(anchor, next(phases), "enable")
            anchor = plan.stop(anchor, offset, phase)
        for phase in phases:
            anchor = plan.enable(anchor, phase, "enable")
        return plan, plan.end(), count

    for phase in phases:
        anchor = plan.enable(anchor, phase, "enable")

    # Stops low: the stalls move the ring, so each return is an enable at a phase not set here.
    for offset, phase in zip(STOPS_LOW, STOP_PHASES[2:]):
        anchor = plan.stop(anchor, offset, phase)
        anchor = plan.enable(anchor, 0.0, "enable_extra")

    # The earliest offset comes last: a line that cannot pass the half period it leaves loses an
    # edge, and nothing after it depends on the ring's phase.
    for _ in range(2):
        anchor = plan.offset(anchor, EARLIEST)
    return plan, plan.end(), count


# figures

def halves(time, lin, level):
    edges = measure.crossings(time, lin, level, "both")
    if edges.size < 3:
        raise spicerun.BenchError("LIN does not toggle")
    return edges[:-1], numpy.diff(edges)


def margins(time, refb, fb, selects, level, start, end):
    """Signed time from each select edge in [start, end] to the nearest mux input edge."""
    ref_edges = measure.crossings(time, refb, level, "both")
    fb_edges = measure.crossings(time, fb, level, "both")
    inputs = numpy.sort(numpy.concatenate([ref_edges, fb_edges]))
    found = []
    for edges in selects:
        for edge in edges[(edges > start) & (edges < end)]:
            before = inputs[inputs <= edge]
            after = inputs[inputs > edge]
            if before.size == 0 or after.size == 0:
                continue
            distance = min(edge - before[-1], after[0] - edge)
            agree = (numpy.interp(edge, time, refb) > level) == (numpy.interp(edge, time, fb) > level)
            found.append(distance if agree else -distance)
    return found


def body(corner):
    band = band_for(corner)
    periods = free_periods(corner, band, PRE_CODES, "prerun")
    # Off the locked corners (ff at 105 C and 0.665 V in make crossings, commit da2dbc0, where band 5
    # reached only 3.03 GHz) 3.2 GHz can lie outside the chosen band; the next band towards it is
    # tried, as band search would.
    for _ in range(1, BANDS):
        step = 1 if periods[-1] < 1 / TARGET_HZ else -1 if periods[0] > 1 / TARGET_HZ else 0
        if step == 0 or not 0 <= band + step < BANDS:
            break
        band += step
        periods = free_periods(corner, band, PRE_CODES, f"prerun_band{band}")
    fine = pick_fine(PRE_CODES, periods)
    estimate = numpy.polyval(numpy.polyfit(PRE_CODES, periods, 2), fine)

    parts = [build(estimate, part) for part in (0, 1)]
    count = parts[0][2]
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        found = list(pool.map(lambda part: measure_part(corner, band, fine, part, *parts[part][:2]), (0, 1)))

    # Each part's half periods are shares of its own free-running half period.
    periods = [part["period"] for part in found]
    period = float(numpy.mean(periods))
    shares = {kind: numpy.concatenate([100 * part[kind] / (part["period"] / 2) for part in found])
              for kind in ("enabled", "stopped", "locked")}
    margin_by_offset = {}
    for part in found:
        for offset, values in part["margins"].items():
            margin_by_offset.setdefault(offset, []).extend(values)
    missing = sum(part["missing"] for part in found)
    try:
        figures = [
            ("min_half_pct", measure.least(numpy.concatenate([shares["enabled"], shares["stopped"]])), 1),
            ("max_half_pct", measure.most(shares["stopped"]), 1),
            ("enable_min_half_pct", measure.least(shares["enabled"]), 1),
            ("enable_max_half_pct", measure.most(shares["enabled"]), 1),
            ("stopped_min_half_pct", measure.least(shares["stopped"]), 1),
            ("lock_min_half_pct", measure.least(shares["locked"]), 1),
        ]
        for offset in sorted(margin_by_offset):
            tag = f"{'m' if offset < 0 else 'p'}{abs(offset) * 1000:03.0f}"
            figures.append((f"margin_{tag}_ps", measure.least(margin_by_offset[offset]) * 1e12, 2))
        # A window that did not open leaves the margin unmeasured, so margin_ps is then not given.
        if missing == 0:
            all_margins = [value for found in margin_by_offset.values() for value in found]
            figures.insert(0, ("margin_ps", measure.least(all_margins) * 1e12, 2))
    except measure.MeasureError as error:
        raise spicerun.BenchError(str(error)) from None

    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"ring_ghz = {1e-9 / period:.4f}")
    print(f"reference_error_ps = {8 * (estimate - period) * 1e12:.2f}")
    print(f"enable_events = {count}")
    print(f"enable_step_ps = {estimate / count * 1e12:.2f}")
    print(f"windows_missing = {missing}")
    if missing:
        print(f"margin_ps not measured: {missing} lock windows did not open", file=sys.stderr)
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")


def measure_part(corner, band, fine, part, plan, stop):
    """One part's transient: its free-running period, half periods by stretch, margins and misses."""
    vdd = corner.vdd
    vectors = ["v(lin)", "v(lout)", "v(fb)", "v(refb)", "v(sel)", "v(selb)"]
    name = f"sel_part{part}"

    def text(attempt):
        circuit = ring(corner, band, fine_levels([fine], [0.0], vdd), plan.refin(vdd), plan.enable_levels(vdd),
                       attempt.chgtol)
        return spicerun.deck(corner, circuit, control(stop, vectors, attempt.maxstep), levels=("dline",),
                             title=f"sel bench part {part}", merge=True)

    attempts = MAIN_ATTEMPTS.get((corner.process, corner.temp < 50), DEFAULT_ATTEMPTS)
    folder, _ = spicerun.run_steps(corner, name, text, stop, attempts)
    try:
        wave = measure.read_wrdata(folder / "wave.txt")
        time = wave["time"]
        level = vdd / 2

        # nominal from the free-running stretch before the first enable
        rises = measure.crossings(time, wave["v(lout)"], level, "rise")
        free = rises[(rises > PRE_SETTLE_NS * 1e-9) & (rises < FREE_RUN + 0.4 * plan.ref_period)]
        if free.size < 4:
            raise spicerun.BenchError(f"part {part}: {free.size} ring edges before the first enable")
        period = numpy.polyfit(numpy.arange(free.size), free, 1)[0]

        starts, lengths = halves(time, wave["v(lin)"], level)
        selects = [measure.crossings(time, wave[name], level, edge)
                   for name in ("v(sel)", "v(selb)") for edge in ("rise", "fall")]

        # Every enable must lead to an injection, whatever phase the free-running count had.
        silent = [start for kind, start, end, _ in plan.marks
                  if kind in ("enable", "enable_extra") and not numpy.any((selects[0] > start) & (selects[0] < end))]
        if silent:
            raise spicerun.BenchError(f"part {part}: {len(silent)} enables opened no select window, the first at "
                                      f"{silent[0] * 1e9:.3f} ns")

        margin_by_offset, missing = {}, 0
        for kind, start, end, offset in plan.marks:
            if kind != "offset":
                continue
            if not numpy.any((selects[0] > start) & (selects[0] < end)):
                missing += 1
                continue
            found = margins(time, wave["v(refb)"], wave["v(fb)"], selects, level, start, end)
            margin_by_offset.setdefault(offset, []).extend(found)

        def inside(kinds):
            keep = numpy.zeros(starts.size, dtype=bool)
            for kind, start, end, _ in plan.marks:
                if kind in kinds:
                    keep |= (starts >= start) & (starts + lengths <= end)
            return lengths[keep]

        stretches = {"enabled": inside(("enable", "enable_extra")), "stopped": inside(("stopped",)),
                     "locked": inside(("offset",))}
        if any(values.size == 0 for values in stretches.values()):
            raise spicerun.BenchError(f"part {part}: no LIN half-period inside the enable, stopped or lock stretches")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"part {part}: {error}") from None
    return dict(stretches, period=period, margins=margin_by_offset, missing=missing)


if __name__ == "__main__":
    spicerun.main(body)
