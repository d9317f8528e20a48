"""Cases of the logic bench: mdll_ctrl in Icarus with the edge-by-edge plant closing its loops."""

import math

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from harness import launch, now_ps, read_register, start_inputs, write_register
from model.settle import back_in_dither
from plants import (CORNERS, FINE_TOP, Reference, Supply, bench_tables, best_band, corner_tables, lock_code,
                    make_plant, overlap_tables, ring_period, scaled_tables)

RESET_RELEASE_NS = 5
LOCK_LIMIT_S = 2e-6
CONTROL = 0
# the control register's acquisition step field at its reset value, a first step of 16 LSB
ACQUISITION_STEP = 2 << 6
FIRST_STEP_LSB = 4 ** (ACQUISITION_STEP >> 6)
BAND_OVERRIDE = 1
FINE_LOW = 2
FINE_HIGH = 3
STATUS = 4
OUTPUTS = ("band", "fine", "inj_en", "locked", "band_fail", "ref_lost", "reg_rdata")


class Run:
    """One plant run from reset, with its own time origin."""

    def __init__(self, dut, tables, reference, band=8, fine=512, lags=None, supply=None):
        self.dut = dut
        self.tables = tables
        self.reference = reference
        self.plant = make_plant(tables, reference, band=band, fine=fine, supply=supply)
        self.lags = lags
        self.task = None
        self.origin_ps = 0

    async def start(self, until_s):
        dut = self.dut
        await Timer(1, unit="ps")
        start_inputs(dut)
        await Timer(1, unit="ns")
        self.origin_ps = now_ps()
        self.task = launch(dut, self.plant, until_s, self.lags)
        await Timer(RESET_RELEASE_NS, unit="ns")
        dut.rst_n.value = 1

    def time_s(self):
        return (now_ps() - self.origin_ps) * 1e-12

    def stop(self):
        if self.task is not None and not self.task.done():
            self.task.cancel()

    async def wait_value(self, signal, value, until_s):
        """Plant time at which signal reads value, or None if it does not by until_s."""
        await Timer(1, unit="ps")
        while True:
            await ReadOnly()
            if signal.value.is_resolvable and int(signal.value) == value:
                return self.time_s()
            left_ps = round(until_s * 1e12) - (now_ps() - self.origin_ps)
            if left_ps <= 0:
                return None
            await First(signal.value_change, Timer(left_ps, unit="ps"))

    async def wait_until(self, time_s):
        left_ps = round(time_s * 1e12) - (now_ps() - self.origin_ps)
        if left_ps > 0:
            await Timer(left_ps, unit="ps")

    async def skip_search(self, band, fine, k=4):
        """Registers for a start from given codes: search skipped, both overrides enabled, run."""
        dut = self.dut
        for _ in range(3):
            await RisingEdge(dut.refb)
        await write_register(dut, CONTROL, ACQUISITION_STEP | (k << 3) | 0b010)
        await write_register(dut, BAND_OVERRIDE, 0x80 | band)
        await write_register(dut, FINE_LOW, fine & 0xFF)
        await write_register(dut, FINE_HIGH, 0x80 | (fine >> 8))
        await write_register(dut, CONTROL, ACQUISITION_STEP | (k << 3) | 0b011)


class Monitor:
    """Records every change of some outputs, in plant time."""

    def __init__(self, run, names):
        self.run = run
        self.changes = {name: [] for name in names}
        self.initial = {name: getattr(run.dut, name).value for name in names}
        self.tasks = [cocotb.start_soon(self._watch(name)) for name in names]

    async def _watch(self, name):
        signal = getattr(self.run.dut, name)
        while True:
            await signal.value_change
            await ReadOnly()
            if signal.value.is_resolvable:
                self.changes[name].append((self.run.time_s(), int(signal.value)))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def first(self, name, value, after_s=0.0):
        for time, seen in self.changes[name]:
            if time >= after_s and seen == value:
                return time
        return None

    def value_at(self, name, time_s):
        value = self.initial[name]
        value = int(value) if value.is_resolvable else None
        for time, seen in self.changes[name]:
            if time > time_s:
                break
            value = seen
        return value


class Failures:
    """Collects the misses of a case, so every sub-run is reported before the case fails."""

    def __init__(self, dut):
        self.dut = dut
        self.misses = []

    def check(self, condition, text):
        if not condition:
            self.misses.append(text)
            self.dut._log.error(text)

    def finish(self):
        assert not self.misses, f"{len(self.misses)} misses: " + "; ".join(self.misses)


def period_for(tables, band, fine):
    return 8 * ring_period(tables, band, fine)


# Reset

