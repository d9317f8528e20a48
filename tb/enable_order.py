"""The order in which mdll_ctrl's enable puts its codes on the line, for the enable sweep of the
loop bench (benches/enable_sweep.py).

mdll_ctrl runs in Icarus from reset with the edge-by-edge plant on a corner's model tables. Each
start of ENABLE_ORDER_STARTS (JSON: name, kind "override" or "search", reference_hz, and for an
override the band and fine code written) ends at inj_en's rise. The result, written to
ENABLE_ORDER_RESULTS, gives for each start the codes held before and after the enable and, for
band and fine alike, the REFB edge at which the codes of the first window reached the line, in REFB
half periods from the rise that raised inj_en (negative before it).
"""

import json
import os

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from harness import launch, now_ps, start_inputs, write_register
from plants import Reference, corner_tables, make_plant

RESET_RELEASE_NS = 5
CONTROL = 0
BAND_OVERRIDE = 1
FINE_LOW = 2
FINE_HIGH = 3
# control: the reset acquisition step field, K = 4, search skipped, then run
CONTROL_SKIP = (2 << 6) | (4 << 3) | 0b010
# band search takes about 260 reference cycles after qualification
ENABLE_WITHIN_CYCLES = 400
# The codes of the first window are those held this many REFB periods after inj_en's rise. The
# accumulator holds them until the logic has seen div8sel's injecting flag, two REFB rises after
# the first window.
SETTLED_PERIODS = 1.5
# The harness applies the plant's edges on whole picoseconds, and two in one picosecond a
# picosecond apart, so a change on an edge reads up to this far from it.
EDGE_TOLERANCE_S = 3e-12


class Changes:
    """Every change of band, fine and inj_en, in plant time."""

    def __init__(self, dut, origin_ps):
        self.dut = dut
        self.origin_ps = origin_ps
        self.seen = {name: [] for name in ("band", "fine", "inj_en")}
        self.tasks = [cocotb.start_soon(self._watch(name)) for name in self.seen]

    async def _watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await signal.value_change
            await ReadOnly()
            if signal.value.is_resolvable:
                self.seen[name].append(((now_ps() - self.origin_ps) * 1e-12, int(signal.value)))

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def value_at(self, name, time_s, initial):
        value = initial
        for time, seen in self.seen[name]:
            if time > time_s:
                break
            value = seen
        return value

    def last_change(self, name, until_s):
        changes = [time for time, _ in self.seen[name] if time <= until_s]
        return changes[-1] if changes else None


async def one_start(dut, tables, start):
    period = 1 / start["reference_hz"]
    plant = make_plant(tables, Reference(period, start_s=1e-9))
    start_inputs(dut)
    await Timer(1, unit="ns")
    origin_ps = now_ps()
    initial = {"band": plant.band, "fine": plant.fine}
    changes = Changes(dut, origin_ps)
    until_s = 2e-9 + (ENABLE_WITHIN_CYCLES + 4) * period
    task = launch(dut, plant, until_s)
    await Timer(RESET_RELEASE_NS, unit="ns")
    dut.rst_n.value = 1
    if start["kind"] == "override":
        for _ in range(3):
            await RisingEdge(dut.refb)
        await write_register(dut, CONTROL, CONTROL_SKIP)
        await write_register(dut, BAND_OVERRIDE, 0x80 | start["band"])
        await write_register(dut, FINE_LOW, start["fine"] & 0xFF)
        await write_register(dut, FINE_HIGH, 0x80 | (start["fine"] >> 8))
        await write_register(dut, CONTROL, CONTROL_SKIP | 1)
    while not changes.seen["inj_en"] and now_ps() - origin_ps < (until_s - 4 * period) * 1e12:
        await First(dut.inj_en.value_change, Timer(round(period * 1e12), unit="ps"))
        await ReadOnly()
        await Timer(1, unit="ps")
    if not changes.seen["inj_en"]:
        task.cancel()
        changes.stop()
        raise AssertionError(f"{start['name']}: inj_en did not rise")
    enabled = changes.seen["inj_en"][0][0]
    await Timer(round((SETTLED_PERIODS + 0.5) * period * 1e12), unit="ps")
    task.cancel()
    changes.stop()
    settled = enabled + SETTLED_PERIODS * period
    rises = [time for time in plant.refb_rises if abs(time - enabled) <= EDGE_TOLERANCE_S]
    if not rises:
        raise AssertionError(f"{start['name']}: inj_en rose at {enabled * 1e12:.1f} ps, not on a REFB rise")
    found = {"name": start["name"], "kind": start["kind"], "reference_hz": start["reference_hz"],
             "enabled_s": enabled}
    for name in ("band", "fine"):
        changed = changes.last_change(name, settled)
        entry = {"before": changes.value_at(name, (changed or 0.0) - 1e-12, initial[name]),
                 "after": changes.value_at(name, settled, initial[name])}
        if changed is None:
            entry["halves"] = None
        else:
            halves = round((changed - enabled) / (period / 2))
            if abs(changed - enabled - halves * period / 2) > EDGE_TOLERANCE_S:
                raise AssertionError(f"{start['name']}: {name} changed at {changed * 1e12:.1f} ps, not on a REFB edge")
            entry["halves"] = halves
        found[name] = entry
    return found


@cocotb.test()
async def enable_order(dut):
    tables = corner_tables(os.environ["ENABLE_ORDER_CORNER"])
    starts = json.loads(os.environ["ENABLE_ORDER_STARTS"])
    results = [await one_start(dut, tables, start) for start in starts]
    with open(os.environ["ENABLE_ORDER_RESULTS"], "w") as handle:
        json.dump(results, handle, indent=1)
