import json
import os

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

PERIOD_NS = 250
P1_HIGH_NS = 115
P2_START_NS = 125
P2_HIGH_NS = 115
FRAME = 8
HOLD_FRAMES = 4          # each level, so that the last code read is of a whole frame at it
MEASURE_PERIODS = 11000  # the measured word is in use by then
LEVELS = [-0.57, -0.31, -0.05, 0.0, 0.12, 0.36, 0.58]


async def phases(dut):
    while True:
        dut.p1.value = 1
        await Timer(P1_HIGH_NS, unit="ns")
        dut.p1.value = 0
        await Timer(P2_START_NS - P1_HIGH_NS, unit="ns")
        dut.p2.value = 1
        await Timer(P2_HIGH_NS, unit="ns")
        dut.p2.value = 0
        await Timer(PERIOD_NS - P2_START_NS - P2_HIGH_NS, unit="ns")


async def convert(dut, levels, word):
    rows = []
    for vin in levels:
        dut.vin.value = vin
        code = None
        for _ in range(HOLD_FRAMES * FRAME):
            await FallingEdge(dut.p1)
            if dut.valid.value == 1:
                code = int(dut.code.value)
        rows.append({"word": word, "vin": vin, "code": code})
    return rows


@cocotb.test()
async def dc_levels(dut):
    # rst_n falls with the phases stopped, is held across a p1 edge and released in p2
    dut.rst_n.value = 1
    dut.p1.value = 0
    dut.p2.value = 0
    dut.vin.value = 0.0
    await Timer(10, unit="ns")
    dut.rst_n.value = 0
    cocotb.start_soon(phases(dut))
    await RisingEdge(dut.p1)
    await FallingEdge(dut.p1)
    dut.rst_n.value = 1

    # the four calibration frames after reset, then levels with the nominal word
    for _ in range(6 * FRAME):
        await FallingEdge(dut.p1)
    rows = await convert(dut, LEVELS, "nominal")

    # levels again once the measured word is in use
    periods = 0
    while dut.cal_done.value != 1:
        await FallingEdge(dut.p1)
        periods += 1
        assert periods < MEASURE_PERIODS, "cal_done never rose"
    for _ in range(2 * FRAME):
        await FallingEdge(dut.p1)
    rows += await convert(dut, LEVELS, "measured")

    with open(os.environ["CORE_RESULTS"], "w") as stream:
        json.dump({"measure_periods": periods, "rows": rows}, stream)
