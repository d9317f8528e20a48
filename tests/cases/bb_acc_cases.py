"""cocotb cases for rtl/bb_acc.sv, run by tests/test_bb_acc.py."""

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.compare import Accumulator

PERIOD_PS = 2500
DECIDE_PS = 300
F = 9
FRACTION = 7
CODE_MAX = (1 << F) - 1
RESET_CODE = 1 << (F - 1)


class Harness:
    """Drives bb_acc one reference cycle at a time, as the detector and the registers would.

    Expected code lists are indexed by rising edge, counted from the restart edge as edge 0.
    The decision made at edge i shows in the code that the line holds at edge i + 2.
    """

    def __init__(self, dut):
        self.dut = dut
        self.clock = None

    async def start(self, preset=100, k=4, first_shift=0):
        dut = self.dut
        # leave a read-only phase that flags() may have entered
        await Timer(1, unit="ps")
        dut.rst_n.value = 0
        dut.enable.value = 0
        dut.hold.value = 0
        dut.acquire.value = 0
        dut.first_shift.value = first_shift
        dut.early.value = 0
        dut.k.value = k
        dut.preset.value = preset
        dut.jump.value = 0
        dut.jump_code.value = 0
        if self.clock is None:
            self.clock = Clock(dut.clk, PERIOD_PS, unit="ps")
            self.clock.start(start_high=False)
        await Timer(3 * PERIOD_PS, unit="ps")
        await RisingEdge(dut.clk)
        await Timer(DECIDE_PS, unit="ps")
        dut.rst_n.value = 1
        for _ in range(3):
            await self.step(0)

    async def step(self, early, **inputs):
        """Wait for the next rising edge and return the code that the line holds at it.

        `early` is the decision of that edge, set a little after it as the detector would.
        Other inputs change at the same moment, so they are first sampled at the next edge.
        """
        dut = self.dut
        await RisingEdge(dut.clk)
        seen = int(dut.fine.value)
        await Timer(DECIDE_PS, unit="ps")
        dut.early.value = early
        for name, value in inputs.items():
            getattr(dut, name).value = value
        return seen

    async def run(self, decisions):
        return [await self.step(early) for early in decisions]

    async def restart(self):
        """Raise enable, so that the next rising edge is the restart edge."""
        await self.step(0, enable=1)

    async def flags(self):
        await ReadOnly()
        return int(self.dut.tracking.value), int(self.dut.rail.value)


def steps_between(values):
    return [after - before for before, after in zip(values, values[1:])]


def change_edges(codes):
    return [index + 1 for index, step in enumerate(steps_between(codes)) if step]


# Reset and unknown outputs

def known(signal):
    return signal.value.is_resolvable


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.hold.value = 0
    dut.acquire.value = 0
    dut.first_shift.value = 4
    dut.k.value = 4
    dut.preset.value = 300
    dut.jump.value = 0
    dut.jump_code.value = 0
    await Timer(100, unit="ps")
    outputs = (dut.fine, dut.tracking, dut.rail)
    assert all(known(signal) for signal in outputs), "unknown output in reset before any clock"
    assert int(dut.fine.value) == RESET_CODE

    # Early is left undriven while enable is low and must not reach the outputs.
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    for _ in range(4):
        await FallingEdge(dut.clk)
        assert all(known(signal) for signal in outputs), "unknown output in reset"
    dut.rst_n.value = 1
    for _ in range(8):
        await FallingEdge(dut.clk)
        await Timer(100, unit="ps")
        assert all(known(signal) for signal in outputs), "unknown output after reset"
    assert int(dut.fine.value) == 300

    rng = random.Random(7)
    dut.enable.value = 1
    for _ in range(64):
        await RisingEdge(dut.clk)
        await Timer(DECIDE_PS, unit="ps")
        dut.early.value = rng.randint(0, 1)
        dut.acquire.value = int(rng.random() < 0.1)
        dut.hold.value = int(rng.random() < 0.1)
        await FallingEdge(dut.clk)
        await Timer(100, unit="ps")
        assert all(known(signal) for signal in outputs), "unknown output while enabled"


# Latency and the dropped restart decision