async def toggle(signal, half_ps, running):
    while True:
        await Timer(half_ps, unit="ps")
        if running["on"]:
            signal.value = 1 - int(signal.value)


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    """Reset asserted with REFB and DIV8 running, REFB stopped, DIV8 stopped and both stopped."""
    dut._log.info("plant tables: %s", bench_tables()[1])
    failures = Failures(dut)
    start_inputs(dut)
    await Timer(1, unit="ps")
    await ReadOnly()
    unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
    failures.check(not unknown, f"unknown in reset before any clock: {unknown}")
    await Timer(1, unit="ns")

    refb_on, div8_on = {"on": True}, {"on": True}
    cocotb.start_soon(toggle(dut.refb, 1400, refb_on))
    cocotb.start_soon(toggle(dut.div8, 1300, div8_on))

    async def johnson():
        state = 0
        while True:
            await Timer(330, unit="ps")
            if div8_on["on"]:
                bits = [(state >> index) & 1 for index in range(4)]
                state = (1 - bits[3]) | (bits[0] << 1) | (bits[1] << 2) | (bits[2] << 3)
                dut.cnt.value = state

    cocotb.start_soon(johnson())

    async def sample(text, duration_ns, step_ps=97):
        for _ in range(duration_ns * 1000 // step_ps):
            await Timer(step_ps, unit="ps")
            await ReadOnly()
            unknown = [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]
            if unknown:
                failures.check(False, f"{text}: unknown {unknown} at {now_ps()} ps")
                return
        await Timer(1, unit="ps")

    for refb_running, div8_running in ((True, True), (False, True), (True, False), (False, False)):
        text = f"REFB {'running' if refb_running else 'stopped'}, DIV8 {'running' if div8_running else 'stopped'}"
        refb_on["on"], div8_on["on"] = True, True
        dut.rst_n.value = 1
        dut.early.value = 1
        dut.injecting.value = 1
        await sample(f"{text}, before reset", 60)

        # Reset asserted with the chosen clocks stopped, then released and run again
        refb_on["on"], div8_on["on"] = refb_running, div8_running
        dut.rst_n.value = 0
        await sample(f"{text}, in reset", 30, step_ps=13)
        dut.rst_n.value = 1
        await sample(f"{text}, released with the clocks as they were", 30)
        refb_on["on"], div8_on["on"] = True, True
        await sample(f"{text}, released with both clocks running", 60)

    # The reset values, read back once every clock has run
    dut.rst_n.value = 0
    await Timer(3, unit="ns")
    await ReadOnly()
    failures.check(int(dut.band.value) == 8 and int(dut.fine.value) == 512,
                   f"reset codes {int(dut.band.value)} {int(dut.fine.value)}, expected 8 and 512")
    failures.check(int(dut.inj_en.value) == 0 and int(dut.locked.value) == 0, "inj_en or locked high in reset")
    refb_on["on"], div8_on["on"] = False, False
    failures.finish()


# (a) ring phase at enable

@cocotb.test()
async def enable_phase_sweep(dut):
    """300 MHz, codes 100 LSB slow, the ring phase at enable stepped over a ring period in 20 ps steps."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    period = 1 / 300e6
    band, code = best_band(tables, period)
    ring = period / 8
    for step in range(math.ceil(ring / 20e-12)):
        reference = Reference(period, start_s=1e-9 + step * 20e-12)
        run = Run(dut, tables, reference, band=band, fine=code + 100)
        await run.start(4e-6)
        await run.skip_search(band, code + 100)
        enabled = await run.wait_value(dut.inj_en, 1, 1e-6)
        failures.check(enabled is not None, f"step {step}: inj_en did not rise")
        if enabled is not None:
            locked = await run.wait_value(dut.locked, 1, enabled + LOCK_LIMIT_S)
            failures.check(locked is not None,
                           f"step {step}: no lock within 2 us of enable (code {int(dut.fine.value)}, target {code})")
            if locked is not None:
                dut._log.info("step %d: lock %.3f us after enable", step, (locked - enabled) * 1e6)
        run.stop()
    failures.finish()


# (b) reference stopped low and high

async def locked_run(dut, tables, period, stops=(), until_s=6e-6):
    band, code = best_band(tables, period)
    reference = Reference(period)
    for at_s, duration_s, level in stops:
        reference.stop(at_s, duration_s, level)
    run = Run(dut, tables, reference, band=band, fine=code + 20)
    await run.start(until_s)
    await run.skip_search(band, code + 20)
    return run, code


def stop_time(period, level, near_s):
    """A stop instant at which REFB already sits at level, a quarter period into that level."""
    start = 1e-9
    cycles = math.floor((near_s - start) / period)
    return start + cycles * period + (period / 4 if level else 3 * period / 4)


@cocotb.test()
async def reference_stop_clears_within_13_div8(dut):
    """REFB stopped low and stopped high for 1 us. inj_en and locked fall within 13 DIV8 periods."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    period = 1 / 350e6
    for level in (0, 1):
        at_s = stop_time(period, level, 1.2e-6)
        run, _ = await locked_run(dut, tables, period, [(at_s, 1e-6, level)], until_s=3.5e-6)
        monitor = Monitor(run, ["inj_en", "locked", "div8", "ref_lost"])
        locked = await run.wait_value(dut.locked, 1, at_s)
        failures.check(locked is not None, f"level {level}: not locked before the stop")
        await run.wait_until(at_s + 200e-9)
        div8_rises = [time for time, value in monitor.changes["div8"] if value == 1 and time > at_s]
        for name in ("inj_en", "locked"):
            fell = monitor.first(name, 0, at_s)
            if fell is None:
                failures.check(False, f"level {level}: {name} did not fall")
                continue
            periods = sum(1 for time in div8_rises if time <= fell)
            dut._log.info("level %d: %s fell %.1f ns after the stop, %d DIV8 rises", level, name,
                          (fell - at_s) * 1e9, periods)
            failures.check(periods <= 13, f"level {level}: {name} fell after {periods} DIV8 periods")

        # Back from the stop, injection and lock return
        relocked = await run.wait_value(dut.locked, 1, at_s + 1e-6 + 1e-6)
        failures.check(relocked is not None, f"level {level}: no lock within 1 us of the return")
        monitor.stop()
        run.stop()
    failures.finish()


# (c) no reference after reset

@cocotb.test()
async def no_reference_after_reset(dut):
    """No reference for 1 us after reset: nothing starts, then band search and lock."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    period = 1 / 350e6
    reference = Reference(period)
    reference.absent_until(1e-6, 0)
    run = Run(dut, tables, reference)
    await run.start(3.5e-6)
    monitor = Monitor(run, ["inj_en", "band", "fine", "ref_lost"])
    locked = await run.wait_value(dut.locked, 1, 1e-6 + LOCK_LIMIT_S)
    failures.check(locked is not None, "no lock within 2 us of the reference's start")
    failures.check(not [change for change in monitor.changes["inj_en"] if change[0] < 1e-6],
                   "inj_en moved while the reference was absent")
    failures.check(not [change for change in monitor.changes["band"] if change[0] < 1e-6],
                   "band search ran while the reference was absent")
    enabled = monitor.first("inj_en", 1)
    trials = [time for time, _ in monitor.changes["band"] if time > 1e-6]
    failures.check(enabled is not None and len(trials) >= 3 and trials[-1] < enabled,
                   "injection was not preceded by a band search after the reference came")
    failures.check(monitor.value_at("ref_lost", 0.9e-6) == 1,
                   "ref_lost low while the reference was absent")
    failures.check(int(dut.ref_lost.value) == 0, "ref_lost still high")
    monitor.stop()
    run.stop()
    failures.finish()


# (d) reference stopped during the second band trial

@cocotb.test()
async def reference_stop_in_second_trial(dut):
    failures = Failures(dut)
    tables, _ = bench_tables()
    period = 1 / 350e6

    # A dry run finds when the second trial starts
    run = Run(dut, tables, Reference(period))
    await run.start(1e-6)
    second = await run.wait_value(dut.search_unit.trial, 1, 1e-6)
    run.stop()
    failures.check(second is not None, "no second band trial in the dry run")
    if second is None:
        failures.finish()

    at_s = stop_time(period, 0, second + 15 * period)
    reference = Reference(period)
    reference.stop(at_s, 1e-6, 0)
    run = Run(dut, tables, reference)
    await run.start(at_s + 3.5e-6)
    monitor = Monitor(run, ["inj_en", "band", "fine", "locked"])
    locked = await run.wait_value(dut.locked, 1, at_s + 1e-6 + LOCK_LIMIT_S)
    failures.check(locked is not None, "no lock within 2 us of the return")
    back = at_s + 1e-6
    enabled = monitor.first("inj_en", 1)
    failures.check(enabled is not None and enabled > back, "injection was enabled before the reference returned")

    # The search starts again from trial 0 (band 8 at fine 0) after the return
    restart = [time for time, value in monitor.changes["band"] if time > back and value == 8]
    trials = [time for time, _ in monitor.changes["band"] if time > back]
    failures.check(restart and enabled is not None and restart[0] < enabled and len(trials) >= 3,
                   "band search did not start again before injection")
    monitor.stop()
    run.stop()
    failures.finish()


# (e) out-of-range reference

@cocotb.test()
async def out_of_range_reference(dut):
    """100 and 800 MHz end in band_fail with injection off, also after a stop and restart."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    for frequency, stop_at in ((100e6, 4e-6), (800e6, 1e-6)):
        period = 1 / frequency
        at_s = stop_time(period, 0, stop_at)
        reference = Reference(period)
        reference.stop(at_s, 1e-6, 0)
        run = Run(dut, tables, reference)
        until = at_s + 1e-6 + 4.5e-6 if frequency < 200e6 else at_s + 2e-6
        await run.start(until)
        monitor = Monitor(run, ["inj_en", "band", "band_fail"])
        failed = await run.wait_value(dut.band_fail, 1, at_s)
        failures.check(failed is not None, f"{frequency / 1e6:.0f} MHz: no band_fail before the stop")
        await run.wait_until(until - 10e-9)
        failures.check(not monitor.changes["inj_en"], f"{frequency / 1e6:.0f} MHz: inj_en moved")
        searched = [time for time, _ in monitor.changes["band"] if time > at_s + 1e-6]
        failures.check(len(searched) >= 3, f"{frequency / 1e6:.0f} MHz: no new search after the return")
        failures.check(int(dut.band_fail.value) == 1, f"{frequency / 1e6:.0f} MHz: band_fail low at the end")
        dut._log.info("%.0f MHz: band_fail at %.2f us, search again after return: %d band changes",
                      frequency / 1e6, (failed or 0) * 1e6, len(searched))
        monitor.stop()
        run.stop()
    failures.finish()


# (f) codes held through a loss

@cocotb.test()
async def code_held_through_loss(dut):
    failures = Failures(dut)
    tables, _ = bench_tables()
    period = 1 / 330e6
    at_s = stop_time(period, 0, 1.5e-6)
    run, _ = await locked_run(dut, tables, period, [(at_s, 1e-6, 0)], until_s=3.5e-6)
    monitor = Monitor(run, ["fine", "ref_lost", "inj_en", "band"])
    locked = await run.wait_value(dut.locked, 1, at_s)
    failures.check(locked is not None, "not locked before the loss")
    await run.wait_value(dut.ref_lost, 1, at_s + 100e-9)
    lost_at = run.time_s()
    code = int(dut.fine.value)
    enabled = await run.wait_value(dut.inj_en, 1, at_s + 1.5e-6)
    failures.check(enabled is not None, "inj_en did not rise after the return")
    if enabled is not None:
        failures.check(int(dut.fine.value) == code, f"code {int(dut.fine.value)} at re-enable, {code} at loss")
        await run.wait_until(enabled + 100e-9)
        changes = [value for time, value in monitor.changes["fine"] if lost_at <= time]
        first = changes[0] if changes else code
        failures.check(abs(first - code) <= 1, f"first code after the return {first}, {code} at loss")
        failures.check(not [1 for time, _ in monitor.changes["band"] if time > lost_at], "band moved")
        dut._log.info("code at loss %d, first code after the return %d", code, first)
    monitor.stop()
    run.stop()
    failures.finish()


# (g) reference across a band step with 10% overlap

def in_range(tables, period):
    return any(lock_code(tables, band, period) is not None for band in range(tables.bands))


@cocotb.test()
async def band_step_sweep_ten_percent_overlap(dut):
    """Every in-range point locks within 2 us in a band whose fine span holds its lock code, and
    band_fail is accepted only for a reference that no band can reach."""
    failures = Failures(dut)
    tables = overlap_tables(0.10)
    edge = period_for(tables, 8, 0)
    results = []
    for step in range(-6, 7):
        period = edge * (1 + 0.005 * step)
        megahertz = 1 / period / 1e6
        run = Run(dut, tables, Reference(period))
        await run.start(LOCK_LIMIT_S + 0.2e-6)
        locked = await run.wait_value(dut.locked, 1, LOCK_LIMIT_S)
        band, failed = int(dut.band.value), int(dut.band_fail.value)
        target = lock_code(tables, band, period)
        if in_range(tables, period):
            failures.check(locked is not None, f"{megahertz:.2f} MHz: no lock within 2 us (band_fail {failed})")
            failures.check(target is not None, f"{megahertz:.2f} MHz: band {band} cannot reach the reference")
            failures.check(not failed, f"{megahertz:.2f} MHz: band_fail for a reference in range")
        else:
            failures.check(failed and locked is None, f"{megahertz:.2f} MHz: out of range without band_fail")
        outcome = "lock" if locked is not None else ("band_fail" if failed else "neither")
        results.append(f"{megahertz:.2f} MHz {outcome} band {band} lock code {target}")
        run.stop()
    dut._log.info("band step sweep: %s", ", ".join(results))
    failures.finish()


# (h) lock point between two codes and a slow drift

@cocotb.test()
async def drift_keeps_lock(dut):
    failures = Failures(dut)
    tables, _ = bench_tables()
    band, code = best_band(tables, 1 / 320e6)
    period = 4 * (ring_period(tables, band, code) + ring_period(tables, band, code + 1))
    reference = Reference(period)

    # The period then grows by 0.01 ps every 10 ns, about one LSB of code every 300 ns
    for index in range(300):
        reference.period_change(1.5e-6 + index * 10e-9, period + (index + 1) * 0.01e-12)
    run = Run(dut, tables, reference, band=band, fine=code + 20)
    await run.start(5e-6)
    await run.skip_search(band, code + 20)
    locked = await run.wait_value(dut.locked, 1, 1.4e-6)
    failures.check(locked is not None, "no lock before the drift")
    monitor = Monitor(run, ["locked", "fine"])
    start_code = int(dut.fine.value)
    await run.wait_until(4.9e-6)
    drops = [time for time, value in monitor.changes["locked"] if value == 0]
    failures.check(not drops, f"lock dropped at {[f'{time * 1e6:.3f}' for time in drops]} us")
    moved = int(dut.fine.value) - start_code
    failures.check(moved >= 5, f"the code moved only {moved} LSB with the drift")
    dut._log.info("code %d to %d through the drift, locked %d", start_code, int(dut.fine.value),
                  int(dut.locked.value))
    monitor.stop()
    run.stop()
    failures.finish()


# (i) decisions before and at the restart edge

@cocotb.test()
async def restart_decision_discarded(dut):
    """Every decision up to and including the restart edge's is forced early, and none may count."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    period = 1 / 360e6
    band, code = best_band(tables, period)
    for offset in range(0, 420, 60):
        reference = Reference(period, start_s=1e-9 + offset * 1e-12)
        run = Run(dut, tables, reference, band=band, fine=code + 30)
        plant = run.plant
        events = plant.next_event
        state = {"injecting_at": None, "forced": 0}

        def forced_events():
            time, name, value = events()
            if name == "injecting" and value and state["injecting_at"] is None:
                state["injecting_at"] = time
            if name == "early":
                rise = plant.decisions[-1][0]
                start = state["injecting_at"]
                earlier = [r for r in plant.refb_rises if start is not None and start < r < rise]
                if start is None or rise < start or not earlier:
                    value = 1
                    state["forced"] += 1
            return time, name, value

        plant.next_event = forced_events
        await run.start(2e-6)
        await run.skip_search(band, code + 30)
        monitor = Monitor(run, ["fine"])
        enabled = await run.wait_value(dut.inj_en, 1, 1e-6)
        await run.wait_until((enabled or 1e-6) + 150e-9)
        codes = [value for _, value in monitor.changes["fine"]]
        failures.check(state["forced"] > 0, f"offset {offset} ps: no decision was forced")
        moves = [value for value in codes if value != code + 30]
        failures.check(bool(moves) and moves[0] == code + 30 - FIRST_STEP_LSB and max(codes) <= code + 30,
                       f"offset {offset} ps: codes after enable {codes[:6]} from {code + 30}")
        monitor.stop()
        run.stop()
    failures.finish()


# (j) overrides while locked, then a loss

async def write_overrides(dut, band, fine):
    await write_register(dut, BAND_OVERRIDE, 0x80 | band)
    await write_register(dut, FINE_LOW, fine & 0xFF)
    await write_register(dut, FINE_HIGH, 0x80 | (fine >> 8))


@cocotb.test()
async def override_while_locked_then_loss(dut):
    """Overrides written in lock, then REFB stopped for 1 us, with the skip bit clear and set: the
    codes after the return equal those at the loss, and the overrides act only at the next start
    from IDLE with band search skipped."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    period = 1 / 330e6
    stop_at = stop_time(period, 0, 2.4e-6)
    for skip in (0, 1):
        reference = Reference(period)
        reference.stop(stop_at, 1e-6, 0)
        if skip:
            run, _ = await locked_run(dut, tables, period, [(stop_at, 1e-6, 0)], until_s=5e-6)
        else:
            run = Run(dut, tables, reference)
            await run.start(5e-6)
        locked = await run.wait_value(dut.locked, 1, 2e-6)
        failures.check(locked is not None, f"skip {skip}: not locked before the overrides")
        band = int(dut.band.value)
        other, other_fine = (band + 5) % 16, 0x300
        await write_overrides(dut, other, other_fine)
        monitor = Monitor(run, ["band", "fine", "locked", "inj_en"])
        await run.wait_until(stop_at - 10e-9)
        failures.check(not monitor.changes["band"], f"skip {skip}: band moved under an override while locked")
        failures.check(int(dut.locked.value) == 1, f"skip {skip}: lock dropped before the stop")
        status = await read_register(dut, STATUS)
        failures.check(status & 1 == 1 and (status >> 4) == band, f"skip {skip}: status register {status:#x}")

        # The return resumes with the codes of the loss
        await run.wait_value(dut.ref_lost, 1, stop_at + 0.5e-6)
        held = (int(dut.band.value), int(dut.fine.value))
        enabled = await run.wait_value(dut.inj_en, 1, stop_at + 1.5e-6)
        failures.check(enabled is not None and enabled > stop_at + 1e-6, f"skip {skip}: no enable after the return")
        codes = (int(dut.band.value), int(dut.fine.value))
        failures.check(codes == held, f"skip {skip}: codes {codes} at the return, {held} at the loss")
        relocked = await run.wait_value(dut.locked, 1, stop_at + 2e-6)
        failures.check(relocked is not None, f"skip {skip}: no lock within 1 us of the return")
        failures.check(int(dut.band.value) == band, f"skip {skip}: band {int(dut.band.value)} after relock, {band} before")
        dut._log.info("skip %d: codes %s at the loss, %s at the return", skip, held, codes)

        # Run cleared and set again with search skipped: now the overrides load
        await write_register(dut, CONTROL, ACQUISITION_STEP | (4 << 3) | 0b010)
        await run.wait_until(run.time_s() + 30e-9)
        failures.check(int(dut.inj_en.value) == 0, f"skip {skip}: inj_en high with run cleared")
        failures.check(int(dut.band.value) == band, f"skip {skip}: an override acted in IDLE before run rose")
        await write_register(dut, CONTROL, ACQUISITION_STEP | (4 << 3) | 0b011)
        started = await run.wait_value(dut.inj_en, 1, run.time_s() + 50e-9)
        await run.wait_until(run.time_s() + period)
        failures.check(started is not None and int(dut.band.value) == other,
                       f"skip {skip}: band {int(dut.band.value)} at the start from IDLE, override {other}")
        failures.check(abs(int(dut.fine.value) - other_fine) <= FIRST_STEP_LSB,
                       f"skip {skip}: fine {int(dut.fine.value)} at the start from IDLE, override {other_fine}")
        monitor.stop()
        run.stop()
    failures.finish()


# (k) second reading, cases 2 and 3

@cocotb.test()
async def search_through_top_fine_bits(dut):
    """The search result lies within a quarter of the fine span of the lock code."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    for frequency in (305e6, 333e6, 372e6, 398e6):
        period = 1 / frequency
        run = Run(dut, tables, Reference(period))
        await run.start(1.2e-6)
        enabled = await run.wait_value(dut.inj_en, 1, 1.1e-6)
        await run.wait_until((enabled or 1.1e-6) + period)
        band, fine = int(dut.band.value), int(dut.fine.value)
        target = lock_code(tables, band, period)
        failures.check(enabled is not None and target is not None and abs(fine - target) <= 128,
                       f"{frequency / 1e6:.0f} MHz: start band {band} fine {fine}, lock code {target}")
        dut._log.info("%.0f MHz: start band %d fine %d, lock code %s", frequency / 1e6, band, fine, target)
        run.stop()
    failures.finish()


@cocotb.test()
async def div8_rollover_as_refb_samples(dut):
    """REFB walks 5 ps a cycle across the ring phase while the count flip-flops lag cnt by 40 ps.

    Every REFB sample of the ring position must be 8 or 9 ring cycles after the one before.
    """
    failures = Failures(dut)
    tables, _ = bench_tables()
    ring = ring_period(tables, 8, 512)
    period = 8 * ring + 5e-12
    run = Run(dut, tables, Reference(period), lags={"div8": 40e-12})
    await run.start(3.2e-6)
    for _ in range(3):
        await RisingEdge(dut.refb)
    await write_register(dut, CONTROL, ACQUISITION_STEP | 4 << 3)
    await run.wait_until(0.2e-6)
    position_width = 12
    previous = None
    bad = []
    samples = 0
    while run.time_s() < 3e-6:
        await RisingEdge(dut.refb)
        await ReadOnly()
        position = int(dut.search_unit.position.value)
        if previous is not None:
            step = (position - previous) % (1 << position_width)
            samples += 1
            if step not in (8, 9):
                bad.append((round(run.time_s() * 1e9, 2), step))
        previous = position
    failures.check(samples > 500, f"only {samples} samples")
    failures.check(not bad, f"{len(bad)} samples off, first {bad[:4]}")
    run.stop()
    failures.finish()


# (l) cold lock over the range

@cocotb.test()
async def cold_lock_300_to_400_mhz(dut):
    failures = Failures(dut)
    tables, _ = bench_tables()
    times = []
    slowest = 0.0
    for step in range(41):
        frequency = 300 + 2.5 * step
        period = 1 / (frequency * 1e6)
        run = Run(dut, tables, Reference(period))
        await run.start(LOCK_LIMIT_S + 0.1e-6)
        locked = await run.wait_value(dut.locked, 1, LOCK_LIMIT_S)
        failures.check(locked is not None, f"{frequency} MHz: no lock within 2 us")
        times.append(f"{frequency} MHz {locked * 1e6:.2f} us" if locked is not None else f"{frequency} MHz none")
        slowest = max(slowest, locked if locked is not None else math.inf)
        run.stop()
    dut._log.info("cold lock: %s", ", ".join(times))
    dut._log.info("slowest cold lock %.2f us", slowest * 1e6)
    failures.finish()


# Rails and long runs

@cocotb.test()
async def second_rail_sets_band_fail(dut):
    """Bands with gaps between them: the first rail reruns band search, the second sets band_fail."""
    failures = Failures(dut)
    tables = overlap_tables(-0.3)
    slow_end = period_for(tables, 7, FINE_TOP)
    fast_end = period_for(tables, 8, 0)
    period = (slow_end + fast_end) / 2
    run = Run(dut, tables, Reference(period))
    await run.start(4e-6)
    monitor = Monitor(run, ["inj_en", "band_fail", "locked"])
    failed = await run.wait_value(dut.band_fail, 1, 3.9e-6)
    failures.check(failed is not None, "no band_fail after two rails")
    if failed is not None:
        enables = [time for time, value in monitor.changes["inj_en"] if value == 1]
        failures.check(len(enables) == 2, f"inj_en rose {len(enables)} times, expected once a search")
        await run.wait_until(failed + 100e-9)
        failures.check(int(dut.inj_en.value) == 0, "inj_en high after band_fail")
        dut._log.info("band_fail at %.2f us after %d enables", failed * 1e6, len(enables))
    monitor.stop()
    run.stop()
    failures.finish()


@cocotb.test()
async def frequency_steps_in_lock(dut):
    """A 3% longer reference period in lock is followed by re-acquisition with lock held and no new
    search. A 2% shorter one takes the code, which lies near the fast rail at 350 MHz, to that rail:
    the band moves one faster with the band step's fine code, lock stays and band search does not
    run again."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    for name, period, new_period, band_moves in (("3% step at 350 MHz", 1 / 350e6, 1.03 / 350e6, 0),
                                                 ("-2% step at 350 MHz", 1 / 350e6, 0.98 / 350e6, -1)):
        reference = Reference(period)
        reference.period_change(1.6e-6, new_period)
        run = Run(dut, tables, reference)
        await run.start(3.6e-6)
        monitor = Monitor(run, ["locked", "band", "band_fail", "inj_en"])
        locked = await run.wait_value(dut.locked, 1, 1.6e-6)
        failures.check(locked is not None, f"{name}: no lock before the step")
        await run.wait_until(1.6e-6)
        band = int(dut.band.value)
        dut._log.info("%s: band %d fine %d at the step", name, band, int(dut.fine.value))
        await run.wait_until(3.5e-6)
        drops = [time for time, value in monitor.changes["locked"] if value == 0 and time > 1.6e-6]
        restarts = [time for time, value in monitor.changes["inj_en"] if value == 0 and time > 1.6e-6]
        back = back_in_dither(run.plant.compares, 1.6e-6, DITHER_S)
        halves = [length for time, length in run.plant.half_periods if 1.6e-6 <= time < 3.45e-6]
        shortest = 100 * min(halves) / (new_period / 16)
        failures.check(not drops and not restarts, f"{name}: lock dropped or band search ran again")
        failures.check(back is not None, f"{name}: the phase error did not come back inside the dither")
        failures.check(int(dut.band.value) == band + band_moves,
                       f"{name}: band {int(dut.band.value)} after the step, expected {band + band_moves}")
        failures.check(shortest >= 40, f"{name}: a CKOUT half-period of {shortest:.1f}%")
        failures.check(not monitor.changes["band_fail"], f"{name}: band_fail moved")
        if back is not None:
            dut._log.info("%s: followed in lock in band %d, back in the dither %.0f ns after it, shortest "
                          "half-period %.1f%%", name, int(dut.band.value), (back - 1.6e-6) * 1e9, shortest)
        monitor.stop()
        run.stop()
    failures.finish()


