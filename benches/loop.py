"""Transistor loop bench: the whole core with mdll_ctrl through d_cosim, against the fitted model,
and the enable sweep (enable_sweep.py) beside it."""

import importlib.util
import json
import os
import pathlib
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor

import numpy

import band_change
import enable_sweep
import measure
import spicerun

sys.path.insert(0, str(spicerun.ROOT))

from model.plant import START_S  # noqa: E402
from model.settle import back_in_dither  # noqa: E402
from model.tables import Tables  # noqa: E402

# LOOP_REF_MHZ=300 runs the loop at the bottom of the reference range, with its own preset bands
REF_MHZ = os.environ.get("LOOP_REF_MHZ", "400")
REF_HZ = float(REF_MHZ) * 1e6
REF_PERIOD = 1 / REF_HZ
REF_EDGE = 50e-12
REF_OHMS = 50
FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
BANDS = 16
K = 4

# LOOP_RUNS=full (make loop-full) runs the whole schedule as one transient, as before the split,
# LOOP_RUNS=band_change (make band-change) only the band change in lock (band_change.py), and
# LOOP_RUNS=sweep (make enable-sweep) only the enable sweep (enable_sweep.py)
LOOP_RUNS = os.environ.get("LOOP_RUNS", "split")

# Preset band for each reference and corner, the band that band search picks there: the slowest
# band whose fine code 0 reaches the target (model fits of run U, commit ed4586c, 14-fin line). The
# fine preset is found by the bench's own free-running pre-run, and search_band is printed from this
# run's own fit, so a table that no longer follows the line shows in the log.
PRESET_BANDS = {"400": {"tt": 5, "ss": 1, "ff": 9}, "300": {"ss": 5}}
# The first compare after the restart read 4.8 ps under the free-running error at ff and about 1 ps
# under it at tt, so the preset aims well past the start_error row's 10 ps.
START_ERROR_PS = 17
PRE_CODES = [0, FINE_TOP // 2, FINE_TOP]
PRE_SETTLE = 1
PRE_MEASURE = 8
# A preset band spans at most 1.24 times the lock period at code 1023 (ss band 0 at 400 MHz in
# run G's model fit, tt band 3 1.22 and ff band 7 1.20), so a slot sized for 1.35 times holds the
# edges it needs at every code.
BAND_SPAN = 1.35

# the control register's acquisition step field S: a first step of 4^S LSB (reset value 2)
PRODUCT_STEP = 2
FOUR_LSB_STEP = 1
SINGLE_STEP = 0

# schedules in reference cycles
ENABLE_AT = 3
PHASE_STEP_PS = 25
AFTER_PHASE_STEP = 8
FREQUENCY_STEP_PS = 16
# The locked window opens this many cycles after the accumulator's tracking flag rises, which it
# does at the decisions' first change of sign at 1 LSB.
WINDOW_DELAY = 2
LOCKED_WINDOW = 32
FINAL_CYCLES = 16
# a frequency step counts as settled when the last cycles stay inside the lock rows' 2 ps
SETTLED_PS = 2.0
SETTLED_CYCLES = 4

# the step falls back to the next one where the time step collapses
MAXSTEPS = ["2p", "1.5p", "1p"]
# At ff the pre-runs collapsed at 2 ps in run G and in every hand run since, so they start at 1.5.
PRE_MAXSTEPS = {"ff": ["1.5p", "1p"]}
# At ff the pre-runs take a 1 fC charge tolerance (ngspice's default is 10 fC), as every ff deck of
# this bench has since run G.
PRE_OPTIONS = {"ff": ".option rshunt=1e12 chgtol=1e-15"}
OPTIONS_OTHER = ".option rshunt=1e12"
# Charge tolerance of the loop decks by corner and run, where the default does not go through at
# 2 ps. Every such deck stopped with "timestep too small" a few ps after a REFB edge while the
# detector regenerated, with Newton failing there at any step size: the tt lock run at 78.56 ns,
# where REFB and FB rose together, and at ff the first REFB edge (run G) and, with 3 fC, the lock
# run at 81.05 ns and the step run at 41.05 ns (commit da143c6). A tighter tolerance takes the edge
# in smaller steps and gets through, and 1 fC has done so in every ff run since run G. The cost is
# points: the tt lock run went through with 113312 at 3 fC (loop bench at tt on commit
# 0881166) and 134876 at 1 fC, against 507 a nanosecond with the default. Where a collapse
# falls moves with any change to a deck, so a changed deck must be run through again, and the
# step ladder still catches one that stops. The tt supply run of 181 cycles collapsed at 2 ps with
# the default (run AT, commit 4c93c2a) and went through at 2 ps with 3 fC (248450 points, its deck
# by hand).
CHARGE_TOLERANCE = {"tt": {"lock": "3e-15", "supply": "3e-15"},
                    "ff": {"lock": "1e-15", "steps": "1e-15", "loop": "1e-15"}}

FINE_NETS = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
BAND_NETS = "band3 band2 band1 band0"


class Schedule:
    """One transistor run's reference and register inputs, counted in reference cycles.

    Cycle n is the reference rise n. The phase step moves every rise from phase_step_at on, and the
    frequency step lengthens every period from frequency_step_at on. Acquire force is high for
    acquire_cycles from half a period before the frequency step.
    """

    def __init__(self, name, cycles, first_step, acquire_step=None, phase_step_at=None, frequency_step_at=None,
                 acquire_cycles=0, supply_at=None):
        self.name = name
        self.cycles = cycles
        self.first_step = first_step
        self.acquire_step = first_step if acquire_step is None else acquire_step
        self.phase_step_at = phase_step_at
        self.frequency_step_at = frequency_step_at
        self.acquire_cycles = acquire_cycles
        self.supply_at = supply_at

    def edges(self):
        edges, time = [], 1e-9
        for cycle in range(self.cycles + 1):
            phase = self.phase_step_at is not None and cycle >= self.phase_step_at
            longer = self.frequency_step_at is not None and cycle >= self.frequency_step_at
            edges.append(time + (PHASE_STEP_PS * 1e-12 if phase else 0.0))
            time += REF_PERIOD + (FREQUENCY_STEP_PS * 1e-12 if longer else 0.0)
        return numpy.array(edges)

    def enable_time(self):
        return self.edges()[ENABLE_AT] + 200e-12

    def acquire_windows(self):
        if self.frequency_step_at is None:
            return []
        edges = self.edges()
        return [(edges[self.frequency_step_at] - REF_PERIOD / 2,
                 edges[self.frequency_step_at + self.acquire_cycles] - REF_PERIOD / 2)]

    def stop(self):
        return round((self.edges()[-1] + REF_PERIOD / 2) * 1e9, 4) * 1e-9

    def supply_time(self):
        """Start of the supply step, a quarter period after its reference rise."""
        return self.edges()[self.supply_at] + REF_PERIOD / 4

    def supply_points(self):
        """vdd less its nominal level as (time, volts), empty without a supply step."""
        if self.supply_at is None:
            return []
        start = self.supply_time()
        return [(0.0, 0.0), (start, 0.0), (start + SUPPLY_RAMP_S, SUPPLY_STEP_V)]


# The lock run starts about 17 ps away with a first step of 4 LSB and keeps a locked window of at least
# 32 cycles. The step run starts at the lock code with 1 LSB steps, and acquire force holds the
# 4 LSB first step from the frequency step to the end of the run. The counts were sized from the
# model of each corner run through the same schedules (tb/loop_cases.py), with a margin, and the
# bench fails where the window or the settling does not fit.
# The free-running estimate sits 3 to 4 LSB under the code that the injected loop settles at (ff
# in runs V and U and by hand on the 14-fin line, tt in run U). That cost the step run its tracking
# before the phase step at tt and ff, so the step run waits three more cycles and the lock run two.
# inj_en rises one REFB cycle after the start's codes are loaded (seq), so every count from the
# enable on is one cycle longer than the model's sizing gave before that.
LOCK_RUN = Schedule("lock", 83, FOUR_LSB_STEP)
STEP_RUN = Schedule("steps", 62, SINGLE_STEP, acquire_step=FOUR_LSB_STEP, phase_step_at=28, frequency_step_at=36,
                    acquire_cycles=26)
# the single run of make loop-full: the product's first step to lock, the locked window, both steps
FULL_RUN = Schedule("loop", 122, PRODUCT_STEP, acquire_step=FOUR_LSB_STEP, phase_step_at=86, frequency_step_at=94,
                    acquire_cycles=28)

# At tt a third run starts at the lock code as the step run does and goes on past the lock flag.
# vdd steps by SUPPLY_STEP_V, reached in 1 ns a quarter period after rise SUPPLY_AT, and the run
# holds SUPPLY_AFTER cycles more for the loop to follow the step in lock.
SUPPLY_STEP_V = -2e-3
SUPPLY_RAMP_S = 1e-9
SUPPLY_AT = 97
SUPPLY_AFTER = 84
SUPPLY_CORNERS = ("tt",)
SUPPLY_SETTLED = 8
DITHER_PS = 1.0
SUPPLY_RUN = Schedule("supply", SUPPLY_AT + SUPPLY_AFTER, SINGLE_STEP, supply_at=SUPPLY_AT)


def schedules_at(corner):
    if LOOP_RUNS == "full":
        return [FULL_RUN]
    return [LOCK_RUN, STEP_RUN] + ([SUPPLY_RUN] if corner.name in SUPPLY_CORNERS else [])


# free-running pre-run

def pre_run(corner, band, codes, name):
    slot = (PRE_SETTLE + PRE_MEASURE + 2) * BAND_SPAN * REF_PERIOD / 8
    # The reference runs, so the detector and the divider load FB and LOUT as they will in the
    # loop; their load depends on REFB and moved the free-running period by about 0.2%. Injection
    # is off and tied, as a gate on a resistor whose stack floats makes the time step collapse.
    stop_estimate = 0.5e-9 + len(codes) * slot + REF_PERIOD
    edges = 1e-9 + REF_PERIOD * numpy.arange(int(stop_estimate / REF_PERIOD) + 2)
    lines = ["Vdd vdd 0 {vdd}", reference_source(corner, edges)]
    for bit in range(4):
        level = (band >> bit) & 1
        lines.append(f"Vband{bit} band{bit}_src 0 {{{level}*vdd}}")
        lines.append(f"Rband{bit} band{bit}_src band{bit} 1k")
    starts = [0.5e-9 + index * slot for index in range(len(codes))]
    for bit in range(FINE_BITS):
        points = []
        for index, (code, start) in enumerate(zip(codes, starts)):
            level = (code >> bit) & 1
            if index == 0:
                points.append(f"0 {level * corner.vdd:.4g}")
            else:
                before = (codes[index - 1] >> bit) & 1
                if before != level:
                    points.append(f"{start:.6g} {before * corner.vdd:.4g} {start + 10e-12:.6g} {level * corner.vdd:.4g}")
        lines.append(f"Vfine{bit} fine{bit}_src 0 PWL({' '.join(points)})")
        lines.append(f"Rfine{bit} fine{bit}_src fine{bit} 1k")
    lines.append(f"Xdut refin refb ckout early div8 injecting cnt3 cnt2 cnt1 cnt0 0 {BAND_NETS} {FINE_NETS} vdd 0 mdll")
    lines += [PRE_OPTIONS.get(corner.process, OPTIONS_OTHER), ".ic v(xdut.lin)=0"]
    stop = round((starts[-1] + slot) * 1e9, 4) * 1e-9
    circuit = "\n".join(lines) + "\n"

    def text(step):
        control = spicerun.tran("1p", f"{stop * 1e9:.4f}n", ["v(xdut.lout)"], maxstep=step, uic=True)
        return spicerun.deck(corner, circuit, control, levels=("dline", "spine", "mdll"),
                             title="loop pre-run", merge=True)

    folder, _ = spicerun.run_steps(corner, name, text, stop, PRE_MAXSTEPS.get(corner.process, MAXSTEPS))
    wave = measure.read_wrdata(folder / "wave.txt")
    rises = measure.crossings(wave["time"], wave["v(xdut.lout)"], corner.vdd / 2, "rise")
    periods = []
    for code, start in zip(codes, starts):
        window = rises[(rises > start) & (rises < start + slot)]
        if len(window) < PRE_SETTLE + PRE_MEASURE + 1:
            raise spicerun.BenchError(f"pre-run: fine {code} gave {len(window)} edges in its slot")
        used = window[PRE_SETTLE:PRE_SETTLE + PRE_MEASURE + 1]
        periods.append(numpy.polyfit(numpy.arange(len(used)), used, 1)[0])
    return periods


def lock_code(periods):
    """Fine code at which eight ring periods equal one reference period, from a quadratic fit."""
    fit = numpy.polyfit(PRE_CODES, periods, 2)
    target = REF_PERIOD / 8
    roots = numpy.roots(fit - numpy.array([0, 0, target]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= FINE_TOP]
    if len(inside) != 1:
        raise spicerun.BenchError(f"{8 * REF_HZ * 1e-9:.1f} GHz is not inside the preset band: periods {periods}")
    slope = numpy.polyval(numpy.polyder(fit), inside[0])
    return inside[0], slope


def presets(corner):
    """The preset band, the fine code that starts START_ERROR_PS away from lock, and the lock code."""
    band = PRESET_BANDS.get(REF_MHZ, {}).get(corner.name)
    if band is None:
        raise spicerun.BenchError(f"no preset band for corner {corner.name} at {REF_MHZ} MHz")
    # coarse estimate over the whole fine code, then a line through two codes near it
    periods = pre_run(corner, band, PRE_CODES, "prerun")
    # Off the locked corners (ff at 105 C and 0.665 V in make crossings, commit da2dbc0) 3.2 GHz can
    # lie outside the preset band; the next band towards it is tried, as band search would.
    for _ in range(1, BANDS):
        step = 1 if periods[-1] < REF_PERIOD / 8 else -1 if periods[0] > REF_PERIOD / 8 else 0
        if step == 0 or not 0 <= band + step < BANDS:
            break
        band += step
        periods = pre_run(corner, band, PRE_CODES, f"prerun_band{band}")
    lock, slope = lock_code(periods)
    near = [max(0, int(lock) - 40), min(FINE_TOP, int(lock) + 8)]
    periods = pre_run(corner, band, near, "prerun_near")
    slope = (periods[1] - periods[0]) / (near[1] - near[0])
    if slope <= 0:
        raise spicerun.BenchError("the fine code does not slow the ring")
    lock = near[0] + (REF_PERIOD / 8 - periods[0]) / slope
    offset = START_ERROR_PS * 1e-12 / (8 * slope)
    preset = int(round(lock - offset))
    if not 0 <= preset <= FINE_TOP:
        raise spicerun.BenchError(f"preset {preset} outside the fine code")
    return band, preset, lock, slope


# transistor runs

def reference_source(corner, edges):
    points = ["0 0"]
    for rise, fall in zip(edges[:-1], edges[1:]):
        high = rise + (fall - rise) / 2
        points.append(f"{rise:.6g} 0 {rise + REF_EDGE:.6g} {corner.vdd:.4g}")
        points.append(f"{high:.6g} {corner.vdd:.4g} {high + REF_EDGE:.6g} 0")
    return f"Vrefsrc refsrc 0 PWL({' '.join(points)})\nRref refsrc refin {REF_OHMS}\n"


def step_source(name, times_levels, vdd):
    points = []
    for time, level in times_levels:
        points.append(f"{time:.6g} {level * vdd:.4g}")
    return f"V{name} {name} 0 PWL({' '.join(points)})\n"


RTL = ("ref_watchdog", "bb_acc", "band_search", "lock_det", "seq", "regs", "mdll_ctrl")
RESET_RELEASE_S = 0.51e-9


def parameters(band, preset, first_step, acquire_step):
    return {"BAND": band, "PRESET": preset, "K": K, "FIRST_STEP": first_step, "ACQUIRE_STEP": acquire_step}


def compile_control(folder, band, preset, schedule):
    vvp = folder / "loop_top.vvp"
    folder.mkdir(parents=True, exist_ok=True)
    sources = [spicerun.ROOT / "benches" / "loop_top.sv"] + [spicerun.ROOT / "rtl" / f"{name}.sv" for name in RTL]
    command = ["iverilog", "-g2012", "-s", "loop_top", "-o", str(vvp)]
    values = parameters(band, preset, schedule.first_step, schedule.acquire_step)
    command += [f"-Ploop_top.{name}={value}" for name, value in values.items()]
    result = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise spicerun.BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


COSIM = """* mdll_ctrl through d_cosim, with its registers written by loop_top
* in_low equals in_high, because an undefined band between them makes REFB count two rising edges
* With 15 ps output edges the lock and step runs at tt collapsed at 2 ps on a code change (63.6 and
* 106.2 ns), and with 25 ps they went through; both are far shorter than a ring period.
aadc [{ins}] [{ins_d}] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
actrl [{ins_d}] [{outs_d}] loop_top
.model loop_top d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
adac [{outs_d}] [{outs}] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=25p t_fall=25p
"""
COSIM_INS = ["refb", "early", "rst_n", "div8", "injecting", "cnt3", "cnt2", "cnt1", "cnt0", "enable", "acquire"]
# Outputs of mdll_ctrl that drive the core go through 1k, the same drive as the pre-run's code
# sources, so the ring that the pre-run measured is the ring that runs in the loop.
DRIVE_OHMS = 1000
DRIVEN = [f"fine{bit}" for bit in reversed(range(FINE_BITS))] + ["band3", "band2", "band1", "band0", "en"]
STATUS = ["locked", "band_fail", "ref_lost", "tracking"]
CODE_VECTORS = [f"v(fine{bit}_drive)" for bit in reversed(range(FINE_BITS))]


def transistor_run(corner, schedule, band, preset):
    edges = schedule.edges()
    stop = schedule.stop()
    folder = corner.dir / schedule.name
    vvp = compile_control(folder, band, preset, schedule)
    outs = [name + "_drive" for name in DRIVEN] + STATUS
    enable_time = schedule.enable_time()
    supply = schedule.supply_points()
    if supply:
        points = " ".join(f"{time:.6g} {corner.vdd + volts:.6g}" for time, volts in supply)
        lines = [f"Vdd vdd 0 PWL({points})", reference_source(corner, edges)]
    else:
        lines = ["Vdd vdd 0 {vdd}", reference_source(corner, edges)]
    lines.append(step_source("rst_n", [(0, 0), (0.5e-9, 0), (0.52e-9, 1)], corner.vdd))
    lines.append(step_source("enable", [(0, 0), (enable_time, 0), (enable_time + 20e-12, 1)], corner.vdd))
    acquire = [(0, 0)]
    for on, off in schedule.acquire_windows():
        acquire += [(on, 0), (on + 20e-12, 1), (off, 1), (off + 20e-12, 0)]
    lines.append(step_source("acquire", acquire, corner.vdd))
    lines.append(f"Xdut refin refb ckout early div8 injecting cnt3 cnt2 cnt1 cnt0 en {BAND_NETS} {FINE_NETS} vdd 0 mdll")
    # ngspice lower-cases the model line, so an absolute path with capitals is not found; the run
    # folder is ngspice's working directory, and the file name is lower case
    lines.append(COSIM.format(ins=" ".join(COSIM_INS), ins_d=" ".join(name + "_d" for name in COSIM_INS),
                              outs_d=" ".join(name + "_d" for name in DRIVEN + STATUS),
                              outs=" ".join(outs), vvp=vvp.name))
    lines += [f"Rdrive_{name} {name}_drive {name} {DRIVE_OHMS}" for name in DRIVEN]
    charge = CHARGE_TOLERANCE.get(corner.process, {}).get(schedule.name)
    lines += [OPTIONS_OTHER + (f" chgtol={charge}" if charge else ""), ".ic v(xdut.lin)=0"]
    vectors = ["v(refb)", "v(xdut.fbpd)", "v(ckout)", "v(xdut.sel)", "v(early)", "v(en)", "v(locked)",
               "v(tracking)", "i(vdd)"] + CODE_VECTORS
    circuit = "\n".join(lines) + "\n"

    def text(step):
        control = spicerun.tran("1p", f"{stop * 1e9:.4f}n", vectors, maxstep=step, uic=True)
        return spicerun.deck(corner, circuit, control, levels=("dline", "spine", "mdll"),
                             title=f"loop bench, {schedule.name} run", merge=True)

    folder, _ = spicerun.run_steps(corner, schedule.name, text, stop, MAXSTEPS)
    return measure.read_wrdata(folder / "wave.txt")


# per-cycle records

def phase_errors(time, refb, fb, half):
    """Reference rise less the nearest FB rise, for every reference rise."""
    ref_rises = measure.crossings(time, refb, half, "rise")
    fb_rises = measure.crossings(time, fb, half, "rise")
    if len(ref_rises) < 2 or len(fb_rises) < 2:
        raise spicerun.BenchError("no clock edges at the detector")
    nearest = numpy.searchsorted(fb_rises, ref_rises)
    errors = []
    for ref, index in zip(ref_rises, nearest):
        candidates = [fb_rises[i] for i in (index - 1, index) if 0 <= i < len(fb_rises)]
        errors.append(ref - min(candidates, key=lambda edge: abs(edge - ref)))
    return ref_rises, numpy.array(errors)


class Record:
    """One loop's cycle by cycle record: REFB rises, phase errors, decisions, codes and tracking.

    The decision of rise n is the detector's output at the REFB fall after it, where bb_acc takes
    it, and the code and the tracking flag are read 100 ps after rise n.
    """

    def __init__(self, rises, errors, decisions, codes, tracking):
        self.rises = numpy.asarray(rises, dtype=float)
        self.errors = numpy.asarray(errors, dtype=float)
        self.decisions = numpy.asarray(decisions, dtype=float)
        self.codes = numpy.asarray(codes, dtype=float)
        self.tracking = numpy.asarray(tracking, dtype=int)
        sizes = {len(self.rises), len(self.errors), len(self.decisions), len(self.codes), len(self.tracking)}
        if len(sizes) != 1:
            raise spicerun.BenchError(f"a loop record with unequal lengths {sorted(sizes)}")

    @classmethod
    def from_wave(cls, corner, wave):
        time = wave["time"]
        half = corner.vdd / 2
        rises, errors = phase_errors(time, wave["v(refb)"], wave["v(xdut.fbpd)"], half)
        falls = measure.crossings(time, wave["v(refb)"], half, "fall")
        falls = numpy.array([falls[falls > rise][0] if numpy.any(falls > rise) else numpy.nan for rise in rises])
        if numpy.any(numpy.isnan(falls[:-1])):
            raise spicerun.BenchError("a REFB rise with no fall after it")
        try:
            decisions = numpy.full(len(rises), numpy.nan)
            known = ~numpy.isnan(falls)
            decisions[known] = measure.levels_at(time, wave["v(early)"], falls[known], half)
            read = rises + 100e-12
            bits = [measure.levels_at(time, wave[vector], read, half) for vector in CODE_VECTORS]
            codes = sum(bit << (FINE_BITS - 1 - index) for index, bit in enumerate(bits))
            tracking = measure.levels_at(time, wave["v(tracking)"], read, half)
        except measure.MeasureError as error:
            raise spicerun.BenchError(str(error)) from None
        return cls(rises, errors, decisions, codes, tracking)

    def first(self, count):
        if len(self.rises) < count:
            raise spicerun.BenchError(f"a loop record of {len(self.rises)} cycles, {count} needed")
        return Record(self.rises[:count], self.errors[:count], self.decisions[:count], self.codes[:count],
                      self.tracking[:count])

    def tracking_from(self, after):
        """The first cycle from `after` on at which the tracking flag is high."""
        found = numpy.flatnonzero(self.tracking[after:])
        if found.size == 0:
            raise spicerun.BenchError(f"the decisions never alternated at 1 LSB after cycle {after}")
        return int(after + found[0])

    def latency(self, start):
        try:
            return measure.code_latency(self.decisions, self.codes, start=start)
        except measure.MeasureError as error:
            raise spicerun.BenchError(f"decision-to-code latency: {error}") from None


# figures of the transistor runs

def restart_edge(wave, rises, enable_time, half):
    """The first reference rise inside a select window after enable."""
    at_rise = numpy.interp(rises, wave["time"], wave["v(xdut.sel)"])
    inside = [n for n, rise in enumerate(rises) if rise > enable_time and at_rise[n] > half]
    if not inside:
        raise spicerun.BenchError("no select window opened after enable")
    return inside[0]


def min_half_period(wave, enable_time, half):
    """Shortest CKOUT half-period from enable to the end of the run, as a share of the nominal."""
    crossings = measure.crossings(wave["time"], wave["v(ckout)"], half, "both")
    crossings = crossings[crossings > enable_time]
    return measure.least(numpy.diff(crossings)) / (REF_PERIOD / 8 / 2) * 100


def locked_figures(corner, wave, record, first, last):
    """Frequency, spur lines and power over cycles first to last at the spine output."""
    time = wave["time"]
    half = corner.vdd / 2
    t0, t1 = record.rises[first], record.rises[last]
    out_rises = measure.crossings(time, wave["v(ckout)"], half, "rise")
    locked = out_rises[(out_rises >= t0) & (out_rises < t1)]
    fout = measure.mean_frequency(locked)
    lines = measure.spur_lines(locked, REF_HZ, f_out=fout)
    in_window = (time >= t0) & (time <= t1)
    current = -wave["i(vdd)"][in_window]
    power = numpy.trapezoid(current, time[in_window]) / (t1 - t0) * corner.vdd
    return fout, lines, power


def lock_run_figures(corner, schedule, wave, record):
    half = corner.vdd / 2
    enable_time = schedule.enable_time()
    restart = restart_edge(wave, record.rises, enable_time, half)
    start_error = abs(record.errors[restart + 1])
    opened = record.tracking_from(restart) + WINDOW_DELAY
    last = len(record.rises) - 1
    if last - opened < LOCKED_WINDOW:
        raise spicerun.BenchError(f"{schedule.name} run: the locked window from cycle {opened} holds "
                                  f"{last - opened} cycles, {LOCKED_WINDOW} needed")
    final = record.errors[last - FINAL_CYCLES:last]
    fout, lines, power = locked_figures(corner, wave, record, opened, last)
    figures = {
        "restart_edge": restart,
        "start_err_ps": start_error * 1e12,
        "window_open_cycle": opened,
        "window_cycles": last - opened,
        "final_err_ps": numpy.sqrt(numpy.mean(final ** 2)) * 1e12,
        "final_err_mean_ps": numpy.mean(final) * 1e12,
        "fout_ghz": fout * 1e-9,
        "power_mw": power * 1e3,
        "min_half_pct": min_half_period(wave, enable_time, half),
    }
    for k, line in enumerate(lines, start=1):
        figures[f"spur_k{k}_dbc"] = line
    figures["spur_dbc"] = float(numpy.max(lines))
    return figures


def supply_figures(corner, schedule, wave, record):
    """Whether lock held through the supply step, and CKOUT's half-periods after it.

    Lock holds where the lock flag was high at the step and never fell, injection never
    restarted, and SUPPLY_SETTLED compares in a row came back inside the 1 ps dither after the
    first compare outside it.
    """
    time = wave["time"]
    half = corner.vdd / 2
    start = schedule.supply_time()
    after = time >= start
    try:
        locked_at_step = int(measure.levels_at(time, wave["v(locked)"], numpy.array([start]), half)[0])
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"supply step: {error}") from None
    dropped = int(bool(numpy.any(wave["v(locked)"][after] < half)))
    restarted = int(bool(numpy.any(wave["v(en)"][after] < half)))
    first = int(numpy.searchsorted(record.rises, start))
    errors = numpy.abs(record.errors[first:])
    if errors.size == 0 or not numpy.all(numpy.isfinite(errors)):
        raise spicerun.BenchError("supply step: no phase error after the step")
    cycles = numpy.arange(errors.size)
    recovered = back_in_dither(list(zip(cycles, errors)), 0, DITHER_PS * 1e-12, SUPPLY_SETTLED)
    # The last window of the run finds no reference and expires, so the halves end at the last rise.
    crossings = measure.crossings(time, wave["v(ckout)"], half, "both")
    crossings = crossings[(crossings > start) & (crossings < record.rises[-1])]
    halves = numpy.diff(crossings)
    nominal = REF_PERIOD / 16
    figures = {
        "supply_step_mv": SUPPLY_STEP_V * 1e3,
        "supply_step_cycle": schedule.supply_at,
        "supply_locked_at_step": locked_at_step,
        "supply_dropped": dropped,
        "supply_restarted": restarted,
        "supply_peak_err_ps": float(errors.max()) * 1e12,
        "supply_code_move": int(record.codes[-1] - record.codes[first]),
        "supply_min_half_pct": measure.least(halves) / nominal * 100,
        "supply_max_half_pct": measure.most(halves) / nominal * 100,
    }
    if recovered is not None:
        figures["supply_recovered_cycles"] = int(recovered)
    figures["supply_held"] = int(locked_at_step == 1 and not dropped and not restarted and recovered is not None)
    return figures


def step_run_figures(corner, schedule, wave, record):
    half = corner.vdd / 2
    phase_at, frequency_at = schedule.phase_step_at, schedule.frequency_step_at
    restart = restart_edge(wave, record.rises, schedule.enable_time(), half)
    if not record.tracking[phase_at - 1]:
        raise spicerun.BenchError(f"{schedule.name} run: not tracking before the phase step at cycle {phase_at}")
    step = record.errors[phase_at] - record.errors[phase_at - 1]
    tail = record.errors[-SETTLED_CYCLES:]
    return {
        "restart_edge": restart,
        "tracking_cycle": record.tracking_from(restart),
        "step_ps": abs(step) * 1e12,
        "fstep_err_ps": abs(record.errors[frequency_at + 1]) * 1e12,
        "settled_err_ps": float(numpy.max(numpy.abs(tail))) * 1e12,
        "min_half_pct": min_half_period(wave, schedule.enable_time(), half),
    }


# the model through the same schedules

def model_bench():
    """The model bench's block measurements and fit, loaded under its own name."""
    path = spicerun.ROOT / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def stimulus(schedule, band, preset, ring_start_s=START_S):
    """The model run's inputs, timed as the transistor run's sources cross mid-rail."""
    return {
        "ring_start_s": ring_start_s,
        "rises_s": [float(edge) for edge in schedule.edges()],
        "band": band,
        "preset": preset,
        "reset_release_s": RESET_RELEASE_S,
        "enable_s": schedule.enable_time() + 10e-12,
        "acquire_s": [[on + 10e-12, off + 10e-12] for on, off in schedule.acquire_windows()],
        "stop_s": schedule.stop(),
        "first_step": schedule.first_step,
        "acquire_step": schedule.acquire_step,
        "supply": [list(point) for point in schedule.supply_points()],
    }


def model_run(folder, tables_path, inputs):
    """loop_top in Icarus around the fitted plant, through the transistor run's own schedule."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "schedule.json").write_text(json.dumps(inputs))
    results = folder / "results.json"
    sources = [spicerun.ROOT / "benches" / "loop_top.sv"] + [spicerun.ROOT / "rtl" / f"{name}.sv" for name in RTL]
    environment = {"MODEL_TABLES": str(tables_path), "LOOP_SCHEDULE": str(folder / "schedule.json"),
                   "LOOP_RESULTS": str(results)}
    found = spicerun.run_cocotb(sources, "loop_top", "loop_cases", folder, environment, results, "model run",
                                parameters=parameters(inputs["band"], inputs["preset"], inputs["first_step"],
                                                      inputs["acquire_step"]))
    count = len(found["codes"])
    errors = [numpy.nan if value is None else value for value in found["errors_s"][:count]]
    decisions = [numpy.nan if value is None else value for value in found["decisions"][:count]]
    return Record(found["refb_rises_s"][:count], errors, decisions, found["codes"], found["tracking"])


# The model's free ring is moved onto the transistors' phase at the last reference rise before
# enable, so that the enable meets the same ring phase and the restart falls in the same cycle.
# Both rings start from an initial condition that says nothing about the loop, and before enable
# nothing else of the transistor run reaches the model.
RING_PHASE_PS = 2.0


def aligned_model(folder, tables_path, schedule, band, preset, transistor):
    """The model through the run's schedule, started on the transistors' ring phase at enable."""
    inputs = stimulus(schedule, band, preset)
    free = model_run(folder, tables_path, inputs).first(schedule.cycles)
    period = Tables.load(tables_path).period(band, preset)
    shift = (free.errors[ENABLE_AT] - transistor.errors[ENABLE_AT]) % period
    inputs["ring_start_s"] = START_S + float(shift)
    model = model_run(folder, tables_path, inputs).first(schedule.cycles)
    gap = model.errors[ENABLE_AT] - transistor.errors[ENABLE_AT]
    if not abs(gap) <= RING_PHASE_PS * 1e-12:
        raise spicerun.BenchError(f"{schedule.name}: the model's ring phase at enable is {gap * 1e12:.2f} ps "
                                  f"from the transistors' after the shift")
    return model, gap


def step_error(transistor, model, start, stop):
    """Largest gap between the two phase-error records over cycles start to stop, as a share of the
    transistors' first error after the step."""
    if stop - start < 8:
        raise spicerun.BenchError(f"only {stop - start} cycles after a step")
    first = transistor[start]
    if abs(first) < 1e-12:
        raise spicerun.BenchError("a step that put no phase error at the detector")
    gap = numpy.abs(transistor[start:stop] - model[start:stop])
    if not numpy.all(numpy.isfinite(gap)):
        raise spicerun.BenchError("the model gave no phase error at some reference rise")
    return float(numpy.max(gap) / abs(first) * 100)


def compare(schedule, transistor, model):
    """The model against the transistors after each step, and their decision-to-code latencies."""
    if len(model.errors) != len(transistor.errors):
        raise spicerun.BenchError(f"the model gave {len(model.errors)} reference rises for {len(transistor.errors)}")
    phase_at, frequency_at = schedule.phase_step_at, schedule.frequency_step_at
    end = len(transistor.errors)
    figures = {
        "latency_cycles": transistor.latency(frequency_at),
        "model_latency_cycles": model.latency(frequency_at),
        "step_err_phase_pct": step_error(transistor.errors, model.errors, phase_at, frequency_at),
        "step_err_frequency_pct": step_error(transistor.errors, model.errors, frequency_at + 1, end),
        "model_code_at_phase_step": int(model.codes[phase_at]),
        "code_at_phase_step": int(transistor.codes[phase_at]),
    }
    figures["step_err_pct"] = max(figures["step_err_phase_pct"], figures["step_err_frequency_pct"])
    return figures


def save_record(path, record, header):
    numpy.savetxt(path, numpy.column_stack([record.rises, record.errors, record.decisions, record.codes,
                                            record.tracking]),
                  header=header + "\nrefb_rise_s phase_error_s decision code tracking")


# bench

def timed_run(corner, schedule, band, preset):
    started = clock.monotonic()
    wave = transistor_run(corner, schedule, band, preset)
    return wave, clock.monotonic() - started


# the sweep alone takes the machine's cores
SWEEP_ALONE_WORKERS = int(os.environ.get("SWEEP_WORKERS", str(os.cpu_count() or 1)))


def print_sweep(swept, lines):
    """The sweep's table, a line for each deck, then its figures."""
    for line in lines:
        print(f"sweep: {line}")
    for name, value in swept.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def body(corner):
    if LOOP_RUNS == "band_change":
        band_change.body(corner)
        return
    if LOOP_RUNS == "sweep":
        print_sweep(*enable_sweep.body(corner, workers=SWEEP_ALONE_WORKERS))
        return
    schedules = schedules_at(corner)
    # The model is fitted on the block measurements alone, in a thread of its own beside the
    # transistor runs, and of the loop's runs only the ring phase before enable reaches it. The
    # loop's lines are printed after the fit has printed its own, so that no two lines mix.
    with ThreadPoolExecutor(max_workers=2 + len(schedules)) as pool:
        fitting = pool.submit(model_bench().fit, corner)
        sweeping = pool.submit(enable_sweep.body, corner)
        band, preset, lock, slope = presets(corner)
        starts = {LOCK_RUN.name: preset, STEP_RUN.name: int(round(lock)), FULL_RUN.name: preset,
                  SUPPLY_RUN.name: int(round(lock))}
        running = {schedule.name: pool.submit(timed_run, corner, schedule, band, starts[schedule.name])
                   for schedule in schedules}
        fitting.result()
        waves = {name: future.result() for name, future in running.items()}
        swept, sweep_lines = sweeping.result()
    fitted = Tables.load(corner.dir / "tables.json")
    reaching = [trial for trial in range(BANDS) if fitted.period(trial, 0) <= REF_PERIOD / 8]

    print(f"preset_band = {band}")
    print(f"search_band = {max(reaching) if reaching else -1}")
    print(f"preset_fine = {preset}")
    print(f"lock_code_estimate = {lock:.1f}")
    print(f"lsb_period_fs = {slope * 1e15:.2f}")
    records, models = {}, {}
    for schedule in schedules:
        wave, wall_s = waves[schedule.name]
        run = corner.runs[schedule.name]
        print(f"{schedule.name}_run_cycles = {schedule.cycles}")
        print(f"{schedule.name}_run_sim_ns = {run['sim_ns']:.3f}")
        print(f"{schedule.name}_run_cpu_s = {run['cpu_s']:.2f}")
        print(f"{schedule.name}_run_wall_s = {wall_s:.1f}")
        print(f"{schedule.name}_start_fine = {starts[schedule.name]}")
        record = Record.from_wave(corner, wave)
        if len(record.rises) != schedule.cycles:
            raise spicerun.BenchError(f"{schedule.name} run: {len(record.rises)} REFB rises for {schedule.cycles} "
                                      f"reference edges")
        records[schedule.name] = record
        model, gap = aligned_model(corner.dir / f"model_{schedule.name}", corner.dir / "tables.json", schedule,
                                   band, starts[schedule.name], record)
        models[schedule.name] = model
        print(f"{schedule.name}_ring_phase_gap_ps = {gap * 1e12:.3f}")
        save_record(corner.dir / f"phase_error_{schedule.name}.txt", record, f"transistors, {schedule.name} run")
        save_record(corner.dir / f"phase_error_{schedule.name}_model.txt", model,
                    f"model, {schedule.name} schedule")

    figures = {}
    halves = []
    for schedule in schedules:
        record = records[schedule.name]
        wave = waves[schedule.name][0]
        found = {}
        if schedule.supply_at is not None:
            found.update(supply_figures(corner, schedule, wave, record))
            found["min_half_pct"] = min_half_period(wave, schedule.enable_time(), corner.vdd / 2)
        elif schedule.frequency_step_at is None or LOOP_RUNS == "full":
            found.update(lock_run_figures(corner, schedule, wave, record) if schedule.frequency_step_at is None
                         else full_run_figures(corner, schedule, wave, record))
        if schedule.frequency_step_at is not None:
            found.update(step_run_figures(corner, schedule, wave, record))
            found.update(compare(schedule, record, models[schedule.name]))
            case = {"cycles": schedule.cycles, "phase_step_at": schedule.phase_step_at,
                    "frequency_step_at": schedule.frequency_step_at, "band": band,
                    "start_fine": starts[schedule.name],
                    "figures": {name: found[name] for name in ("step_err_phase_pct", "step_err_frequency_pct",
                                                              "step_err_pct", "latency_cycles")}}
            (corner.dir / f"{schedule.name}_case.json").write_text(json.dumps(case, indent=1) + "\n")
        for name, value in found.items():
            if name.startswith("supply_"):
                continue
            print(f"{schedule.name}_{name} = {value:.3f}" if isinstance(value, float) else f"{schedule.name}_{name} = {value}")
        halves.append(found.pop("min_half_pct"))
        figures.update(found)

    # the rows' figures, each from the run named in its printed prefix above
    for name in ("start_err_ps", "final_err_ps", "fout_ghz", "spur_dbc", "power_mw", "step_ps", "fstep_err_ps",
                 "step_err_phase_pct", "step_err_frequency_pct", "step_err_pct"):
        print(f"{name} = {figures[name]:.3f}")
    # the enable sweep, its own decks (benches/enable_sweep.py)
    print_sweep(swept, sweep_lines)
    halves.append(swept["sweep_min_half_pct"])
    print(f"min_half_pct = {min(halves):.2f}")
    # the supply step's figures, from the supply run at the corners that have one
    for name, value in figures.items():
        if name.startswith("supply_"):
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"latency_cycles = {figures['latency_cycles']}")
    print(f"model_latency_cycles = {figures['model_latency_cycles']}")
    if figures["latency_cycles"] != figures["model_latency_cycles"]:
        raise spicerun.BenchError(f"decision-to-code latency: {figures['latency_cycles']} cycles on transistors, "
                                  f"{figures['model_latency_cycles']} in the model")
    if figures["settled_err_ps"] > SETTLED_PS:
        raise spicerun.BenchError(f"the frequency step had not settled: {figures['settled_err_ps']:.2f} ps in the "
                                  f"last {SETTLED_CYCLES} cycles")


