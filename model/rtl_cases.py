"""cocotb cases of the model bench: mdll_ctrl in Icarus closed around the fitted plant."""

import json
import math
import os
import pathlib
import sys

import cocotb
import numpy as np
from cocotb.triggers import Timer

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "tb"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from harness import launch, now_ps, start_inputs  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.reference import Reference  # noqa: E402
from model.tables import Tables  # noqa: E402

RESET_RELEASE_S = 50e-9
NOMINAL_HALF_S = 1 / 3.2e9 / 2
DITHER_S = 1e-12
POLL_S = 5e-9

# reference loss: four phases of the period in the high half and four in the low half
LOSS_PHASES = (0.05, 0.15, 0.3, 0.45, 0.55, 0.7, 0.85, 0.95)
LOSS_STOP_S = 100e-9
LOSS_SLOT_S = 0.6e-6
RETURN_STEP_S = 10e-12

# Bandwidth sweep, the reference period moved by PERIOD_AMPLITUDE_S at every frequency. A bang-bang
# loop slews at 2^-K LSB a decision, so a larger modulation reads a lower bandwidth. We keep it
# below the ring's noise at the detector, where the noise linearises the loop.
SWEEP_HZ = (0.25e6, 0.5e6, 1e6, 2e6, 4e6, 8e6, 16e6)
SWEEP_SETTLE_S = 0.5e-6
SWEEP_LEAST_S = 1e-6
SWEEP_PERIODS = 4
PERIOD_AMPLITUDE_S = 0.25e-12


