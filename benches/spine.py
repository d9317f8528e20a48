"""Spine bench: jitter added by rail noise, duty cycle over mismatch at 2.4 and 3.2 GHz, delay and power."""

import math
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import interpolate, signal

import measure
import spicerun

# The duty rows are defined on the line running near 3.2 GHz, so CI takes the duty cycle there.
# SPINE_DUTY_TARGETS=3g2,2g4 (make duty-range) adds the bottom of the range.
TARGETS = {"3g2": 3.2e9, "2g4": 2.4e9}
JITTER_TARGET = "3g2"
DUTY_TARGETS = os.environ.get("SPINE_DUTY_TARGETS", "3g2").split(",")
BANDS = 16
FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
START_BAND = 5
CODE_OHMS = 1000
# ASAP7 at ff can stall the ring's start at 4 ps steps, so a stalled run is retried at the next step
MAXSTEPS = ("3p", "2p")
# Duty runs try 5 ps steps first. In hand runs of this bench (schematic, one mismatch seed each)
# 5 ps moved the duty cycle by 0.025% at tt, band 9, fine 0 and by 0.010% at ss, band 0, fine 1023,
# and took 28 and 35% less CPU than 3 ps. Note that at tt and ff most seeds collapse at 5 ps and
# are taken again at 3 or 2 ps (every 3.2 GHz duty run of run G at tt). Steps of 10 and 20 ps
# collapsed at tt (band 4, fine 0, seed 1) and ss (band 0, fine 1023, seed 1), half of them after a
# singular matrix on an inner node of a gate-capacitor load. They still collapsed with the mux
# inputs tied, with gear, with gmin at 1e-10 or with the step held at 2 ps for the first 1.5 ns.
# At tt the 84 duty runs were taken again at a shorter step 83 times (hand run on commit 7d682f7),
# so tt and ff start at 3 ps and only ss tries 5 ps.
# With the mux's inputs tied, 9 of the 42 ff duty runs still fell back to 2 ps, against 25 of 42
# on commit d88abcf with the inputs through 1 kohm (hand runs of this bench), and 5 ps still
# collapsed at tt on three of three seeds.
DUTY_MAXSTEPS = {"ss": ("5p", "3p", "2p")}
DUTY_MAXSTEPS_OTHER = ("3p", "2p")

