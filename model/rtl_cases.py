"""cocotb cases of the model bench: mdll_ctrl in Icarus closed around the fitted plant."""

import bisect
import dataclasses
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
from model.drift import Drift  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.reference import Reference  # noqa: E402
from model.settle import back_in_dither  # noqa: E402
from model.supply import Supply  # noqa: E402
from model.tables import Tables  # noqa: E402

RESET_RELEASE_S = 50e-9
NOMINAL_HALF_S = 1 / 3.2e9 / 2
DITHER_S = 1e-12
POLL_S = 5e-9
STATUS = ("locked", "band_fail", "ref_lost", "inj_en")
TRACKING = "accumulator.tracking"
SPLIT = ("lock_search_us", "lock_enable_us", "lock_acquire_us", "lock_qualify_us")

# Reference loss at 400 MHz: eight phases, four in each half, and at each phase 250 returns 10 ps
# apart. The watchdog raises ref_lost within 13 DIV8 periods (about 35 ns) of the last rise, so
# every 60 ns stop is a loss. The slot leaves room for a relock of up to 0.21 us after the return,
# against 0.194 us at most in the sweep at tt on commit dca001e's RTL.
LOSS_FIRST_S = 3e-6
LOSS_PHASES = (0.05, 0.15, 0.3, 0.45, 0.55, 0.7, 0.85, 0.95)
LOSS_STOP_S = 60e-9
LOSS_SLOT_S = 0.28e-6
RETURN_STEP_S = 10e-12

# A band-search trial counts ring cycles over 32 reference cycles and reads fast from 258 on, so a
# count between 257 and 258 cycles reads either way with the ring's phase at the trial's start.
SEARCH_CYCLES = 32
FAST_COUNT = 258
QUARTER = 256
FAR_COUNTS = tuple(258.25 - 0.125 * step for step in range(13))
FAR_RUN_S = 3e-6

# Bandwidth sweep, the reference period moved by PERIOD_AMPLITUDE_S at every frequency. A bang-bang
# loop slews at 2^-K LSB a decision, so a larger modulation reads a lower bandwidth. We keep it
# below the ring's noise at the detector, where the noise linearises the loop.
SWEEP_HZ = (0.25e6, 0.5e6, 1e6, 2e6, 4e6, 8e6, 16e6)
SWEEP_SETTLE_S = 0.5e-6
SWEEP_LEAST_S = 1e-6
SWEEP_PERIODS = 4
PERIOD_AMPLITUDE_S = 0.25e-12


# Lasting supply steps in lock at both ends of the reference range. Each run locks from reset, vdd
# moves by the step in 1 ns at SUPPLY_AT_S, and the run goes on for SUPPLY_AFTER_S, several times
# the 0.17 to 0.24 us after which the run-length rule had dropped lock.
SUPPLY_REFERENCES_HZ = (300e6, 400e6)
SUPPLY_STEPS_V = (-2e-3, 2e-3)
SUPPLY_AT_S = 2.5e-6
SUPPLY_RAMP_S = 1e-9
SUPPLY_AFTER_S = 2e-6
SUPPLY_SETTLED = 8
SUPPLY_TAIL = 16


def supply_name(frequency, volts):
    return f"supply_{frequency * 1e-6:.0f}mhz_{'m' if volts < 0 else 'p'}{abs(volts) * 1e3:.0f}mv"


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


def handle(dut, name):
    for part in name.split("."):
        dut = getattr(dut, part)
    return dut


