"""cocotb case for benches/loop_top.sv, run by tests/test_loop_top.py."""

import cocotb
from cocotb.triggers import ReadOnly, Timer

from harness import LoopInputs as Inputs
from harness import loop_outputs as outputs

BAND, PRESET, K, FIRST_STEP = 6, 700, 5, 0
REF_HALF_PS = 1250
RING_PS = 312


@cocotb.test()
async def presets_then_enable(dut):
    inputs = Inputs(dut)
    inputs.set()

    async def reference():
        while True:
            await Timer(REF_HALF_PS, unit="ps")
            inputs.set(refb=1 - inputs.bits["refb"])

    async def ring():
        state = 0
        while True:
            await Timer(RING_PS, unit="ps")
            bits = [(state >> index) & 1 for index in range(4)]
            state = (1 - bits[3]) | (bits[0] << 1) | (bits[1] << 2) | (bits[2] << 3)
            inputs.set(cnt=state, div8=state >> 3, injecting=int(dut.control.inj_en.value))

    await Timer(1, unit="ps")
    await ReadOnly()
    assert dut.to_spice.value.is_resolvable, "unknown output in reset"
    assert outputs(dut)["band"] == BAND and outputs(dut)["fine"] == PRESET, outputs(dut)
    await Timer(1, unit="ns")
    cocotb.start_soon(reference())
    cocotb.start_soon(ring())
    await Timer(2, unit="ns")
    inputs.set(rst_n=1)

    # Before enable the codes stay at the parameters and injection is off
    await Timer(60, unit="ns")
    await ReadOnly()
    seen = outputs(dut)
    assert seen["band"] == BAND and seen["fine"] == PRESET and seen["inj_en"] == 0, seen
    assert int(dut.control.registers.band_register.value) == 0x80 | BAND
    assert int(dut.control.registers.fine_high.value) == 0x80 | (PRESET >> 8)
    assert int(dut.control.registers.control.value) == (FIRST_STEP << 6) | (K << 3) | 0b010

    # Enable writes run, and inj_en follows within a few reference cycles
    await Timer(1, unit="ps")
    inputs.set(enable=1)
    await Timer(15, unit="ns")
    await ReadOnly()
    assert outputs(dut)["inj_en"] == 1, outputs(dut)
    await Timer(1, unit="ps")
    inputs.set(acquire=1)
    await Timer(10, unit="ns")
    await ReadOnly()
    assert int(dut.control.registers.control.value) == (2 << 6) | (K << 3) | 0b111
    assert outputs(dut)["band"] == BAND, outputs(dut)