# Every run is sized in ring periods from a frequency measured before it, and counts its own
# settled cycles afterwards. The ring starts from uic and gives its first LOUT rise within one
# period, and the spine follows from the next cycle on.
START_CYCLES = 1
SPARE_CYCLES = 1
FREQUENCY_MARGIN = 0.03
# The noise run replays the quiet run's LOUT, so it runs at the quiet run's frequency.
NOISY_MARGIN = 0.005
PROBE_SETTLE_CYCLES = 1
# A probe is kept to two cycles. Over the 21 records of run G's quiet and duty runs at tt, ss and
# ff (schematic), two cycles after one settling cycle gave the frequency of the whole record
# within 0.093%, and six cycles within 0.055%.
PROBE_CYCLES = 2
# a probe with nothing measured near it is sized for a ring this slow
PROBE_SLOWEST_HZ = 1.9e9
# The fine span slowed a band by 13 to 19% in hand probes at tt, ss and ff (schematic), so a
# fine-top probe is sized for 25%.
FINE_SPAN_SLOWEST = 0.75
DUTY_SETTLE_CYCLES = 1
# The 42 seeded duty runs are most of the bench's CPU, so two go side by side, each one ngspice
# thread, to keep the bench's wall time near the others'. Four at a time in run H put 17 runs on
# 8 cores while the spine ran, and every run's CPU time a point rose by about half.
DUTY_WORKERS = 2
COUNTS = threading.Lock()
# The duty cycle is the mean over three whole counts of div8sel (24 cycles), whose load on LOUT
# repeats with each count, so the record holds at least the 20 settled cycles that the rows ask for.
DUTY_CYCLES = 24
# A duty run is two decks cut from one flattening of the seeded chain, so every transistor keeps the
# offset that the whole chain in one deck gave it. The ring deck holds one whole count of div8sel
# after its start and settling, and the spine deck replays that count over three counts.
DUTY_RING_CYCLES = 8
SPINE_PREFIX = "xspine_"
# Outdrv and the first segment stay in the ring deck as LOUT's load. In a hand run at tt (band 6,
# fine 0, seed 1) they kept LOUT's edges within 0.07 ps of the one-deck run's and the duty within
# 0.001%, for 23% less CPU than the whole spine. At ff (band 9, fine 0, seed 19) LOUT's duty moved
# by 0.1% at 3 ps, because the ring's 3 ps solution there follows the step sequence that the rest
# of the spine sets. At 2 ps the two loads agreed within 0.001%.
RING_LOAD = ("xdrv", "xseg1")
# The first whole LOUT period of the 42 duty runs at tt began 0.55 to 0.65 ring periods after uic,
# and the replayed LOUT rises once in every period from t = 0, so the start cycle covers both and
# the split decks run with no spare cycle.
DUTY_SPARE_CYCLES = 0
# The spine deck runs at 2 ps on LOUT resampled every 0.5 ps through a monotone cubic. At 3 ps its
# three counts of the same replayed LOUT differed by up to 0.045%, because its steps sample the
# recorded corners at a phase that moves from count to count. At 2 ps they agreed within 0.0015%
# and the duty came within 0.003% of a 1 ps run (tt, band 3, fine 1023, seed 8 and band 6, fine 0,
# seed 17), for about 30% more CPU than 3 ps and half that of 1 ps.
SPINE_MAXSTEPS = ("2p", "1p")
REPLAY_SPACING = 0.5e-12
# After one settling cycle the spine delays of run G's quiet runs were within 0.08 ps of their mean,
# and the quiet jitter read 0.030, 0.015 and 0.016 ps at tt, ss and ff (0.031, 0.015 and 0.008 ps
# after three cycles).
JITTER_SETTLE_CYCLES = 1
# Eight cycles are one whole count of div8sel, whose load on LOUT repeats with it. The first eight
# settled cycles of run G's quiet runs gave the delay and spine power of all 24 within 0.01 ps and
# 0.01% at tt and ss.
QUIET_CYCLES = 8
JITTER_EDGES = 500
JITTER_STEPS_PER_CYCLE = 200
# The quiet run's step is set from the probes' estimate. At commit d07caf8 the trimmed code ran
# 0.22% and 0.16% above 3.2 GHz at tt and ss.
JITTER_STEP_MARGIN = 0.03

# rail noise
NOISE_RMS_V = 5e-3
NOISE_BAND_HZ = 1e9
NOISE_ORDER = 4
NOISE_STEP_S = 20e-12
NOISE_SEED = 20240611
NOISE_WARMUP = 500

# The ring runs free on clean rails: nandmux held on FB, the line, the tap, and the real loads on
# LOUT and FB. The spine has rails of its own, vdd_s and vss_s, so its supply current is measured
# apart.
RING = """
.option rshunt=1e12
.ic v(lin)=0

Vsupply vdd 0 {{vdd}}
Vground vss 0 0
{spine_rails}

* mux held on the feedback path; its static inputs are tied, because through 1 kohm they made
* the time step collapse at xmux.n_ref in about half the duty runs at ff and 3 ps
Vsel sel 0 0
Vselb selb 0 {{vdd}}
Vref ref 0 0
Ven en 0 0

* codes as static register levels
{codes}

Xmux ref fb sel selb lin vdd vss nandmux
Xline lin lout fb band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dline
Xdiv lout ref en div_sel div_selb div8 injecting cnt3 cnt2 cnt1 cnt0 vdd vss div8sel
Xtappd lout fbpd vdd vss fbtap
Xpd ref fbpd early vdd vss bbpd
Xspine lout ckout vdd_s vss_s spine
"""