class Watch:
    """Every change of the named dut signals, timed from the watch's own origin."""

    def __init__(self, dut, names=STATUS):
        self.origin = now_ps()
        self.times = {}
        self.values = {}
        self.tasks = []
        for name in names:
            signal = handle(dut, name)
            self.times[name], self.values[name] = [], []
            self._note(name, signal)
            self.tasks.append(cocotb.start_soon(self._follow(name, signal)))

    def time_s(self):
        return (now_ps() - self.origin) * 1e-12

    def _note(self, name, signal):
        value = signal.value
        self.times[name].append(self.time_s())
        self.values[name].append(int(value) if value.is_resolvable else -1)

    async def _follow(self, name, signal):
        while True:
            await signal.value_change
            self._note(name, signal)

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def _end_ps(self, end_s):
        # whole picoseconds, rounded up, so that a wait always moves simulation time
        return self.origin + math.ceil(round(end_s * 1e12, 3))

    async def until(self, end_s):
        wait = self._end_ps(end_s) - now_ps()
        if wait > 0:
            await Timer(wait, unit="ps")

    async def wait(self, name, value, end_s):
        """Time at which name first takes value, or None if it has not by end_s. Each poll moves
        time by POLL_S or to end_s, so the polls are counted; more than that many is a bench error."""
        end_ps = self._end_ps(end_s)
        polls = math.ceil((end_ps - now_ps()) * 1e-12 / POLL_S) + 1
        for _ in range(max(polls, 0) + 1):
            found = self.first(name, value)
            if found is not None or now_ps() >= end_ps:
                return found
            await self.until(min(end_s, self.time_s() + POLL_S))
        raise RuntimeError(f"waiting for {name} = {value} took more than {polls} polls")

    def first(self, name, value, after_s=0.0):
        """Time of the first change to value at or after after_s. The value at the origin is not a
        change, because it can be left over from the case before, ahead of the reset."""
        times, values = self.times[name], self.values[name]
        for index in range(max(1, bisect.bisect_left(times, after_s)), len(times)):
            if values[index] == value:
                return times[index]
        return None

    def value_at(self, name, time_s):
        index = bisect.bisect_right(self.times[name], time_s) - 1
        return self.values[name][index] if index >= 0 else None

    def code_at(self, time_s):
        return self.value_at("band", time_s), self.value_at("fine", time_s)


def errors_between(plant, start_s, end_s):
    return [error for time, error in plant.compares if start_s <= time < end_s]


def lock_time(watch, plant, period, after_s=0.0):
    """Lock flag time, moved later to the end of the first eight compares inside the dither when the
    eight before the flag were not."""
    flag = watch.first("locked", 1, after_s)
    if flag is None:
        return None, None
    before = errors_between(plant, flag - 8 * period, flag)
    worst = max((abs(error) for error in before), default=math.inf)
    if worst <= DITHER_S:
        return flag, worst
    # A loop that runs away passes through zero once, so a later lock needs eight compares in a row
    # inside the dither, as the flag's own eight had to be.
    compares = plant.compares
    first = 0
    for index, (time, _) in enumerate(compares):
        while compares[first][0] <= time - 7.5 * period:
            first += 1
        if time <= flag or index - first + 1 < 8:
            continue
        if all(abs(error) <= DITHER_S for _, error in compares[first:index + 1]):
            return time, worst
    return None, worst


def until_lock_us(flag_s, since_s, end_s):
    """Time from since_s to the lock flag, in us. Where no lock comes before the run ends at end_s,
    the run's remaining length stands in: a lower bound, so the row fails rather than going
    without a figure. The second value says whether the lock came."""
    if flag_s is None:
        return (end_s - since_s) * 1e6, 0
    return (flag_s - since_s) * 1e6, 1


def error_ps(error):
    return error * 1e12 if math.isfinite(error or math.inf) else None


def lock_split(watch, plant, locked_s):
    """Marks of a cold lock: reset release, search done (inj_en rises, two REFB cycles after band
    search's done), injecting seen (the second REFB rise after injecting rises), tracking and
    the lock figure. Any that did not come is None."""
    enabled = watch.first("inj_en", 1, RESET_RELEASE_S)
    injecting = watch.first("injecting", 1, enabled) if enabled is not None else None
    seen = None
    if injecting is not None:
        index = bisect.bisect_right(plant.refb_rises, injecting) + 1
        seen = plant.refb_rises[index] if index < len(plant.refb_rises) else None
    tracking = watch.first(TRACKING, 1, seen) if seen is not None else None
    return [RESET_RELEASE_S, enabled, seen, tracking, locked_s]


def split_figures(marks):
    if any(mark is None for mark in marks):
        return {}
    return {name: (later - earlier) * 1e6 for name, earlier, later in zip(SPLIT, marks, marks[1:])}


