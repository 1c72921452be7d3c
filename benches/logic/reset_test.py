"""Icarus reset test: every output bit of the d_cosim top must be 0 or 1 from reset on."""

import json
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from benches.logic import RESULT_ENV

HALF_PERIOD_PS = 2000
IN_WIDTH = 20
REF, RST_N, FB_MON = 0, 1, 2
ADDR_LOW = 7


def unknown_bits(value):
    """Indices of the bits of a LogicArray that are neither 0 nor 1, bit 0 first."""
    text = str(value)
    return {len(text) - 1 - i for i, bit in enumerate(text) if bit not in "01"}


class Inputs:
    def __init__(self, dut):
        self.dut = dut
        self.bits = ["X"] * IN_WIDTH      # index 0 is in_bits[0]

    def set(self, index, level):
        self.bits[index] = str(level)

    def data(self, level):
        for index in range(IN_WIDTH):
            if index not in (REF, RST_N, FB_MON):
                self.bits[index] = str(level)

    def apply(self):
        self.dut.in_bits.value = LogicArray("".join(reversed(self.bits)))


@cocotb.test()
async def reset_outputs(dut):
    inputs = Inputs(dut)
    width = len(dut.out_bits)
    unknown = set()

    async def cycles(count, fb_mon=False):
        for i in range(count):
            inputs.set(REF, 1)
            if fb_mon:
                inputs.set(FB_MON, (i // 4) % 2)
            inputs.apply()
            await Timer(HALF_PERIOD_PS, unit="ps")
            inputs.set(REF, 0)
            inputs.apply()
            await Timer(HALF_PERIOD_PS, unit="ps")
            unknown.update(unknown_bits(dut.out_bits.value))

    # Reset held with every data input unknown, FB_MON still
    inputs.set(RST_N, 0)
    inputs.set(REF, 0)
    inputs.set(FB_MON, 0)
    inputs.apply()
    await Timer(100, unit="ps")
    unknown.update(unknown_bits(dut.out_bits.value))
    await cycles(4)

    # Released with known inputs, then every address read and FB_MON running
    inputs.data(0)
    inputs.apply()
    await cycles(2)
    inputs.set(RST_N, 1)
    await cycles(32)
    for address in range(8):
        for bit in range(3):
            inputs.set(ADDR_LOW + bit, (address >> bit) & 1)
        await cycles(2)
    await cycles(64, fb_mon=True)

    for index in sorted(unknown):
        dut._log.error("out_bits[%d] was unknown after reset", index)
    with open(os.environ[RESULT_ENV], "w") as stream:
        json.dump({"outputs": width, "unknown_outputs": len(unknown), "unknown_bits": sorted(unknown)}, stream)
