import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge

from bench.fll_tb.ring_clock import CONTROL_PERIOD, RingClock, mean_error_ppm, settle_cycle
from model.ring_frequency import RingCurve

RESET_CYCLES = 8
START_CYCLE = 16
ERROR_AT = 50e-6
ERROR_WINDOW = 8192
TOLERANCE_PPM = 300


@cocotb.test()
async def calibration_at_corner(dut):
    """Calibration start at a fixed cycle, the ring of this corner's curve, run 50 us plus one window."""
    curve = RingCurve(**json.loads(Path(os.environ["FLL_CURVE"]).read_text()))
    clock = RingClock(dut, curve)
    error_cycle = START_CYCLE + round(ERROR_AT / CONTROL_PERIOD)
    cycles = error_cycle + ERROR_WINDOW

    dut.rst_n.value = 0
    dut.start_calibration.value = 0
    dut.rd_expect.value = 0
    running = cocotb.start_soon(clock.run(cycles))
    for cycle in range(START_CYCLE + 2):
        await FallingEdge(dut.clk_ctrl)
        if cycle == RESET_CYCLES:
            dut.rst_n.value = 1
        dut.start_calibration.value = int(cycle == START_CYCLE)
    await running

    settled = settle_cycle(clock, START_CYCLE, TOLERANCE_PPM)
    result = {
        "cycles": len(clock.frequencies),
        "cycles_planned": cycles,
        "fll_error_ppm": abs(mean_error_ppm(clock, error_cycle, ERROR_WINDOW)),
        "fll_code": clock.codes[-1] / 64,
        "fll_locked": clock.locks[-1],
        "fll_failed": clock.fails[-1],
        "cal_fail": int(dut.cal_fail.value),
    }
    if 1 in clock.locks:
        result["lock_flag_us"] = (clock.locks.index(1) - START_CYCLE) * CONTROL_PERIOD * 1e6
    if settled is not None:
        result["fll_lock_us"] = (settled - START_CYCLE) * CONTROL_PERIOD * 1e6
    Path(os.environ["FLL_RESULT"]).write_text(json.dumps(result, indent=1))