@cocotb.test()
async def large_frequency_steps_drop_lock(dut):
    """Reference steps inside the range that no re-acquisition can follow, 400 to 300 MHz and a period
    7% shorter at 350 MHz: lock drops, band search runs again and lock returns within 2 us of the step."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    for name, period, new_period in (("400 to 300 MHz", 1 / 400e6, 1 / 300e6),
                                     ("7% shorter at 350 MHz", 1 / 350e6, 0.93 / 350e6)):
        reference = Reference(period)
        reference.period_change(1.6e-6, new_period)
        run = Run(dut, tables, reference)
        await run.start(1.6e-6 + LOCK_LIMIT_S + 0.1e-6)
        monitor = Monitor(run, ["locked", "band"])
        locked = await run.wait_value(dut.locked, 1, 1.6e-6)
        failures.check(locked is not None, f"{name}: no lock before the step")
        await run.wait_until(1.6e-6 + LOCK_LIMIT_S)
        drops = [time for time, value in monitor.changes["locked"] if value == 0 and time > 1.6e-6]
        searched = [time for time, _ in monitor.changes["band"] if time > 1.6e-6]
        relocked = drops and monitor.first("locked", 1, drops[0]) is not None
        outcomes = {}
        for time, outcome, _ in run.plant.windows:
            if time > 1.6e-6 + 1e-6:
                outcomes[outcome] = outcomes.get(outcome, 0) + 1
        failures.check(bool(drops), f"{name}: lock held through the step, windows after 1 us {outcomes}")
        failures.check(len(searched) >= 3, f"{name}: band search did not run again")
        failures.check(bool(relocked), f"{name}: no lock within 2 us of the step")
        monitor.stop()
        run.stop()
    failures.finish()


# (p) lasting supply steps in lock

SUPPLY_STEPS_MV = (-0.5, -1, -2, -5, -10, 1, 5)
SUPPLY_AT_S = 2.5e-6
SUPPLY_AFTER_S = 1.5e-6
DITHER_S = 1e-12


@cocotb.test()
async def supply_steps_followed_in_lock(dut):
    """vdd steps of -10 to +5 mV, reached in 1 ns in lock at 300 and 400 MHz: lock stays, band
    search does not run again, the phase error comes back inside the dither, and no CKOUT
    half-period is under 40% of the nominal."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    results = []
    for frequency in (300e6, 400e6):
        period = 1 / frequency
        for millivolts in SUPPLY_STEPS_MV:
            supply = Supply.step(SUPPLY_AT_S, millivolts * 1e-3)
            run = Run(dut, tables, Reference(period), supply=supply)
            await run.start(SUPPLY_AT_S + SUPPLY_AFTER_S)
            locked = await run.wait_value(dut.locked, 1, SUPPLY_AT_S)
            name = f"{frequency * 1e-6:.0f} MHz, {millivolts:+g} mV"
            failures.check(locked is not None, f"{name}: no lock before the step")
            monitor = Monitor(run, ["locked", "inj_en", "fine"])
            await run.wait_until(SUPPLY_AT_S)
            code = int(dut.fine.value)
            await run.wait_until(SUPPLY_AT_S + SUPPLY_AFTER_S - 10e-9)
            drops = [time for time, value in monitor.changes["locked"] if value == 0]
            restarts = [time for time, value in monitor.changes["inj_en"] if value == 0]
            back = back_in_dither(run.plant.compares, SUPPLY_AT_S, DITHER_S)
            end = SUPPLY_AT_S + SUPPLY_AFTER_S - 20e-9
            halves = [length for time, length in run.plant.half_periods if SUPPLY_AT_S <= time < end]
            shortest = 100 * min(halves) / (period / 16)
            failures.check(not drops, f"{name}: lock dropped at {[f'{time * 1e6:.3f}' for time in drops]} us")
            failures.check(not restarts, f"{name}: injection restarted, band search again")
            failures.check(back is not None, f"{name}: the phase error did not come back inside the dither")
            failures.check(shortest >= 40, f"{name}: a CKOUT half-period of {shortest:.1f}%")
            results.append(f"{name}: code {code} to {int(dut.fine.value)}, back in "
                           + ("none" if back is None else f"{(back - SUPPLY_AT_S) * 1e9:.0f} ns")
                           + f", shortest half-period {shortest:.1f}%")
            monitor.stop()
            run.stop()
    dut._log.info("supply steps: %s", "; ".join(results))
    failures.finish()