@cocotb.test()
async def decision_reaches_code_in_two_cycles(dut):
    harness = Harness(dut)
    await harness.start(preset=100)
    await harness.restart()

    # The rise decided at edge 1 must reach the line on the falling edge after edge 2.
    codes = await harness.run([0, 1, 0])
    await Timer(PERIOD_PS // 2 - DECIDE_PS - 50, unit="ps")
    assert int(dut.fine.value) == 100, "code changed before the falling edge"
    await Timer(100, unit="ps")
    assert int(dut.fine.value) == 101, "code did not change on the falling edge"
    codes += await harness.run([0, 0])
    assert codes == [100, 100, 100, 101, 100], codes


@cocotb.test()
async def restart_decision_is_dropped(dut):
    harness = Harness(dut)
    await harness.start(preset=100)
    await harness.restart()

    # Early is high only at the restart edge, so only falls may show.
    codes = await harness.run([1, 0, 0, 0, 0, 0])
    assert codes == [100, 100, 100, 99, 98, 97], codes


# Acquisition, tracking and the fraction

@cocotb.test()
async def acquisition_steps_one_lsb(dut):
    harness = Harness(dut)
    await harness.start(preset=200)
    await harness.restart()
    codes = await harness.run([0] + [1] * 12)
    assert codes == [200, 200] + list(range(200, 211)), codes
    assert await harness.flags() == (0, 0)


@cocotb.test()
async def acquisition_halves_at_each_sign_change(dut):
    harness = Harness(dut)
    await harness.start(preset=200, first_shift=4)
    await harness.restart()

    # Three rises of 16, then each change of sign halves the step, so 8, 4, 2 and 1 follow.
    codes = await harness.run([0, 1, 1, 1, 0, 1, 0, 1])
    assert await harness.flags() == (0, 0)

    # The next change of sign comes at 1 LSB: it still moves a whole LSB, and tracking starts.
    codes += await harness.run([0, 0, 0])
    assert steps_between(codes[2:]) == [16, 16, 16, -8, 4, -2, 1, -1], codes
    assert (await harness.flags())[0] == 1


@cocotb.test()
async def acquire_restarts_the_first_step(dut):
    harness = Harness(dut)
    await harness.start(preset=300, first_shift=2)
    await harness.restart()

    # Steps of 4, 2 and 1 to tracking, then a few tracking rises inside the fraction.
    codes = await harness.run([0, 0, 1, 0, 1, 0, 1, 1])
    assert steps_between(codes[2:]) == [-4, 2, -1, 1, 0], codes
    assert (await harness.flags())[0] == 1

    # Acquire raised after edge 8 moves the decision of edge 8 by the first step again, and the
    # changes of sign under acquire halve it.
    codes.append(await harness.step(1, acquire=1))
    codes += await harness.run([1, 1, 0, 0, 1, 1, 1])
    assert steps_between(codes[9:]) == [4, 4, 4, -2, -2, 1], codes
    assert (await harness.flags())[0] == 0


@cocotb.test()
async def large_steps_stop_short_of_the_rails(dut):
    harness = Harness(dut)
    await harness.start(preset=20, first_shift=4)
    await harness.restart()

    # Each step is cut to stay off the rail, so only the last 1 LSB step reaches it.
    codes = await harness.run([0] * 8)
    assert codes == [20, 20, 20, 4, 2, 1, 0, 0], codes
    assert await harness.flags() == (0, 1)

    await harness.step(0, enable=0, preset=CODE_MAX - 20)
    await harness.run([0, 0])
    await harness.restart()
    codes = await harness.run([0] + [1] * 7)
    assert codes == [CODE_MAX - 20] * 3 + [CODE_MAX - 4, CODE_MAX - 2, CODE_MAX - 1, CODE_MAX, CODE_MAX], codes
    assert await harness.flags() == (0, 1)

    # A target a few LSB off the rail is reached without touching it.
    await harness.step(0, enable=0, preset=40)
    await harness.run([0, 0])
    await harness.restart()
    codes = await harness.run([0, 0, 0, 0, 1, 0, 1, 0, 1, 1, 1])
    assert codes[3:6] == [24, 8, 4] and min(codes) == 4, codes
    assert await harness.flags() == (1, 0)


async def decisions_to_first_tracking_step(harness, k, direction):
    """Acquire to a sign change, then count the decisions of one sign up to the first step."""
    toward, back = (1, 0) if direction > 0 else (0, 1)
    await harness.start(preset=256, k=k)
    await harness.restart()

    # Decisions 1 to 3 move back, decision 4 changes sign and still moves a whole LSB.
    codes = await harness.run([0, back, back, back] + [toward] * 3)
    assert codes == [256, 256, 256] + [256 - direction * n for n in (1, 2, 3, 2)], codes
    assert (await harness.flags())[0] == 1, "tracking did not start at the sign change"

    # Tracking decisions start at edge 5, and decision i shows at edge i + 2.
    codes += await harness.run([toward] * ((1 << k) + 8))
    first = change_edges(codes[6:])[0] + 6
    assert codes[first] == codes[6] + direction, codes
    return first - 2 - 5 + 1


@cocotb.test()
async def tracking_starts_at_one_half(dut):
    harness = Harness(dut)
    for k in (4, 5, 6, 7):
        # A rise from one half needs 2^(K-1) steps, a fall one more to go below the code.
        up = await decisions_to_first_tracking_step(harness, k, +1)
        assert up == 1 << (k - 1), f"K = {k}: {up} rising decisions to the first step"
        down = await decisions_to_first_tracking_step(harness, k, -1)
        assert down == (1 << (k - 1)) + 1, f"K = {k}: {down} falling decisions to the first step"


@cocotb.test()
async def tracking_steps_every_two_to_the_k(dut):
    harness = Harness(dut)
    k = 5
    await harness.start(preset=300, k=k)
    await harness.restart()
    # The run stays one decision short of re-acquisition.
    codes = await harness.run([0, 1, 1, 0] + [1] * ((1 << (k + 1)) + 3) + [0, 0])
    assert set(steps_between(codes[6:])) == {0, 1}, codes

    # Tracking rises start at edge 4, and the first of them shows at edge 6.
    changes = [edge for edge in change_edges(codes) if edge > 5]
    assert changes[0] - 2 - 4 + 1 == 1 << (k - 1), changes
    assert steps_between(changes) == [1 << k], changes
    assert (await harness.flags())[0] == 1


@cocotb.test()
async def k_below_four_is_four(dut):
    harness = Harness(dut)
    for k in (0, 3):
        await harness.start(preset=300, k=k)
        await harness.restart()
        codes = await harness.run([0, 1, 1, 0] + [1] * 35 + [0, 0])
        changes = [edge for edge in change_edges(codes) if edge > 5]
        assert steps_between(changes) == [16], (k, changes)
        assert (await harness.flags())[0] == 1, k

        # The 36th decision of one sign, 2^(4+1) + 4, re-acquires. A decision is added at the
        # edge after the one that run() gives it at.
        await harness.run([1] * 36)
        assert (await harness.flags())[0] == 1, k
        await harness.run([1])
        assert (await harness.flags())[0] == 0, k


# Saturation and rail

@cocotb.test()
async def code_saturates_at_both_rails(dut):
    harness = Harness(dut)
    await harness.start(preset=2)
    await harness.restart()
    codes = await harness.run([0] * 8)
    assert codes == [2, 2, 2, 1, 0, 0, 0, 0], codes
    assert await harness.flags() == (0, 1)

    # The first rise is a change of sign, so it moves a whole LSB and tracking starts.
    codes = await harness.run([1] * 4)
    assert codes == [0, 0, 1, 1], codes
    assert await harness.flags() == (1, 0)

    await harness.step(0, enable=0, preset=CODE_MAX - 2)
    await harness.run([0, 0])
    await harness.restart()
    codes = await harness.run([0] + [1] * 7)
    assert codes == [509, 509, 509, 510, 511, 511, 511, 511], codes
    assert await harness.flags() == (0, 1)

    # In tracking the accumulator clamps too, so the code never wraps to the other rail.
    codes = await harness.run([0] + [1] * 35)
    assert codes[2] == CODE_MAX - 1, codes
    assert min(codes) == CODE_MAX - 1 and codes[-1] == CODE_MAX, codes
    assert await harness.flags() == (1, 1)

    # A run that goes on re-acquires, and the re-acquisition stays at the rail too.
    codes = await harness.run([1] * 30)
    assert set(codes) == {CODE_MAX}, codes
    assert await harness.flags() == (0, 1)


# Re-acquisition after a long run in tracking

async def tracking_at(harness, preset, k):
    """Acquire to a sign change at 1 LSB, so that tracking starts from preset."""
    await harness.start(preset=preset, k=k)
    await harness.restart()
    codes = await harness.run([0, 1, 1, 0, 0, 1])
    assert (await harness.flags())[0] == 1, codes


@cocotb.test()
async def long_run_reacquires_with_growing_steps(dut):
    harness = Harness(dut)
    await tracking_at(harness, 200, 4)

    # The run counts from the last change of sign. Its 35 decisions in tracking move the code
    # twice, and the 36th takes a 1 LSB step.
    codes = await harness.run([1] * 34)
    assert (await harness.flags())[0] == 1
    codes += await harness.run([1] * 28)
    assert (await harness.flags())[0] == 0
    steps = [step for step in steps_between(codes) if step]
    assert steps[:18] == [1] * 2 + [1] * 4 + [2] * 4 + [4] * 4 + [8] * 4, (steps, codes)
    assert set(steps[18:]) == {16} and len(steps) >= 26, (steps, codes)


@cocotb.test()
async def jump_loads_its_code_and_reacquires(dut):
    harness = Harness(dut)
    await tracking_at(harness, 200, 4)

    # The jump is sampled at the next edge, which loads its code in place of adding the decision
    # due there, and the line holds the code at the edge after. Re-acquisition then steps as after
    # a long run, from the decision made at the jump's edge.
    codes = [await harness.step(1, jump=1, jump_code=400)]
    codes.append(await harness.step(1, jump=0))
    assert (await harness.flags())[0] == 0
    codes += await harness.run([1] * 16)
    assert codes[:3] == [201, 201, 400], codes
    steps = [step for step in steps_between(codes[2:]) if step]
    assert steps[:11] == [1] * 3 + [2] * 4 + [4] * 4, (steps, codes)


@cocotb.test()
async def reacquisition_halves_then_tracks(dut):
    harness = Harness(dut)
    await tracking_at(harness, 100, 4)
    await harness.run([1] * 35)

    # Up through the 1, 2 and 4 LSB steps, then down from 8, halving at each change of sign
    # with no growth after the first, and tracking again at the change of sign at 1 LSB.
    codes = await harness.run([1] * 13 + [0] * 6 + [1, 0, 1] + [0] * 4)
    steps = [step for step in steps_between(codes) if step]
    assert steps == [1] * 4 + [2] * 4 + [4] * 4 + [8, 8] + [-4] * 6 + [2, -1, 1], (steps, codes)
    assert (await harness.flags())[0] == 1
    codes = await harness.run([0] * 10)
    assert set(steps_between(codes)) <= {0, -1}, codes


@cocotb.test()
async def reacquisition_run_follows_k(dut):
    harness = Harness(dut)
    for k in (5, 7):
        await tracking_at(harness, 300, k)
        run = (1 << (k + 1)) + 4
        await harness.run([0] * run)
        assert (await harness.flags())[0] == 1, k
        await harness.run([0])
        assert (await harness.flags())[0] == 0, k


# Acquire register bit

@cocotb.test()
async def acquire_forces_acquisition_gain(dut):
    harness = Harness(dut)
    await harness.start(preset=150, k=4)
    await harness.restart()

    # Acquire to a sign change at edge 3, then three tracking rises that stay in the fraction.
    codes = await harness.run([0, 1, 1, 0, 1, 1, 1])
    assert (await harness.flags())[0] == 1

    # Acquire is raised after edge 7, so the decision of edge 7 already moves a whole LSB.
    codes.append(await harness.step(1, acquire=1))
    codes += await harness.run([1] * 5)
    assert (await harness.flags())[0] == 0, "tracking flag stayed high under acquire"

    # Alternating decisions must not end acquisition while acquire is high.
    codes += await harness.run([0, 1, 0, 1])
    assert (await harness.flags())[0] == 0

    # Released after edge 17, tracking restarts at edge 18 with the fraction at one half.
    codes.append(await harness.step(1, acquire=0))
    codes += await harness.run([1] * 12)
    assert (await harness.flags())[0] == 1
    expected = [150, 150, 150, 151, 152, 151, 151, 151, 151, 152, 153, 154, 155,
                156, 157, 156, 157, 156, 157] + [158] * 8 + [159] * 3
    assert codes == expected, codes


# Enable and preset

@cocotb.test()
async def enable_low_holds_preset(dut):
    harness = Harness(dut)
    await harness.start(preset=40)
    codes = await harness.run([1, 0, 1, 1, 1, 0])
    assert codes == [40] * 6, codes
    await harness.step(1, preset=41)
    codes = await harness.run([1, 1, 1])
    assert codes == [40, 41, 41], codes

    await harness.restart()
    await harness.run([0, 0, 1, 1, 0])
    assert (await harness.flags())[0] == 1
    await harness.step(1, enable=0)
    codes = await harness.run([1, 1, 1])
    assert codes[-1] == 41, codes
    assert await harness.flags() == (0, 0)

    # A second enable drops its restart decision too and acquires from the preset.
    await harness.restart()
    codes = await harness.run([0, 1, 1, 1, 1])
    assert codes == [41, 41, 41, 42, 43], codes


# Hold

@cocotb.test()
async def hold_keeps_code_and_tracking(dut):
    harness = Harness(dut)
    await harness.start(preset=220, k=4)
    await harness.restart()

    # Tracking from edge 4, then three rises that stay inside the fraction.
    await harness.run([0, 1, 1, 0, 1, 1, 1])
    assert (await harness.flags())[0] == 1

    # Decisions made while hold is high must not reach the code or end tracking.
    await harness.step(1, hold=1)
    codes = await harness.run([1, 0, 1, 1, 1, 1, 1, 1, 0, 0])
    assert len(set(codes[2:])) == 1, codes
    held = codes[-1]
    assert (await harness.flags())[0] == 1, "tracking was lost under hold"

    # Released, the fraction carries on from three rises past one half, so the fourth and
    # fifth counted rises cross the next code and no more than that.
    await harness.step(1, hold=0)
    codes = await harness.run([1] * 8)
    assert codes[0] == held, codes
    assert max(codes) == held + 1 and codes[-1] == held + 1, codes
    assert (await harness.flags())[0] == 1


@cocotb.test()
async def hold_at_enable_drops_decisions(dut):
    harness = Harness(dut)
    await harness.start(preset=300, k=4)

    # Enable with hold high, as before the injecting flag arrives, keeps the preset.
    await harness.step(1, enable=1, hold=1)
    codes = await harness.run([1] * 10)
    assert codes == [300] * 10, codes
    assert await harness.flags() == (0, 0)

    # The first edge after hold falls is still the restart edge, so its decision is dropped.
    await harness.step(1, hold=0)
    codes = await harness.run([0, 1, 1, 1, 1])
    assert codes == [300, 300, 300, 301, 302], codes


# Random decisions against the model's accumulator

@cocotb.test()
async def random_decisions_match_model(dut):
    rng = random.Random(2024)
    model = Accumulator(RESET_CODE, fine_bits=F)
    inputs = {"enable": 0, "hold": 0, "acquire": 0, "k": 4, "preset": 256, "first_shift": 4}
    for name, value in inputs.items():
        getattr(dut, name).value = value
    dut.early.value = 0
    dut.rst_n.value = 0
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    await Timer(2 * PERIOD_PS, unit="ps")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # The lock point drifts, so the code walks, dithers and now and then meets a rail. In the
    # second half the inputs stay still and the lock point jumps, so tracking re-acquires.
    target = 256.0
    reacquired = 0
    for cycle in range(4000):
        await RisingEdge(dut.clk)
        was = model.reacquiring
        model.rise(**inputs)
        reacquired += model.reacquiring and not was
        await Timer(DECIDE_PS, unit="ps")
        quiet = cycle >= 2500
        target += rng.choice((-0.05, 0.05)) + (0.5 if cycle % 700 > 640 and not quiet else 0.0)
        if quiet and cycle % 300 == 0:
            target = min(max(target + rng.choice((-40, 40)), 20), CODE_MAX - 20)
        early = int(model.fine < target) if rng.random() > (0.02 if quiet else 0.1) else rng.randint(0, 1)
        dut.early.value = early
        if quiet:
            inputs.update(enable=1, acquire=0, hold=0, k=4)
        else:
            if rng.random() < 0.01:
                inputs["enable"] ^= 1
            if rng.random() < 0.01:
                inputs["acquire"] ^= 1
            if rng.random() < 0.02:
                inputs["hold"] ^= 1
            if rng.random() < 0.005:
                inputs["k"] = rng.randint(0, 7)
            if rng.random() < 0.005:
                inputs["first_shift"] = rng.choice((0, 2, 4, 6))
            if rng.random() < 0.005:
                inputs["preset"] = rng.choice((0, 3, 256, 508, CODE_MAX))
        for name, value in inputs.items():
            getattr(dut, name).value = value
        await FallingEdge(dut.clk)
        model.fall(early)
        await Timer(100, unit="ps")
        fine = int(dut.fine.value)
        assert fine == model.fine, f"cycle {cycle}: fine {fine}, model {model.fine}"
        assert int(dut.tracking.value) == int(model.tracking), f"cycle {cycle}: tracking"
        assert int(dut.rail.value) == int(model.fine in (0, CODE_MAX)), f"cycle {cycle}: rail"
    assert reacquired >= 5, f"the model re-acquired {reacquired} times"