def start(dut, reference, seed=1, with_noise=False, table=None, supply=None, drift=None):
    start_inputs(dut)
    return Plant(table or tables(), reference, noise=noise() if with_noise else None, seed=seed, supply=supply,
                 drift=drift)


async def release(dut):
    await Timer(round(RESET_RELEASE_S * 1e12), unit="ps")
    dut.rst_n.value = 1


@cocotb.test()
async def cold_lock_and_relock_300mhz(dut):
    period = 1 / 300e6
    end = 12e-6
    reference = Reference(period, start_s=1e-9)
    reference.pause(4.0e-6, 0.75, 1.2e-6)
    reference.pause(8.0e-6, 0.25, 1.2e-6)
    pauses = reference.paused(end)
    plant = start(dut, reference)
    task = launch(dut, plant, end)
    watch = Watch(dut, STATUS + ("band", "fine", "injecting", TRACKING))
    await release(dut)
    await watch.until(end)
    task.cancel()
    watch.stop()

    locked, error = lock_time(watch, plant, period)
    marks = lock_split(watch, plant, locked)
    start_code, lock_code = watch.code_at(marks[2] or 0.0), watch.code_at(locked or 0.0)

    # Relock from the return, the first returning edge. The fine output takes the accumulator's
    # code on REFB's falls, so after a stop held high the code of the last rise reaches the output
    # only at the return. The code held is taken after the first fall that follows that rise.
    relock, held = [], []
    for stop, back, level, rise in pauses:
        relock.append(until_lock_us(watch.first("locked", 1, back), back, end))
        lost = watch.first("ref_lost", 1, stop)
        enabled = watch.first("inj_en", 1, back)
        settled = (back if level else rise + period / 2) + 1e-12
        held.append(lost is not None and enabled is not None
                    and watch.code_at(settled) == watch.code_at(enabled - 1e-12))
    lock_us, lock_seen = until_lock_us(locked, RESET_RELEASE_S, end)
    record(lock_us=lock_us, lock_seen=lock_seen, lock_err_ps=error_ps(error), **split_figures(marks),
           lock_band=lock_code[0], lock_distance_lsb=lock_code[1] - start_code[1] if None not in marks else None,
           relock_us=max(value for value, _ in relock), relock_seen=min(seen for _, seen in relock),
           relock_low_us=relock[0][0], relock_high_us=relock[1][0], relock_codes_held=int(all(held)))


def loss_sweep(period):
    """The reference of the loss sweep and, stop by stop, its phase and return offset."""
    reference = Reference(period, start_s=1e-9)
    returns = int(round(period / RETURN_STEP_S))
    plan = []
    for phase in LOSS_PHASES:
        for step in range(returns):
            reference.pause(LOSS_FIRST_S + len(plan) * LOSS_SLOT_S, phase, LOSS_STOP_S + step * RETURN_STEP_S)
            plan.append((phase, step * RETURN_STEP_S))
    return reference, plan


def shortest_half(plant, start_s, end_s):
    """Shortest CKOUT half-period that starts inside [start_s, end_s), as (start, length)."""
    times = np.sort(np.fromiter((edge[0] for edge in plant.ckout_edges), float))
    lengths = np.diff(times)
    inside = np.flatnonzero((times[:-1] >= start_s) & (times[:-1] < end_s))
    if inside.size == 0:
        return None
    index = inside[np.argmin(lengths[inside])]
    return times[index], lengths[index]


def drop_records(plant, before_s):
    """Drop the plant's records that the sweep has finished with, so memory stays flat."""
    edges = plant.ckout_edges
    keep = next((index for index, edge in enumerate(edges) if edge[0] >= before_s), len(edges))
    del edges[:keep]
    for records in (plant.lout_edges, plant.fb_rises, plant.windows, plant.decisions):
        records.clear()