CLEAN_RAILS = """Vspine_dd vdd_s 0 {vdd}
Vspine_ss vss_s 0 0"""

# The noise run drives the spine with LOUT as the quiet run recorded it, one whole count of the
# divider repeated, in place of the ring. The ring and its loads sit on clean rails, so LOUT is the
# same waveform in both runs. The replay is placed so that its edges fall where the quiet run's do,
# and the noise then meets the edges at the same times as it would with the ring in the deck.
REPLAY = """
.option rshunt=1e12

{spine_rails}

* LOUT replayed from the quiet run
Blout lout 0 V=pwl(time - {start:.7e} - {period:.7e}*floor((time - {start:.7e})/{period:.7e}), {table})

Xspine lout ckout vdd_s vss_s spine
"""


def code_sources(band, fine):
    lines = []
    for name, width, value in (("band", 4, band), ("fine", FINE_BITS, fine)):
        for bit in range(width):
            level = "{vdd}" if (value >> bit) & 1 else "0"
            lines.append(f"V{name}{bit} {name}{bit}_source 0 {level}")
            lines.append(f"R{name}{bit} {name}{bit}_source {name}{bit} {CODE_OHMS}")
    return "\n".join(lines)


def rail_noise(stop_s):
    """Seeded Gaussian noise, low-passed at 1 GHz and scaled to exactly 5 mV rms after the filter."""
    count = int(np.ceil(stop_s / NOISE_STEP_S)) + 2
    white = np.random.default_rng(NOISE_SEED).standard_normal(count + NOISE_WARMUP)
    sections = signal.butter(NOISE_ORDER, NOISE_BAND_HZ, fs=1 / NOISE_STEP_S, output="sos")
    # drop the filter's start-up so the record is stationary from t = 0
    noise = signal.sosfilt(sections, white)[NOISE_WARMUP:]
    noise *= NOISE_RMS_V / np.sqrt(np.mean(noise ** 2))
    return np.arange(count) * NOISE_STEP_S, noise


def noisy_rails(vdd, stop_s):
    # The table goes into behavioural sources, because a PWL voltage source puts a breakpoint on
    # every 20 ps vertex and the run then takes half as many time points again.
    time, noise = rail_noise(stop_s)
    upper = ", ".join(f"{t:.5e}, {vdd + n:.7f}" for t, n in zip(time, noise))
    lower = ", ".join(f"{t:.5e}, {-n:.7f}" for t, n in zip(time, noise))
    return f"Bspine_dd vdd_s 0 V=pwl(time, {upper})\nBspine_ss vss_s 0 V=pwl(time, {lower})"


def replay_source(run, cycles=QUIET_CYCLES, spacing=None):
    """LOUT of a settled run over whole cycles from one rise to another, for the REPLAY deck.

    With a spacing the record is resampled on that grid through a monotone cubic.
    """
    rises = run.lout_rise
    if rises.size < cycles + 1:
        raise spicerun.BenchError(f"{run.name}: {rises.size - 1} settled cycles to replay, {cycles} needed")
    start, end = rises[0], rises[cycles]
    if spacing:
        distinct = np.concatenate([[True], np.diff(run.time) > 0])
        curve = interpolate.PchipInterpolator(run.time[distinct], run.wave["v(lout)"][distinct])
        inside = np.arange(spacing, end - start - spacing / 2, spacing)
        samples = curve(start + inside)
    else:
        kept = (run.time > start) & (run.time < end)
        inside, samples = run.time[kept] - start, run.wave["v(lout)"][kept]
    time = np.concatenate([[0.0], inside, [end - start]])
    value = np.concatenate([[run.half], samples, [run.half]])
    table = ", ".join(f"{t:.7e}, {v:.7f}" for t, v in zip(time, value))
    return {"start": start, "period": end - start, "table": table}


