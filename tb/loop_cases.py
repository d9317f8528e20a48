"""cocotb case of the transistor loop bench: loop_top in Icarus closed around the fitted plant."""

import heapq
import json
import os
import pathlib
import sys

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, Timer

ROOT = pathlib.Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "tb"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

from harness import LoopInputs, loop_outputs, now_ps  # noqa: E402
from model.plant import Plant  # noqa: E402
from model.reference import Reference  # noqa: E402
from model.supply import Supply  # noqa: E402
from model.tables import Tables  # noqa: E402


def schedule_events(schedule):
    """Reset release, enable and the acquire windows as (time_s, name, value), in time order."""
    events = [(schedule["reset_release_s"], "rst_n", 1), (schedule["enable_s"], "enable", 1)]
    for on, off in schedule["acquire_s"]:
        events += [(on, "acquire", 1), (off, "acquire", 0)]
    return sorted(events)


@cocotb.test()
async def loop_schedule(dut):
    """The bench's schedule on the plant: reference rises, preset codes, enable and acquire windows."""
    schedule = json.loads(pathlib.Path(os.environ["LOOP_SCHEDULE"]).read_text())
    tables = Tables.load(os.environ["MODEL_TABLES"])
    rises = np.asarray(schedule["rises_s"], dtype=float)
    supply = Supply(schedule["supply"]) if schedule.get("supply") else None
    plant = Plant(tables, Reference.from_rises(rises), band=schedule["band"], fine=schedule["preset"],
                  start_s=schedule["ring_start_s"], supply=supply)
    inputs = LoopInputs(dut)
    inputs.set()

    # Plant events and the schedule's own inputs go through one queue in time order. Two events
    # inside the same picosecond are applied one picosecond apart, because a written value cannot
    # follow the read-only phase of its own time step.
    origin_ps = now_ps()
    until_ps = origin_ps + round(schedule["stop_s"] * 1e12)
    pending, order = [], 0
    for time_s, name, value in schedule_events(schedule):
        heapq.heappush(pending, (origin_ps + round(time_s * 1e12), order, name, value))
        order += 1
    latest_ps = -1
    codes, tracking, locked = [], [], []
    await ReadOnly()
    while True:
        while not pending or pending[0][0] > latest_ps:
            time_s, name, value = plant.next_event()
            latest_ps = origin_ps + round(time_s * 1e12)
            heapq.heappush(pending, (latest_ps, order, name, value))
            order += 1

        at_ps, _, name, value = heapq.heappop(pending)
        at_ps = max(at_ps, now_ps() + 1)
        if at_ps > until_ps:
            break
        await Timer(at_ps - now_ps(), unit="ps")
        inputs.set(**{name: value})
        await ReadOnly()
        found = loop_outputs(dut)
        plant.band, plant.fine, plant.inj_en = found["band"], found["fine"], found["inj_en"]
        if name == "refb" and value:
            codes.append(found["fine"])
            tracking.append(found["tracking"])
            locked.append(found["locked"])

    compares = dict(plant.compares)
    decisions = dict(plant.decisions)
    result = {
        "refb_rises_s": list(plant.refb_rises),
        "errors_s": [compares.get(rise) for rise in plant.refb_rises],
        "decisions": [decisions.get(rise) for rise in plant.refb_rises],
        "codes": codes,
        "tracking": tracking,
        "locked": locked,
        "ckout_edges": plant.ckout_edges,
    }
    pathlib.Path(os.environ["LOOP_RESULTS"]).write_text(json.dumps(result))