@cocotb.test()
async def cold_lock_400mhz_and_reference_loss(dut):
    period = 1 / 400e6
    reference, plan = loss_sweep(period)
    end = LOSS_FIRST_S + len(plan) * LOSS_SLOT_S
    pauses = reference.paused(end)
    if len(pauses) != len(plan):
        raise RuntimeError(f"{len(pauses)} of {len(plan)} stops fall inside the run")
    plant = start(dut, reference)
    task = launch(dut, plant, end)
    watch = Watch(dut)
    await release(dut)
    await watch.until(LOSS_FIRST_S)
    locked, error = lock_time(watch, plant, period)
    lock_400mhz_us, lock_400mhz_seen = until_lock_us(locked, RESET_RELEASE_S, LOSS_FIRST_S)
    drop_records(plant, LOSS_FIRST_S - 1e-9)

    # each stop from its own loss through the return to the lock flag
    shortest, where = math.inf, {}
    unlocked = not_lost = 0
    slowest = latest_loss = 0.0
    following = [stop for stop, _, _, _ in pauses[1:]] + [end]
    for (phase, offset), (stop, back, level, _), next_stop in zip(plan, pauses, following):
        await watch.until(next_stop)
        flag = watch.first("locked", 1, back)
        if flag is None or flag >= next_stop:
            unlocked += 1
            flag = next_stop
        else:
            slowest = max(slowest, flag - back)
        lost = watch.first("ref_lost", 1, stop)
        if lost is None or lost > back:
            not_lost += 1
        else:
            latest_loss = max(latest_loss, lost - stop)
        half = shortest_half(plant, stop, flag)
        if half is not None and half[1] < shortest:
            shortest = half[1]
            where = dict(min_half_phase=phase, min_half_level=level, min_half_return_ps=offset * 1e12,
                         min_half_at_us=half[0] * 1e6, min_half_from_return_ns=(half[0] - back) * 1e9,
                         min_half_after_return=int(half[0] >= back))
        drop_records(plant, next_stop - 1e-9)
    task.cancel()
    watch.stop()

    record(lock_400mhz_us=lock_400mhz_us, lock_400mhz_seen=lock_400mhz_seen, lock_400mhz_err_ps=error_ps(error),
           min_half_pct=100 * shortest / NOMINAL_HALF_S if math.isfinite(shortest) else None, **where,
           refloss_events=len(plan), refloss_unlocked=unlocked, refloss_not_lost=not_lost,
           refloss_lost_max_ns=latest_loss * 1e9, refloss_relock_max_us=slowest * 1e6)


# Lasting supply steps in lock

def half_range(plant, start_s, end_s):
    """Shortest and longest CKOUT half-period that start inside [start_s, end_s), in seconds."""
    times = np.sort(np.fromiter((edge[0] for edge in plant.ckout_edges), float))
    lengths = np.diff(times)
    inside = (times[:-1] >= start_s) & (times[:-1] < end_s)
    if not np.any(inside):
        return None, None
    return float(lengths[inside].min()), float(lengths[inside].max())


async def run_from_reset(dut, period, end, **plant_options):
    """Lock from reset and run to end: the plant and a watch of the status, band and fine."""
    await Timer(1, unit="ns")
    plant = start(dut, Reference(period, start_s=1e-9), **plant_options)
    task = launch(dut, plant, end)
    watch = Watch(dut, STATUS + ("band", "fine"))
    await release(dut)
    await watch.until(end)
    task.cancel()
    watch.stop()
    return plant, watch


def lock_after(watch, at_s):
    """Whether lock was flagged at at_s, whether the flag fell after it, and whether band search ran
    again (inj_en fell) or band_fail rose after it."""
    rerun = watch.first("inj_en", 0, at_s) is not None or watch.first("band_fail", 1, at_s) is not None
    return watch.value_at("locked", at_s) == 1, watch.first("locked", 0, at_s) is not None, rerun