def chain_devices(corner, circuit, seed, load=RING_LOAD):
    """Device lines of the chain for the ring deck and the spine deck, from one flattening.

    The ring deck keeps the spine parts named in load as LOUT's load. Without a seed the repeated
    transistors of each deck are merged, as in the nominal one-deck run.
    """
    library = corner.netlist.read_text() + "\n"
    library += "".join(spicerun.level(name).read_text() + "\n" for name in ("dline", "spine"))
    devices = spicerun.flatten(library, spicerun.instances(circuit), seed).splitlines()
    loads = tuple(f"{SPINE_PREFIX}{part}_" for part in load)
    ring, spine = [], []
    for line in devices:
        name = line.split()[0][1:].lower()
        if not name.startswith(SPINE_PREFIX):
            ring.append(line)
            continue
        spine.append(line)
        if name.startswith(loads):
            ring.append(line)
    if not spine or len(spine) == len(devices):
        raise spicerun.BenchError(f"no spine to split from the chain ({len(spine)} of {len(devices)} devices)")
    if seed <= 0:
        return spicerun.merge_parallel("\n".join(ring)), spicerun.merge_parallel("\n".join(spine))
    return "\n".join(ring), "\n".join(spine)


def stop_time(frequency, cycles, settle_cycles, margin=FREQUENCY_MARGIN, spare=SPARE_CYCLES):
    """Stop time for a run that must hold cycles settled ring periods at the given frequency."""
    if not frequency > 0 or cycles < 1 or settle_cycles < 0 or not 0 <= margin < 0.5 or spare < 0:
        raise spicerun.BenchError(f"no run size for {cycles} cycles at {frequency} Hz")
    periods = START_CYCLES + settle_cycles + cycles + spare
    return periods / (frequency * (1 - margin))


def jitter_maxsteps(frequency):
    """Maximum steps for the jitter runs, at least 200 a ring period, then two thirds of that."""
    if not frequency > 0:
        raise spicerun.BenchError(f"no jitter step for {frequency} Hz")
    step_fs = math.floor(1e15 / (frequency * JITTER_STEPS_PER_CYCLE))
    return f"{step_fs}f", f"{2 * step_fs // 3}f"


# From uic the ring can give a start-up pulse at LOUT before its first whole period: in hand runs
# at ff (band 4, fine 1023, commit 815e6f0) the first LOUT period was 74 to 167 ps against 303,
# and three seeds carried a 23% CKOUT cycle into the record. A period under this share of the
# run's median is a start-up pulse, not a cycle.
STARTUP_SHARE = 0.7


def settle_time(rises, settle_cycles):
    """Start of the settled record: the LOUT rise that ends the last settling cycle, less 1 ps.

    The settling cycles are counted from the first LOUT rise that begins a whole period.
    """
    if rises.size < 2:
        return None
    periods = np.diff(rises)
    whole = np.flatnonzero(periods >= STARTUP_SHARE * np.median(periods))
    if whole.size == 0 or whole[0] + settle_cycles >= rises.size:
        return None
    return rises[whole[0] + settle_cycles] - 1e-12