# (m) cold lock with the lock code at the far ends of band search's residual

FAR_SCALES = [1 + 0.005 * step for step in range(-7, 8)]


async def search_start(dut, tables, period):
    """Band and fine code at which band search starts injection, or None without an enable."""
    run = Run(dut, tables, Reference(period))
    await run.start(1.2e-6)
    enabled = await run.wait_value(dut.inj_en, 1, 1.1e-6)

    # The accumulator takes the search's code at the enable and shows it half a period later
    await run.wait_until((enabled or 1.1e-6) + period)
    codes = (int(dut.band.value), int(dut.fine.value))
    run.stop()
    return codes if enabled is not None else None


def residual(tables, period, found):
    band, fine = found
    target = lock_code(tables, band, period)
    return None if target is None else target - fine


async def far_ends(dut, base, period):
    """For each side (+1 above the start code, -1 below), the ring scale whose search start leaves the
    lock code furthest from the start, from a sweep over FAR_SCALES refined to a fifth of its step
    around the furthest point."""
    async def try_scale(factor):
        tables = scaled_tables(base, factor)
        start = await search_start(dut, tables, period)
        if start is None or (distance := residual(tables, period, start)) is None:
            return None
        return factor, distance, start

    found = [result for factor in FAR_SCALES if (result := await try_scale(factor)) is not None]
    step = FAR_SCALES[1] - FAR_SCALES[0]
    chosen = {}
    for pick in (1, -1):
        if not found:
            chosen[pick] = None
            continue
        best = max(found, key=lambda result: pick * result[1])
        centre = best[0]
        for fifth in range(1, 5):
            for factor in (centre - fifth * step / 5, centre + fifth * step / 5):
                result = await try_scale(factor)
                if result is not None and pick * result[1] > pick * best[1]:
                    best = result
        chosen[pick] = best
    return chosen