async def supply_step(dut, frequency, volts):
    """One run: lock from reset, a lasting step of volts, and what the loop did after it."""
    period = 1 / frequency
    end = SUPPLY_AT_S + SUPPLY_AFTER_S
    supply = Supply.step(SUPPLY_AT_S, volts, SUPPLY_RAMP_S)
    plant, watch = await run_from_reset(dut, period, end, supply=supply)
    locked_at_step, dropped, rerun = lock_after(watch, SUPPLY_AT_S)
    compares = [(time, error) for time, error in plant.compares if time < end]
    recovered = back_in_dither(compares, SUPPLY_AT_S, DITHER_S, SUPPLY_SETTLED)
    peak = max((abs(error) for time, error in compares if time >= SUPPLY_AT_S), default=None)
    tail = [abs(error) for time, error in plant.compares if time < end - period][-SUPPLY_TAIL:]
    tail_error = max(tail) if tail else math.inf
    shortest, longest = half_range(plant, SUPPLY_AT_S, end - 2 * period)
    nominal = period / 16
    held = (locked_at_step and not dropped and not rerun and recovered is not None and tail_error <= DITHER_S)
    name = supply_name(frequency, volts)
    return {
        f"{name}_held": int(held),
        f"{name}_locked_at_step": int(locked_at_step),
        f"{name}_dropped": int(dropped),
        f"{name}_rerun": int(rerun),
        f"{name}_recovered_ns": None if recovered is None else (recovered - SUPPLY_AT_S) * 1e9,
        f"{name}_peak_err_ps": error_ps(peak),
        f"{name}_tail_err_ps": error_ps(tail_error),
        f"{name}_code_move": watch.value_at("fine", end) - watch.value_at("fine", SUPPLY_AT_S),
        f"{name}_min_half_pct": None if shortest is None else 100 * shortest / nominal,
        f"{name}_max_half_pct": None if longest is None else 100 * longest / nominal,
    }


@cocotb.test()
async def supply_steps_in_lock(dut):
    found = {}
    for frequency in SUPPLY_REFERENCES_HZ:
        for volts in SUPPLY_STEPS_V:
            found.update(await supply_step(dut, frequency, volts))
    names = [supply_name(frequency, volts) for frequency in SUPPLY_REFERENCES_HZ for volts in SUPPLY_STEPS_V]
    shortest = [found[f"{name}_min_half_pct"] for name in names]
    longest = [found[f"{name}_max_half_pct"] for name in names]
    record(supply_runs=len(names), supply_lost=sum(1 - found[f"{name}_held"] for name in names),
           supply_min_half_pct=None if None in shortest else min(shortest),
           supply_max_half_pct=None if None in longest else max(longest), **found)


# Temperature drift in lock, from either end of 0 to 105 C to the other. Each run locks from reset
# with the ring's delays of the first end (the corner's tables scaled by the delay-line bench's
# band-end periods, model/temperature.json), and from DRIFT_AT_S the delays move on a straight line
# to the other end's over DRIFT_S. A band's period at a fixed code moves by 0.32 (band 0) to 1.21
# (band 15) of its fine span from 0 to 105 C in the committed tables, so over 100 us the code
# moves at most 12.4 LSB/us, two thirds of the 18.75 LSB/us at which tracking slews at 300 MHz
# (2^-4 LSB a decision). Over 60 us band 15 at tt would ask 20.6 LSB/us.
DRIFT_REFERENCES_HZ = (300e6, 350e6, 400e6)
DRIFT_ENDS_C = ((0, 105), (105, 0))
DRIFT_AT_S = 3e-6
DRIFT_S = 100e-6
DRIFT_AFTER_S = 2e-6
DRIFT_TAIL = 16


def drift_name(frequency, from_c, to_c):
    return f"drift_{frequency * 1e-6:.0f}mhz_{from_c}c_to_{to_c}c"