class Run:
    """One transient of the ring and spine at one code, with its LOUT and CKOUT edges.

    The run is sized from the expected frequency. When it holds fewer settled cycles than asked,
    it is taken once more, sized from its own measured frequency.
    """

    retries = 0
    resized = 0

    def __init__(self, corner, name, band, fine, frequency, cycles, settle_cycles, seed=0, rails=None,
                 vectors=(), maxsteps=MAXSTEPS, margin=FREQUENCY_MARGIN, replay=None, devices=None,
                 outputs=("v(lout)", "v(ckout)"), spare=SPARE_CYCLES):
        self.name = name
        self.half = corner.vdd / 2
        self.replay = replay
        self.devices = devices
        self.outputs = outputs
        for attempt in range(2):
            self.stop = stop_time(frequency, cycles, settle_cycles, margin, spare)
            self.simulate(corner, band, fine, seed, rails, vectors, maxsteps)
            rises = measure.crossings(self.time, self.wave["v(lout)"], self.half, "rise")
            self.settle = settle_time(rises, settle_cycles)
            if self.settle is None or rises.size - settle_cycles < 2:
                raise spicerun.BenchError(f"{name}: the ring does not run ({rises.size} LOUT rises)")
            self.lout_rise = rises[rises > self.settle]
            if self.lout_rise.size >= cycles + 1:
                return
            if attempt == 0:
                frequency = measure.mean_frequency(rises[settle_cycles:])
                with COUNTS:
                    Run.resized += 1
                print(f"{name}: {self.lout_rise.size - 1} settled cycles of {cycles}, rerun at "
                      f"{frequency * 1e-9:.4f} GHz", file=sys.stderr)
        raise spicerun.BenchError(f"{name}: {self.lout_rise.size - 1} settled cycles, {cycles} needed")

    def simulate(self, corner, band, fine, seed, rails, vectors, maxsteps):
        spine_rails = rails(self.stop) if rails else CLEAN_RAILS.format(vdd=corner.vdd)
        if self.replay:
            circuit = REPLAY.format(spine_rails=spine_rails, **self.replay)
            levels = ("spine",)
        else:
            circuit = RING.format(spine_rails=spine_rails, codes=code_sources(band, fine))
            levels = ("dline", "spine")
        if self.devices is not None:
            # flattened and seeded already
            kept = [line for line in circuit.splitlines() if not line.strip().lower().startswith("x")]
            circuit = "\n".join(kept) + "\n" + self.devices + "\n"
            levels, seed = (), 0
        wanted = list(self.outputs) + list(vectors)
        for maxstep in maxsteps:
            control = spicerun.tran("1p", f"{self.stop:.6e}", wanted, maxstep=maxstep, uic=True)
            text = spicerun.deck(corner, circuit, control, levels=levels, seed=seed,
                                 merge=self.devices is None, title=f"spine bench {self.name}")
            try:
                folder, _ = spicerun.run(corner, self.name, text, self.stop)
                break
            except spicerun.BenchError as error:
                if "Timestep too small" not in str(error) or maxstep == maxsteps[-1]:
                    raise
                with COUNTS:
                    Run.retries += 1
        self.wave = measure.read_wrdata(folder / "wave.txt")
        self.time = self.wave["time"]

    def edges(self, vector, edge, after=None):
        times = measure.crossings(self.time, self.wave[vector], self.half, edge)
        return times[times > (self.settle if after is None else after)]

    def frequency(self):
        return measure.mean_frequency(self.lout_rise)