@cocotb.test()
async def cold_lock_far_ends_every_corner(dut):
    """300 MHz, with the lock code at each far end of what band search leaves, at every corner's tables.

    The ring's delays are scaled by up to 4% so that at 300 MHz the search lands with the lock code
    as far from its start code as the top two fine bits and the count's error allow, on each side.
    """
    failures = Failures(dut)
    period = 1 / 300e6
    slowest = 0.0
    for corner in CORNERS:
        base = corner_tables(corner)
        ends = await far_ends(dut, base, period)
        for pick, side in ((1, "above"), (-1, "below")):
            chosen = ends[pick]
            failures.check(chosen is not None, f"{corner} {side}: no search start found")
            if chosen is None:
                continue
            factor, distance, (band, fine) = chosen
            failures.check(pick * distance >= 64,
                           f"{corner} {side}: the furthest lock code found is only {distance} LSB from the start")
            tables = scaled_tables(base, factor)
            run = Run(dut, tables, Reference(period))
            await run.start(LOCK_LIMIT_S + 0.1e-6)
            enabled = await run.wait_value(dut.inj_en, 1, LOCK_LIMIT_S)
            locked = await run.wait_value(dut.locked, 1, LOCK_LIMIT_S)
            failures.check(locked is not None, f"{corner} {side}: no lock within 2 us (scale {factor:.4f}, "
                                               f"band {band}, start {fine}, lock code {fine + distance})")
            slowest = max(slowest, locked if locked is not None else math.inf)
            dut._log.info("%s, lock code %+d LSB from the start (scale %.4f, band %d, start %d): enable %s us, "
                          "lock %s us", corner, distance, factor, band, fine,
                          "none" if enabled is None else f"{enabled * 1e6:.3f}",
                          "none" if locked is None else f"{locked * 1e6:.3f}")
            run.stop()
    dut._log.info("slowest far-end cold lock %.3f us", slowest * 1e6)
    failures.finish()