async def temperature_drift(dut, frequency, from_c, to_c):
    """One run: lock from reset at from_c, the move to to_c, and what the loop did through it."""
    period = 1 / frequency
    table = tables()
    end = DRIFT_AT_S + DRIFT_S + DRIFT_AFTER_S
    drift = Drift.between(table.corner, from_c, to_c, DRIFT_AT_S, DRIFT_AT_S + DRIFT_S)
    plant, watch = await run_from_reset(dut, period, end, table=table, drift=drift)
    locked_at_start, dropped, rerun = lock_after(watch, DRIFT_AT_S)
    band_changes = sum(1 for time in watch.times["band"][1:] if time >= DRIFT_AT_S)
    tail = [abs(error) for time, error in plant.compares if time < end - period][-DRIFT_TAIL:]
    tail_error = max(tail) if tail else math.inf
    shortest, longest = half_range(plant, DRIFT_AT_S, end - 2 * period)
    nominal = period / 16
    start_band, start_fine = watch.code_at(DRIFT_AT_S)
    end_band, end_fine = watch.code_at(end)
    held = locked_at_start and not dropped and not rerun and tail_error <= DITHER_S
    name = drift_name(frequency, from_c, to_c)
    return {
        f"{name}_held": int(held),
        f"{name}_locked_at_start": int(locked_at_start),
        f"{name}_dropped": int(dropped),
        f"{name}_rerun": int(rerun),
        f"{name}_band_changes": band_changes,
        f"{name}_start_band": start_band,
        f"{name}_start_fine": start_fine,
        f"{name}_end_band": end_band,
        f"{name}_end_fine": end_fine,
        f"{name}_tail_err_ps": error_ps(tail_error),
        f"{name}_min_half_pct": None if shortest is None else 100 * shortest / nominal,
        f"{name}_max_half_pct": None if longest is None else 100 * longest / nominal,
    }


@cocotb.test()
async def temperature_drift_in_lock(dut):
    found = {}
    names = []
    for frequency in DRIFT_REFERENCES_HZ:
        for from_c, to_c in DRIFT_ENDS_C:
            found.update(await temperature_drift(dut, frequency, from_c, to_c))
            names.append(drift_name(frequency, from_c, to_c))
    shortest = [found[f"{name}_min_half_pct"] for name in names]
    record(drift_runs=len(names), drift_lost=sum(1 - found[f"{name}_held"] for name in names),
           drift_min_half_pct=None if None in shortest else min(shortest), **found)


# Cold lock with the lock code at the far ends of band search's residual

def ring_count(table, frequency, band, fine):
    """Ring cycles that a band-search trial counts at a code, with REFB high half the time."""
    mean_period = table.period(band, fine) * (1 + table.refb_high_load / 2)
    return SEARCH_CYCLES / (frequency * mean_period)


def scaled(table, factor):
    """The tables with every segment delay multiplied by factor."""
    delay = {segment: {edge: [[value * factor for value in row] for row in rows] for edge, rows in edges.items()}
             for segment, edges in table.delay.items()}
    return dataclasses.replace(table, delay=delay)


def far_boundary(table, frequency):
    """(band, code, scale) of the top-fine-bit boundary that band search tests nearest the measured
    ring: scaling every delay by scale puts that trial's count half way between 257 and 258, and
    over the probes' counts the band trials and the other fine trial read the same either way."""
    best = None
    for band in range(1, table.bands - 1):
        for code in (QUARTER, 2 * QUARTER, 3 * QUARTER):
            counts = {fine: ring_count(table, frequency, band, fine) for fine in (0, QUARTER, 2 * QUARTER, 3 * QUARTER)}
            above = ring_count(table, frequency, band + 1, 0)
            steady = True
            for count in (FAR_COUNTS[0], FAR_COUNTS[-1]):
                scale = counts[code] / count
                other = QUARTER if code == 2 * QUARTER else 2 * QUARTER
                other_fast = other < code
                for fine, fast in ((0, True), (other, other_fast)):
                    steady &= counts[fine] / scale >= FAST_COUNT + 0.5 if fast else counts[fine] / scale <= FAST_COUNT - 1.5
                if code == 2 * QUARTER:
                    steady &= counts[3 * QUARTER] / scale <= FAST_COUNT - 1.5
                steady &= above / scale <= FAST_COUNT - 1.5
            scale = counts[code] / (FAST_COUNT - 0.5)
            if steady and (best is None or abs(math.log(scale)) < abs(math.log(best[2]))):
                best = (band, code, scale)
    return best


async def search_start(dut, table, period):
    """Band and fine code that band search hands to injection, or None where it did not finish."""
    await Timer(1, unit="ns")
    plant = start(dut, Reference(period, start_s=1e-9), table=table)
    task = launch(dut, plant, FAR_RUN_S)
    watch = Watch(dut, ("inj_en",))
    await release(dut)
    enabled = await watch.wait("inj_en", 1, FAR_RUN_S - 2 * period)
    code = None
    if enabled is not None:
        # the fine output takes the search's code on the REFB fall after the enable
        await watch.until(enabled + period)
        code = (int(dut.band.value), int(dut.fine.value))
    task.cancel()
    watch.stop()
    return code


