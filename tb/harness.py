"""cocotb glue between mdll_ctrl and the edge-by-edge plant."""

import heapq

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

INPUTS = ("refb", "div8", "cnt", "early", "injecting")


class CodeError(Exception):
    """mdll_ctrl drove an unknown value onto a code or onto inj_en."""


def now_ps():
    return int(get_sim_time("ps"))


_code_handles = {}


def copy_codes(dut, plant):
    # The handles are looked up once, because this runs after every plant event.
    handles = _code_handles.get(id(dut))
    if handles is None:
        handles = _code_handles[id(dut)] = (dut.band, dut.fine, dut.inj_en)
    band, fine, inj_en = handles
    try:
        plant.band, plant.fine, plant.inj_en = int(band.value), int(fine.value), int(inj_en.value)
    except ValueError:
        raise CodeError(f"unknown code at {now_ps()} ps: band {band.value} fine {fine.value} "
                        f"inj_en {inj_en.value}") from None


# cnt is read only by band_search's flip-flops on REFB's rise (tests/test_harness_cnt.py holds the
# RTL to that), so its changes between two other inputs' events reach mdll_ctrl together with the
# next of them, written first. That value is the one that the flip-flops would have sampled, and
# about two thirds of the plant's events then need no step of the simulator.
DEFERRED = ("cnt", "early")


async def run_plant(dut, plant, until_s, lags=None):
    """Drive the plant's REFB, DIV8, cnt, early and injecting into dut until until_s.

    Plant time 0 is the simulation time at the call. The plant reads band, fine and inj_en back
    after every event. Two events inside the same picosecond are applied one picosecond apart,
    because a written value cannot follow the read-only phase of its own time step. lags delays
    named inputs, for example DIV8 behind cnt as the count flip-flops' clock-to-output would.
    An input in DEFERRED is written with the next event of another input, at that event's time;
    every other event keeps the time that it would have with each event applied alone.
    """
    lags = lags or {}
    origin_ps = now_ps()
    until_ps = origin_ps + round(until_s * 1e12)
    pending = []
    order = 0
    latest_ps = -1
    applied_ps = now_ps()
    deferred = {}
    await ReadOnly()
    copy_codes(dut, plant)
    while True:
        # Fetch until no later plant event can come before the earliest one held
        while not pending or pending[0][0] > latest_ps:
            time_s, name, value = plant.next_event()
            latest_ps = origin_ps + round(time_s * 1e12)
            heapq.heappush(pending, (latest_ps + round(lags.get(name, 0.0) * 1e12), order, name, value))
            order += 1

        at_ps, _, name, value = heapq.heappop(pending)
        at_ps = max(at_ps, applied_ps + 1)
        if at_ps > until_ps:
            if deferred:
                if applied_ps > now_ps():
                    await Timer(applied_ps - now_ps(), unit="ps")
                for held, level in deferred.items():
                    getattr(dut, held).value = level
            return
        applied_ps = at_ps
        if name in DEFERRED:
            deferred[name] = value
            continue
        await Timer(at_ps - now_ps(), unit="ps")
        for held, level in deferred.items():
            getattr(dut, held).value = level
        deferred.clear()
        getattr(dut, name).value = value
        await ReadOnly()
        copy_codes(dut, plant)


async def write_register(dut, address, data):
    """One write on the register port, set up on REFB's falling edge and taken on the rise."""
    await FallingEdge(dut.refb)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await RisingEdge(dut.refb)
    await FallingEdge(dut.refb)
    dut.reg_we.value = 0


async def read_register(dut, address):
    dut.reg_addr.value = address
    await ReadOnly()
    value = int(dut.reg_rdata.value)
    await Timer(1, unit="ps")
    return value


def start_inputs(dut):
    """Quiet levels on every input of mdll_ctrl, with reset asserted."""
    dut.rst_n.value = 0
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0


def launch(dut, plant, until_s, lags=None):
    return cocotb.start_soon(run_plant(dut, plant, until_s, lags))


# loop_top, the transistor loop bench's wrapper, with its one input and one output vector

class LoopInputs:
    """loop_top's input vector, bit 10 (refb) down to bit 0 (acquire)."""

    ORDER = (("refb", 10), ("early", 9), ("rst_n", 8), ("div8", 7), ("injecting", 6), ("cnt", 2),
             ("enable", 1), ("acquire", 0))

    def __init__(self, dut):
        self.dut = dut
        self.bits = {name: 0 for name, _ in self.ORDER}

    def set(self, **values):
        self.bits.update(values)
        self.dut.from_spice.value = sum(self.bits[name] << shift for name, shift in self.ORDER)


def loop_outputs(dut):
    """loop_top's output vector by name; an unknown bit is a CodeError."""
    value = dut.to_spice.value
    if not value.is_resolvable:
        raise CodeError(f"unknown loop_top output at {now_ps()} ps: {value}")
    word = int(value)
    return {"fine": word >> 9, "band": (word >> 5) & 0xF, "inj_en": (word >> 4) & 1, "locked": (word >> 3) & 1,
            "band_fail": (word >> 2) & 1, "ref_lost": (word >> 1) & 1, "tracking": word & 1}