def setting(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise RuntimeError(f"{name} is not set")
    return value


def tables():
    return Tables.load(setting("MODEL_TABLES"))


def noise():
    text = os.environ.get("MODEL_NOISE")
    if not text:
        return None
    from model.jitter import NoiseSources
    return NoiseSources(**json.loads(text))


def record(**figures):
    path = pathlib.Path(setting("MODEL_RESULTS"))
    found = json.loads(path.read_text()) if path.is_file() else {}
    found.update(figures)
    path.write_text(json.dumps(found, indent=1))


class Watch:
    """Polls the status outputs and keeps the times at which they change."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.origin = now_ps()
        self.changes = []
        self.codes = []
        self.last = None

    def time_s(self):
        return (now_ps() - self.origin) * 1e-12

    async def until(self, end_s, stop=None):
        while self.time_s() < end_s:
            await Timer(round(POLL_S * 1e12), unit="ps")
            dut = self.dut
            state = tuple(int(signal.value) for signal in (dut.locked, dut.band_fail, dut.ref_lost, dut.inj_en))
            if state != self.last:
                self.changes.append((self.time_s(), state))
                self.last = state
            self.codes.append((self.time_s(), int(dut.band.value), int(dut.fine.value)))
            if stop is not None and stop(state):
                return True
        return False

    def first(self, index, level, after_s=0.0):
        for time, state in self.changes:
            if time >= after_s and state[index] == level:
                return time
        return None

    def code_at(self, time_s):
        before = [code for code in self.codes if code[0] <= time_s]
        return before[-1][1:] if before else None


def errors_between(plant, start_s, end_s):
    return [error for time, error in plant.compares if start_s <= time < end_s]


def lock_time(watch, plant, period, after_s=0.0):
    """Lock flag time, moved later if the phase error of the last eight compares was outside the dither."""
    flag = watch.first(0, 1, after_s)
    if flag is None:
        return None, None
    before = errors_between(plant, flag - 8 * period, flag)
    worst = max((abs(error) for error in before), default=math.inf)
    if worst <= DITHER_S:
        return flag, worst
    late = [time for time, error in plant.compares if time > flag and abs(error) <= DITHER_S]
    return (late[0] if late else None), worst


def until_lock_us(flag_s, since_s, end_s):
    """Time from since_s to the lock flag, in us. Where no lock comes before the run ends at end_s,
    the run's remaining length stands in: a lower bound, so the row fails rather than going
    without a figure. The second value says whether the lock came."""
    if flag_s is None:
        return (end_s - since_s) * 1e6, 0
    return (flag_s - since_s) * 1e6, 1


def start(dut, reference, seed=1, with_noise=False):
    start_inputs(dut)
    return Plant(tables(), reference, noise=noise() if with_noise else None, seed=seed)


async def release(dut):
    await Timer(round(RESET_RELEASE_S * 1e12), unit="ps")
    dut.rst_n.value = 1


@cocotb.test()
async def cold_lock_and_relock_300mhz(dut):
    period = 1 / 300e6
    reference = Reference(period, start_s=1e-9)
    stops = [(4.0e-6, 1.2e-6, 0), (8.0e-6, 1.2e-6, 1)]
    for at, duration, level in stops:
        reference.stop(at, duration, level)
    plant = start(dut, reference)
    task = launch(dut, plant, 12e-6)
    watch = Watch(dut, plant)
    await release(dut)
    await watch.until(12e-6)
    task.cancel()

    locked, error = lock_time(watch, plant, period)
    relocks, held = [], []
    for at, duration, _ in stops:
        back = min(rise for rise in plant.refb_rises if rise >= at + duration)
        relocks.append((watch.first(0, 1, back), back))
        lost = watch.first(2, 1, at)
        enabled = watch.first(3, 1, back)
        if lost is None or enabled is None:
            held.append(False)
        else:
            held.append(watch.code_at(lost) == watch.code_at(enabled - POLL_S))
    lock_us, lock_seen = until_lock_us(locked, RESET_RELEASE_S, 12e-6)
    relock = [until_lock_us(flag, back, 12e-6) for flag, back in relocks]
    record(lock_us=lock_us, lock_seen=lock_seen,
           lock_err_ps=error * 1e12 if math.isfinite(error or math.inf) else None,
           relock_us=max(value for value, _ in relock), relock_seen=min(seen for _, seen in relock),
           relock_low_us=relock[0][0], relock_high_us=relock[1][0],
           relock_codes_held=int(all(held)))


@cocotb.test()
async def cold_lock_400mhz_and_reference_loss(dut):
    period = 1 / 400e6
    reference = Reference(period, start_s=1e-9)
    first = 3e-6
    count = int(round(period / RETURN_STEP_S))
    events = []
    for index in range(count):
        phase = LOSS_PHASES[index % len(LOSS_PHASES)]
        at = first + index * LOSS_SLOT_S + phase * period
        duration = LOSS_STOP_S + index * RETURN_STEP_S
        level = 1 if phase < 0.5 else 0
        reference.stop(at, duration, level)
        events.append((at, duration))
    end = first + count * LOSS_SLOT_S
    plant = start(dut, reference)
    task = launch(dut, plant, end)
    watch = Watch(dut, plant)
    await release(dut)
    await watch.until(end)
    task.cancel()

    locked, error = lock_time(watch, plant, period)
    halves = np.array(plant.half_periods)
    shortest, slowest, missed = math.inf, 0.0, 0
    for at, duration in events:
        back = at + duration
        flag = watch.first(0, 1, back)
        if flag is None or flag > back + LOSS_SLOT_S - duration:
            missed += 1
            flag = back + LOSS_SLOT_S - duration
        else:
            slowest = max(slowest, flag - back)
        inside = halves[(halves[:, 0] >= at) & (halves[:, 0] < flag), 1]
        shortest = min(shortest, inside.min())
    lock_400mhz_us, lock_400mhz_seen = until_lock_us(locked, RESET_RELEASE_S, first)
    record(lock_400mhz_us=lock_400mhz_us, lock_400mhz_seen=lock_400mhz_seen,
           lock_400mhz_err_ps=error * 1e12 if math.isfinite(error or math.inf) else None,
           min_half_pct=100 * shortest / NOMINAL_HALF_S,
           refloss_events=len(events), refloss_unlocked=missed,
           refloss_relock_max_us=slowest * 1e6)


async def out_of_range(dut, frequency):
    reference = Reference(1 / frequency, start_s=1e-9)
    plant = start(dut, reference)
    task = launch(dut, plant, 12e-6)
    watch = Watch(dut, plant)
    await release(dut)
    await watch.until(10e-6, stop=lambda state: state[1] == 1)
    await watch.until(watch.time_s() + 1e-6)
    task.cancel()
    failed = int(dut.band_fail.value) == 1 and int(dut.inj_en.value) == 0
    injected = any(state[3] for _, state in watch.changes)
    return int(failed and not injected), watch.first(1, 1)


@cocotb.test()
async def reference_out_of_range(dut):
    found = {}
    for megahertz in (100, 800):
        await Timer(1, unit="ns")
        failed, when = await out_of_range(dut, megahertz * 1e6)
        found[f"fail_{megahertz}mhz"] = failed
        found[f"fail_{megahertz}mhz_us"] = None if when is None else (when - RESET_RELEASE_S) * 1e6
    record(**found)


def transfer(times, reference_periods, ring_periods, frequency):
    """|Y/X| at one frequency, from the samples' projections on exp(-j 2 pi f t)."""
    phasor = np.exp(-2j * np.pi * frequency * times)
    x = np.sum((reference_periods - reference_periods.mean()) * phasor)
    y = np.sum((ring_periods - ring_periods.mean()) * phasor)
    return abs(y / x)


@cocotb.test()
async def loop_bandwidth(dut):
    period = 1 / 400e6
    reference = Reference(period, start_s=1e-9)
    segments, at = [], 2.5e-6
    for frequency in SWEEP_HZ:
        length = max(SWEEP_LEAST_S, SWEEP_PERIODS / frequency)
        amplitude = PERIOD_AMPLITUDE_S / (2 * math.pi * frequency * period)
        reference.modulate(amplitude, frequency, at)
        segments.append((frequency, at + SWEEP_SETTLE_S, at + SWEEP_SETTLE_S + length))
        at += SWEEP_SETTLE_S + length
    plant = start(dut, reference, seed=7, with_noise=True)
    codes = []

    # the ring period that the code sets, sampled at every REFB rise
    original = plant._on_refb

    def on_refb(time, level):
        original(time, level)
        if level:
            codes.append((time, plant.band, plant.fine))

    plant._on_refb = on_refb
    task = launch(dut, plant, at)
    watch = Watch(dut, plant)
    await release(dut)
    await watch.until(at)
    task.cancel()

    table = plant.tables
    samples = np.array([(time, table.period(band, fine)) for time, band, fine in codes])
    gains = []
    for frequency, start_s, end_s in segments:
        inside = (samples[:, 0] >= start_s) & (samples[:, 0] < end_s)
        times = samples[inside, 0]
        ring = samples[inside, 1]
        reference_periods = np.diff(times) / 8
        gains.append(transfer(times[:-1], reference_periods, ring[:-1], frequency))
    gains = np.array(gains)
    bandwidth = None
    if gains[0] > 0.8:
        below = np.flatnonzero(gains < 1 / math.sqrt(2))
        if below.size:
            upper = below[0]
            lower = upper - 1
            share = (math.log(gains[lower]) - math.log(1 / math.sqrt(2))) / (math.log(gains[lower]) - math.log(gains[upper]))
            bandwidth = math.exp(math.log(SWEEP_HZ[lower]) + share * (math.log(SWEEP_HZ[upper]) - math.log(SWEEP_HZ[lower])))
    locked = watch.first(0, 1)
    record(bw_mhz=None if bandwidth is None else bandwidth * 1e-6,
           bw_gains=[float(gain) for gain in gains],
           bw_locked_us=None if locked is None else locked * 1e6,
           bw_noise=int(plant.noise is not None), bw_period_amplitude_ps=PERIOD_AMPLITUDE_S * 1e12)