async def far_lock(dut, table, period):
    """Cold lock time in us, whether it came, and the start and lock codes."""
    await Timer(1, unit="ns")
    plant = start(dut, Reference(period, start_s=1e-9), table=table)
    task = launch(dut, plant, FAR_RUN_S)
    watch = Watch(dut, STATUS + ("band", "fine", "injecting", TRACKING))
    await release(dut)
    flag = await watch.wait("locked", 1, FAR_RUN_S - 20 * period)
    await watch.until((flag or FAR_RUN_S) + 16 * period)
    task.cancel()
    watch.stop()
    locked, _ = lock_time(watch, plant, period)
    marks = lock_split(watch, plant, locked)
    lock_us, seen = until_lock_us(locked, RESET_RELEASE_S, FAR_RUN_S)
    return lock_us, seen, watch.code_at(marks[2] or 0.0), watch.code_at(locked or 0.0)


@cocotb.test()
async def cold_lock_far_ends_300mhz(dut):
    frequency = 300e6
    period = 1 / frequency
    table = tables()
    boundary = far_boundary(table, frequency)
    if boundary is None:
        raise RuntimeError("no band-search boundary near 300 MHz reads the same in its other trials")
    band, code, _ = boundary
    lsb_per_count = QUARTER / (ring_count(table, frequency, band, code - QUARTER // 2)
                               - ring_count(table, frequency, band, code + QUARTER // 2))

    # the probes' scales, from the count at the boundary well above 258 down to well below 257
    landed = []
    for count in FAR_COUNTS:
        scale = ring_count(table, frequency, band, code) / count
        landed.append((count, scale, await search_start(dut, scaled(table, scale), period)))
    above = [(count, scale) for count, scale, found in landed if found == (band, code + QUARTER // 2)]
    below = [(count, scale) for count, scale, found in landed if found == (band, code - QUARTER // 2)]
    dut._log.info("boundary band %d code %d: %s", band, code,
                  ", ".join(f"{count:.3f} counts {found}" for count, _, found in landed))

    figures = dict(lock_far_band=band, lock_far_boundary=code, lock_far_count_lsb=lsb_per_count,
                   lock_far_placed=int(bool(above and below)))
    for name, choices in (("low", above[-1:]), ("high", below[:1])):
        if not choices:
            continue
        count, scale = choices[0]
        lock_us, seen, start_code, lock_code = await far_lock(dut, scaled(table, scale), period)
        figures.update({f"lock_far_{name}_us": lock_us, f"lock_far_{name}_seen": seen,
                        f"lock_far_{name}_count": count, f"lock_far_{name}_scale_pct": (scale - 1) * 100,
                        f"lock_far_{name}_lsb": lock_code[1] - start_code[1] if start_code[1] is not None
                        and lock_code[1] is not None and start_code[0] == lock_code[0] else None})
    record(**figures)


async def out_of_range(dut, frequency):
    reference = Reference(1 / frequency, start_s=1e-9)
    plant = start(dut, reference)
    task = launch(dut, plant, 12e-6)
    watch = Watch(dut)
    await release(dut)
    await watch.wait("band_fail", 1, 10e-6)
    await watch.until(watch.time_s() + 1e-6)
    task.cancel()
    watch.stop()
    failed = int(dut.band_fail.value) == 1 and int(dut.inj_en.value) == 0
    injected = watch.first("inj_en", 1) is not None
    return int(failed and not injected), watch.first("band_fail", 1)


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
    watch = Watch(dut)
    await release(dut)
    await watch.until(at)
    task.cancel()
    watch.stop()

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
    locked = watch.first("locked", 1)
    record(bw_mhz=None if bandwidth is None else bandwidth * 1e-6,
           bw_gains=[float(gain) for gain in gains],
           bw_locked_us=None if locked is None else locked * 1e6,
           bw_noise=int(plant.noise is not None), bw_period_amplitude_ps=PERIOD_AMPLITUDE_S * 1e12)