class Codes:
    """Short free-running probes, each code measured once, to place the ring near a target."""

    def __init__(self, corner):
        self.corner = corner
        self.measured = {}

    def expected(self, band, fine):
        """Frequency of an unmeasured code from the probes so far, on the slow side when in doubt."""
        known = sorted((abs(other - band), other) for other, code in self.measured if code == fine)
        step = self.band_step(fine)
        if known and step and step > 0:
            near = known[0][1]
            period = 1 / self.measured[(near, fine)] + step * (band - near)
            if period > 0:
                return 1 / period
        other_end = FINE_TOP - fine
        if fine in (0, FINE_TOP) and (band, other_end) in self.measured:
            return self.measured[(band, other_end)] * (FINE_SPAN_SLOWEST if fine == FINE_TOP else 1)
        return PROBE_SLOWEST_HZ

    def frequency(self, band, fine):
        if (band, fine) not in self.measured:
            run = Run(self.corner, f"probe_b{band}_f{fine}", band, fine, self.expected(band, fine), PROBE_CYCLES,
                      PROBE_SETTLE_CYCLES)
            self.measured[(band, fine)] = run.frequency()
            print(f"probe_b{band}_f{fine}_ghz = {self.measured[(band, fine)] * 1e-9:.4f}")
        return self.measured[(band, fine)]

    def band_step(self, fine):
        """Period per band from the probes so far, at this fine code if it has two bands."""
        for code in (fine, 0, FINE_TOP):
            bands = sorted(band for band, other in self.measured if other == code)
            if len(bands) >= 2:
                low, high = bands[0], bands[-1]
                return (1 / self.measured[(high, code)] - 1 / self.measured[(low, code)]) / (high - low)
        return None

    def next_band(self, band, fine, target):
        """Secant step on period over band towards the target, at least one band, within the range."""
        error = 1 / target - 1 / self.frequency(band, fine)
        direction = 1 if error > 0 else -1
        step = self.band_step(fine)
        jump = direction if not step or step <= 0 else round(error / step)
        if jump * direction < 1:
            jump = direction
        return min(max(band + jump, 0), BANDS - 1)

    def bracket(self, fine, band, target):
        """The slowest band still at or above the target, or None when band 0 is below (a larger band is slower)."""
        for _ in range(2 * BANDS):
            fast = self.frequency(band, fine) >= target
            neighbour = band + 1 if fast else band - 1
            if neighbour < 0:
                return None
            if neighbour == BANDS:
                return band
            if (neighbour, fine) in self.measured and (self.measured[(neighbour, fine)] >= target) != fast:
                return band if fast else neighbour
            band = self.next_band(band, fine, target)
        raise spicerun.BenchError(f"fine {fine}: no band bracket for {target * 1e-9:.2f} GHz after {2 * BANDS} probes")

    def nearest_band(self, fine, start, target):
        fast = self.bracket(fine, start, target)
        if fast is None:
            return 0
        candidates = [fast] + ([fast + 1] if fast + 1 < BANDS else [])
        return min(candidates, key=lambda band: abs(self.frequency(band, fine) - target))

    def trimmed(self, start, target):
        """A band whose fine span holds the target, and the fine code that puts it there (period linear in code)."""
        band = self.bracket(0, start, target)
        if band is None:
            return 0, 0
        slow = self.frequency(band, FINE_TOP)
        if slow > target:
            return band, FINE_TOP
        fast_period, slow_period = 1 / self.frequency(band, 0), 1 / slow
        fine = round(FINE_TOP * (1 / target - fast_period) / (slow_period - fast_period))
        return band, int(min(max(fine, 0), FINE_TOP))

    def estimate(self, band, fine):
        """Frequency at a code between the fine ends of a measured band, period linear in code."""
        fast_period, slow_period = 1 / self.frequency(band, 0), 1 / self.frequency(band, FINE_TOP)
        return 1 / (fast_period + (slow_period - fast_period) * fine / FINE_TOP)


def spine_delays(run):
    """LOUT to CKOUT delay for every settled LOUT edge, chained through the spine's middle."""
    # The chain is inverting (outdrv even, eight segments, receiver odd), and the middle node s4
    # follows LOUT. Each hop is shorter than a period, so pairing by the next edge cannot slip.
    # The spine's local mid-rail stays at vdd/2 in the noise run, because its rails move in
    # opposite directions.
    delays = {}
    for lout_edge, ckout_edge in (("rise", "fall"), ("fall", "rise")):
        start = run.edges("v(lout)", lout_edge)
        middle = run.edges("v(xspine.s4)", lout_edge, after=0)
        end = run.edges("v(ckout)", ckout_edge, after=0)
        first = np.searchsorted(middle, start)
        start = start[first < middle.size]
        middle = middle[first[first < middle.size]]
        last = np.searchsorted(end, middle)
        keep = last < end.size
        start, middle, end = start[keep], middle[keep], end[last[keep]]
        period = 1 / run.frequency()
        if np.any(middle - start > period) or np.any(end - middle > period):
            raise spicerun.BenchError("a spine hop is longer than one ring period")
        if np.unique(end).size != end.size:
            raise spicerun.BenchError("two LOUT edges paired with one CKOUT edge")
        delays[lout_edge] = end - start
    return delays


def jitter(delays):
    residual = np.concatenate([values - values.mean() for values in delays.values()])
    return float(np.sqrt(np.mean(residual ** 2))), residual.size