# (n) a reference that returns across the watchdog's firing

LEGAL_STATES = (0, 1, 2, 3, 4)
QUIET_STOP_PERIODS = 9


@cocotb.test()
async def return_across_watchdog_firing(dut):
    """REFB stopped low and high for 16 down to 6 DIV8 periods, so it returns after, as and before the
    watchdog fires. seq stays in legal states, the code moves by at most one LSB from the stop to 16
    reference periods after the return, and the loop is locked in RUN again within 1 us of the return.
    A stop too short for the watchdog can leave div8sel's count off the reference, and the lost lock
    then restarts injection with the codes held, which takes longer than a relock after a loss."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    period = 1 / 350e6
    lengths = range(16, 5, -1)
    for level in (0, 1):
        stops, spacings, at = [], [], 1.5e-6
        for length in lengths:
            stops.append((stop_time(period, level, at), length * period, level))
            spacings.append(1.2e-6 if length > QUIET_STOP_PERIODS else 1.5e-6)
            at += spacings[-1]
        run, _ = await locked_run(dut, tables, period, stops, until_s=at)
        states = set()

        async def watch_state():
            while True:
                await dut.sequencer.state.value_change
                await ReadOnly()
                value = dut.sequencer.state.value
                states.add(int(value) if value.is_resolvable else -1)

        watcher = cocotb.start_soon(watch_state())
        monitor = Monitor(run, ["fine", "ref_lost", "locked"])
        locked = await run.wait_value(dut.locked, 1, stops[0][0])
        failures.check(locked is not None, f"level {level}: not locked before the first stop")
        for (at, duration, _), length, spacing in zip(stops, lengths, spacings):
            await run.wait_until(at)
            code = int(dut.fine.value)
            back = at + duration
            await run.wait_until(back + 16 * period)
            moved = [value for time, value in monitor.changes["fine"] if at <= time <= back + 16 * period]
            worst = max((abs(value - code) for value in moved), default=0)
            lost = monitor.first("ref_lost", 1, at)
            fired = lost is not None and lost < back + 16 * period
            await run.wait_until(at + spacing - 20e-9)
            state = int(dut.sequencer.state.value)
            dropped = monitor.first("locked", 0, at)
            again = None if dropped is None else monitor.first("locked", 1, dropped)
            relock = 0.0 if dropped is None or dropped > at + spacing else (
                None if again is None else max(again - back, 0.0))
            failures.check(worst <= 1, f"level {level}, {length} periods: code moved {worst} LSB through the loss")
            failures.check(state == 3 and int(dut.locked.value) == 1,
                           f"level {level}, {length} periods: state {state}, locked {int(dut.locked.value)} "
                           f"{(spacing - duration) * 1e6:.1f} us after the return")
            failures.check(relock is not None and relock <= 1e-6,
                           f"level {level}, {length} periods: relock {relock} s after the return")
            dut._log.info("level %d, stop of %d DIV8 periods: watchdog %s, code moved %d LSB, state %d, "
                          "locked again %s us after the return", level, length, "fired" if fired else "quiet",
                          worst, state, "none" if relock is None else f"{relock * 1e6:.2f}")
        illegal = sorted(value for value in states if value not in LEGAL_STATES)
        failures.check(not illegal, f"level {level}: seq took states {illegal}")
        watcher.cancel()
        monitor.stop()
        run.stop()
    failures.finish()


# (o) band changes at the rails through a drift and back

@cocotb.test()
async def rail_band_changes_through_drift_and_back(dut):
    """A slow drift takes the code to band 7's fast rail: the band moves to 6 with the band step's
    fine code, whose error against band 6's own step the loop takes up, and lock stays. The reference
    holds still for 4 us, then drifts back until the code reaches band 6's slow rail, and the band
    moves back to 7. Band search runs once, lock is flagged once and never falls, and no CKOUT
    half-period is under 40% of the nominal."""
    failures = Failures(dut)
    tables = overlap_tables(0.10)
    start = period_for(tables, 7, 150)
    fast_end = period_for(tables, 7, 0) * (1 - 0.003)
    slow_end = period_for(tables, 6, FINE_TOP) * (1 + 0.003)
    lsb = (period_for(tables, 7, FINE_TOP) - period_for(tables, 7, 0)) / FINE_TOP
    step = 0.12 * lsb
    reference = Reference(start)
    at, period = 2e-6, start
    while period > fast_end:
        period -= step
        reference.period_change(at, period)
        at += 10e-9
    turned = at + 4e-6
    at = turned
    while period < slow_end:
        period += step
        reference.period_change(at, period)
        at += 10e-9
    end = at + 2e-6
    run = Run(dut, tables, reference)
    await run.start(end)
    monitor = Monitor(run, ["locked", "inj_en", "band", "band_fail"])
    locked = await run.wait_value(dut.locked, 1, 2e-6)
    failures.check(locked is not None, "no lock before the drift")
    await run.wait_until(end - 10e-9)
    locks = [time for time, value in monitor.changes["locked"] if value == 1]
    drops = [time for time, value in monitor.changes["locked"] if value == 0]
    enables = [time for time, value in monitor.changes["inj_en"] if value == 1]
    bands = [value for time, value in monitor.changes["band"] if time > 2e-6]
    halves = [length for time, length in run.plant.half_periods if 2e-6 <= time < end - 20e-9]
    shortest = 100 * min(halves) / (start / 16)
    back = back_in_dither(run.plant.compares, end - 1e-6, DITHER_S)
    failures.check(not monitor.changes["band_fail"], "band_fail moved")
    failures.check(len(enables) == 1, f"inj_en rose {len(enables)} times, expected one start")
    failures.check(len(locks) == 1 and not drops, f"lock came {len(locks)} times and dropped {len(drops)} times")
    failures.check(bands == [6, 7], f"bands {bands} after the drift began, expected 6 and then 7")
    failures.check(shortest >= 40, f"a CKOUT half-period of {shortest:.1f}%")
    failures.check(back is not None and int(dut.locked.value) == 1, "not locked inside the dither at the end")
    dut._log.info("band changes to %s at %s us, band step %d LSB, shortest half-period %.1f%%", bands,
                  [f"{time * 1e6:.2f}" for time, value in monitor.changes["band"] if time > 2e-6],
                  int(dut.search_unit.band_step.value), shortest)
    monitor.stop()
    run.stop()
    failures.finish()


# (q) the band step that band search measures

@cocotb.test()
async def band_step_from_counts(dut):
    """At every corner's tables and references across the range, band search's band step lies within
    15% of the band step that the tables give between the found band and its slower neighbour (band
    14 and 15 for band 15): the fine code of the faster band with the period of the slower band's
    fine 0. A count is good to one ring cycle of the 12 to 21 by which the two bands' fine-0 counts
    differ, and a count goes as the inverse of the period, which reads the step 2 to 5% long (both
    from the committed tables at the case's nine points, an estimate)."""
    failures = Failures(dut)
    found = []
    for corner in CORNERS:
        tables = corner_tables(corner)
        for frequency in (300e6, 350e6, 400e6):
            period = 1 / frequency
            run = Run(dut, tables, Reference(period))
            await run.start(1.2e-6)
            enabled = await run.wait_value(dut.inj_en, 1, 1.1e-6)
            band = int(dut.search_unit.band.value)
            step, valid = int(dut.search_unit.band_step.value), int(dut.search_unit.band_step_valid.value)
            faster = min(band, tables.bands - 2)
            expected = lock_code(tables, faster, 8 * ring_period(tables, faster + 1, 0))
            name = f"{corner} {frequency / 1e6:.0f} MHz"
            failures.check(enabled is not None and valid == 1, f"{name}: no valid band step after the search")
            failures.check(expected is not None and abs(step - expected) <= 0.15 * expected,
                           f"{name}: band step {step} LSB in band {band}, the tables give {expected}")
            found.append(f"{name}: band {band}, step {step} against {expected}")
            run.stop()
    dut._log.info("band steps: %s", "; ".join(found))
    failures.finish()


# (r) the start's codes on the line before inj_en rises

def changes_between(monitor, names, after_s, until_s):
    return [(name, time, value) for name in names for time, value in monitor.changes[name] if after_s < time <= until_s]


@cocotb.test()
async def codes_on_the_line_before_the_enable(dut):
    """inj_en rises on a REFB rise, and band and fine hold the start's codes from the REFB fall
    before that rise until one REFB period after it, when the first window can come at the
    earliest: a host start from IDLE with both overrides at 400 MHz, a start after band search at
    300 MHz, and the restart after a reference stopped low in lock."""
    failures = Failures(dut)
    tables, _ = bench_tables()
    starts = []
    period = 1 / 400e6
    band, code = best_band(tables, period)
    band = band - 1 if band == 8 else band
    run = Run(dut, tables, Reference(period))
    await run.start(3e-6)
    monitor = Monitor(run, ["band", "fine", "inj_en"])
    await run.skip_search(band, 100)
    starts.append(("host start from IDLE", run, monitor, period, await run.wait_value(dut.inj_en, 1, 1e-6)))
    await run.wait_until(run.time_s() + 2 * period)
    monitor.stop()
    run.stop()

    period = 1 / 300e6
    run = Run(dut, tables, Reference(period))
    await run.start(4e-6)
    monitor = Monitor(run, ["band", "fine", "inj_en"])
    starts.append(("start after band search", run, monitor, period, await run.wait_value(dut.inj_en, 1, 3e-6)))
    await run.wait_until(run.time_s() + 2 * period)
    monitor.stop()
    run.stop()

    period = 1 / 330e6
    at_s = stop_time(period, 0, 1.5e-6)
    run, _ = await locked_run(dut, tables, period, [(at_s, 1e-6, 0)], until_s=3.5e-6)
    monitor = Monitor(run, ["band", "fine", "inj_en"])
    await run.wait_value(dut.ref_lost, 1, at_s + 100e-9)
    starts.append(("restart after a reference stop", run, monitor, period,
                   await run.wait_value(dut.inj_en, 1, at_s + 1.5e-6)))
    await run.wait_until(run.time_s() + 2 * period)
    monitor.stop()
    run.stop()

    for text, run, monitor, period, enabled in starts:
        failures.check(enabled is not None, f"{text}: inj_en did not rise")
        if enabled is None:
            continue
        on_rise = any(abs(rise - enabled) <= 2e-12 for rise in run.plant.refb_rises)
        failures.check(on_rise, f"{text}: inj_en rose at {enabled * 1e9:.4f} ns, not on a REFB rise")
        moved = changes_between(monitor, ("band", "fine"), enabled - period / 2 + 2e-12, enabled + period)
        failures.check(not moved, f"{text}: codes moved within a period of inj_en's rise at {enabled * 1e9:.4f} ns: "
                                  + ", ".join(f"{name} {value} at {time * 1e9:.4f} ns" for name, time, value in moved))
        dut._log.info("%s: inj_en at %.4f ns, band %s, fine %s", text, enabled * 1e9,
                      monitor.value_at("band", enabled), monitor.value_at("fine", enabled))
    failures.finish()
