import json
import os

import cocotb

from bench.logic.cases import Bench
from bench.logic.scan import CROSS_POINTS, POINTS, SCAN_SPACING, run_scan
from model.parameters import corner_like

# clk_ctrl cycles of the ring: calibration as in the logic cases, then one scan read per point
CALIBRATION_CYCLES = 60000
SCAN_POINT_CYCLES = SCAN_SPACING + 80


@cocotb.test()
async def training_and_scan(dut):
    """Calibration on the corner-like lane, then bist_scan around the trained setting."""
    corner = os.environ["TRAINING_CORNER"]
    full = os.environ.get("TRAINING_FULL_SCAN") == "1"
    points = POINTS if full else CROSS_POINTS
    cycles = CALIBRATION_CYCLES + (points + 8) * SCAN_POINT_CYCLES

    bench = Bench(dut, lane=corner_like(corner))
    await bench.start(cycles)
    found = {"corner": corner, "full_scan": int(full), "ring_cycles": cycles}
    found["calibration_ended"] = int(await bench.calibrate())
    found["train_done"] = int(dut.train_done.value)
    found["cal_fail"] = int(dut.cal_fail.value)
    found["training_reads"] = bench.reads
    if found["train_done"] and not found["cal_fail"]:
        found["trained_place"], found["trained_vref_code"] = await bench.trained()
        scan = await run_scan(bench, cross_only=not full)
        found.update(scan.as_dict())
    found["ring_cycles_used"] = len(bench.ring.frequencies)

    with open(os.environ["TRAINING_RESULT"], "w") as out:
        json.dump(found, out, indent=1)