def spine_power(run, vdd):
    """Mean power into the spine's rail over whole LOUT cycles after settling."""
    rises = run.lout_rise
    start, end = rises[0], rises[-1]
    window = (run.time >= start) & (run.time <= end)
    current = -run.wave["i(vspine_dd)"][window]
    charge = np.trapezoid(current, run.time[window])
    return vdd * charge / (end - start)


def duty(run):
    rises = run.edges("v(ckout)", "rise")
    falls = run.edges("v(ckout)", "fall")
    cycles = measure.duty_cycles(rises, falls)
    if cycles.size < DUTY_CYCLES:
        raise spicerun.BenchError(f"{cycles.size} settled cycles at ckout, {DUTY_CYCLES} needed")
    return float(np.mean(cycles[:DUTY_CYCLES]))


def duty_extremes(values):
    """Lowest and highest duty cycle for each target and over all of them, by figure name."""
    if not values:
        raise measure.MeasureError("no duty cycles")
    figures = {}
    for label, numbers in values.items():
        figures[f"duty_min_{label}_pct"] = measure.least(numbers)
        figures[f"duty_max_{label}_pct"] = measure.most(numbers)
    every = [number for numbers in values.values() for number in numbers]
    figures["duty_min_pct"] = measure.least(every)
    figures["duty_max_pct"] = measure.most(every)
    return figures


def cpu_groups(runs):
    """CPU seconds of the bench's ngspice runs by kind: probes, quiet, noisy, duty ring and duty spine decks."""
    groups = {"probe": 0.0, "quiet": 0.0, "noisy": 0.0, "duty_ring": 0.0, "duty_spine": 0.0}
    for name, spent in runs.items():
        kind = "duty_" + name.rsplit("_", 1)[1] if name.startswith("duty_") else name.split("_")[0]
        if kind not in groups:
            raise spicerun.BenchError(f"run {name} is of no known kind")
        groups[kind] += spent["cpu_s"]
    return groups