def full_run_figures(corner, schedule, wave, record):
    """The lock and locked-window figures of the single run, before its phase step."""
    half = corner.vdd / 2
    enable_time = schedule.enable_time()
    restart = restart_edge(wave, record.rises, enable_time, half)
    phase_at = schedule.phase_step_at
    opened = record.tracking_from(restart) + WINDOW_DELAY
    if phase_at - opened < LOCKED_WINDOW:
        raise spicerun.BenchError(f"the locked window from cycle {opened} holds {phase_at - opened} cycles before "
                                  f"the phase step, {LOCKED_WINDOW} needed")
    final = record.errors[phase_at - FINAL_CYCLES:phase_at]
    fout, lines, power = locked_figures(corner, wave, record, opened, phase_at - 1)
    figures = {
        "start_err_ps": abs(record.errors[restart + 1]) * 1e12,
        "window_open_cycle": opened,
        "final_err_ps": numpy.sqrt(numpy.mean(final ** 2)) * 1e12,
        "fout_ghz": fout * 1e-9,
        "power_mw": power * 1e3,
    }
    for k, line in enumerate(lines, start=1):
        figures[f"spur_k{k}_dbc"] = line
    figures["spur_dbc"] = float(numpy.max(lines))
    return figures


if __name__ == "__main__":
    spicerun.main(body)