def body(corner):
    codes = Codes(corner)

    unknown = [label for label in DUTY_TARGETS if label not in TARGETS]
    if unknown or not DUTY_TARGETS:
        raise spicerun.BenchError(f"duty targets {DUTY_TARGETS}: each must be one of {list(TARGETS)}")

    # codes for each target
    trims, duty_codes = {}, {}
    start = START_BAND
    for label, target in TARGETS.items():
        if label != JITTER_TARGET and label not in DUTY_TARGETS:
            continue
        band, fine = codes.trimmed(start, target)
        trims[label] = band, fine
        duty_codes[label] = [(codes.nearest_band(0, band, target), 0),
                             (codes.nearest_band(FINE_TOP, band, target), FINE_TOP)]
        print(f"trim_{label}_band = {band}")
        print(f"trim_{label}_fine = {fine}")
        start = band

    # quiet and noisy runs at the trimmed code
    band, fine = trims[JITTER_TARGET]
    expected = codes.estimate(band, fine)
    quiet = Run(corner, "quiet", band, fine, expected, QUIET_CYCLES, JITTER_SETTLE_CYCLES,
                vectors=["v(xspine.s4)", "i(vspine_dd)"],
                maxsteps=jitter_maxsteps(expected * (1 + JITTER_STEP_MARGIN)))
    noisy = Run(corner, "noisy", band, fine, quiet.frequency(), JITTER_EDGES // 2 + 3, JITTER_SETTLE_CYCLES,
                rails=lambda stop: noisy_rails(corner.vdd, stop), vectors=["v(xspine.s4)", "v(vdd_s)", "v(vss_s)"],
                maxsteps=jitter_maxsteps(quiet.frequency()), margin=NOISY_MARGIN, replay=replay_source(quiet))
    rail_difference = noisy.wave["v(vdd_s)"] - noisy.wave["v(vss_s)"] - corner.vdd
    mean_square = np.trapezoid(rail_difference ** 2, noisy.time) / (noisy.time[-1] - noisy.time[0])
    print(f"rail_difference_mv = {1e3 * np.sqrt(mean_square):.3f}")
    quiet_delays, noisy_delays = spine_delays(quiet), spine_delays(noisy)
    quiet_jitter, _ = jitter(quiet_delays)
    noisy_jitter, edges = jitter(noisy_delays)
    if edges < JITTER_EDGES:
        raise spicerun.BenchError(f"{edges} spine edges in the noise run, {JITTER_EDGES} needed")
    delay = np.mean(np.concatenate(list(quiet_delays.values())))
    print(f"jitter_band = {band}")
    print(f"jitter_fine = {fine}")
    print(f"jitter_freq_ghz = {noisy.frequency() * 1e-9:.4f}")
    print(f"jitter_edges = {edges}")
    print(f"jitter_steps_per_cycle = {noisy.time.size / ((noisy.time[-1] - noisy.time[0]) * noisy.frequency()):.1f}")
    print(f"delay_rise_ps = {quiet_delays['rise'].mean() * 1e12:.2f}")
    print(f"delay_fall_ps = {quiet_delays['fall'].mean() * 1e12:.2f}")
    print(f"delay_ps = {delay * 1e12:.2f}")
    print(f"power_mw = {spine_power(quiet, corner.vdd) * 1e3:.4f}")
    print(f"added_jitter_quiet_ps = {quiet_jitter * 1e12:.4f}")
    print(f"added_jitter_ps = {noisy_jitter * 1e12:.4f}")

    # duty cycle at both ends of the fine code, for each target, over the mismatch seeds
    jobs = [(label, band, fine, seed) for label, targets in duty_codes.items() if label in DUTY_TARGETS
            for band, fine in targets
            for seed in [0] + spicerun.MISMATCH_SEEDS]

    def duty_run(job):
        label, band, fine, seed = job
        name = f"duty_{label}_b{band}_f{fine}_s{seed}"
        chain = RING.format(spine_rails=CLEAN_RAILS.format(vdd=corner.vdd), codes=code_sources(band, fine))
        ring_devices, spine_devices = chain_devices(corner, chain, seed)
        ring = Run(corner, f"{name}_ring", band, fine, codes.frequency(band, fine), DUTY_RING_CYCLES,
                   DUTY_SETTLE_CYCLES, maxsteps=DUTY_MAXSTEPS.get(corner.process, DUTY_MAXSTEPS_OTHER),
                   devices=ring_devices, outputs=("v(lout)",), spare=DUTY_SPARE_CYCLES)
        source = replay_source(ring, DUTY_RING_CYCLES, REPLAY_SPACING)
        spine = Run(corner, f"{name}_spine", band, fine, DUTY_RING_CYCLES / source["period"], DUTY_CYCLES + 1,
                    DUTY_SETTLE_CYCLES, maxsteps=SPINE_MAXSTEPS, margin=NOISY_MARGIN, replay=source,
                    devices=spine_devices, spare=DUTY_SPARE_CYCLES)
        return name, duty(spine)

    values = {label: [] for label in duty_codes if label in DUTY_TARGETS}
    with ThreadPoolExecutor(max_workers=DUTY_WORKERS) as pool:
        for (label, *_), (name, value) in zip(jobs, pool.map(duty_run, jobs)):
            values[label].append(value)
            print(f"{name}_pct = {value:.3f}")
    for name, value in duty_extremes(values).items():
        print(f"{name} = {value:.3f}")
    print(f"runs_retried_at_shorter_step = {Run.retries}")
    print(f"runs_resized = {Run.resized}")
    for kind, seconds in cpu_groups(corner.runs).items():
        print(f"cpu_{kind}_s = {seconds:.2f}")


def checked(corner):
    try:
        body(corner)
    except measure.MeasureError as error:
        raise spicerun.BenchError(str(error)) from None


if __name__ == "__main__":
    spicerun.main(checked)
