import json
import os
from pathlib import Path

import cocotb

from bench.logic.cases import PLAN_RING, Bench
from bench.logic.scan import CROSS_POINTS, POINTS, SCAN_SPACING, run_scan
from model.parameters import corner_like, read_figures
from model.ring_frequency import RingCurve

# clk_ctrl cycles of the ring: calibration as in the logic cases, then one scan read per point
CALIBRATION_CYCLES = 60000
SCAN_POINT_CYCLES = SCAN_SPACING + 80

# the ring's averaged frequency and dac_code go into the record every 64 cycles
TRACE_STEP = 64

# dac_code of every cycle after training, which the transistor lane's code pins then follow
DITHER_CYCLES = 64


def trace(bench, cycles):
    """The calibration's record against clk_ctrl cycles: the ring, dac_code and each read's setting."""
    means = bench.ring.averages()[:cycles]
    kept = range(0, min(cycles, len(means)), TRACE_STEP)
    return {"trace_cycles": list(kept),
            "trace_frequency_hz": [None if means[k] != means[k] else float(means[k]) for k in kept],
            "trace_dac_code": [bench.ring.dac_codes[k] for k in kept],
            "trace_reads": [list(read) for read in bench.settings if read[0] < cycles]}


def lane_and_ring(corner):
    """The model's lane and ring: a corner's deck figures where the bench wrote them, else the
    corner-like plan values and the plan's ring."""
    parameters_file = os.environ.get("TRAINING_PARAMETERS")
    ring_file = os.environ.get("TRAINING_RING")
    lane = read_figures(parameters_file) if parameters_file else corner_like(corner)
    curve = RingCurve(**json.loads(Path(ring_file).read_text())) if ring_file else PLAN_RING
    return lane, curve


@cocotb.test()
async def training_and_scan(dut):
    """Calibration on the model's lane, then bist_scan around the trained setting."""
    corner = os.environ["TRAINING_CORNER"]
    full = os.environ.get("TRAINING_FULL_SCAN") == "1"
    scan = os.environ.get("TRAINING_SCAN", "1") == "1"
    points = POINTS if full else CROSS_POINTS
    cycles = CALIBRATION_CYCLES + ((points + 8) * SCAN_POINT_CYCLES if scan else 0)

    lane, curve = lane_and_ring(corner)
    bench = Bench(dut, curve=curve, lane=lane)
    await bench.start(cycles)
    found = {"corner": corner, "full_scan": int(full), "ring_cycles": cycles}
    found["calibration_ended"] = int(await bench.calibrate())
    found["train_done"] = int(dut.train_done.value)
    found["cal_fail"] = int(dut.cal_fail.value)
    found["training_reads"] = bench.reads
    # the loop's 16-bit code carries six bits of fraction, which mash2 dithers onto dac_code
    found["fll_code"] = int(dut.dut.loop.code.value) / 64
    found["fll_lock"] = int(dut.fll_lock.value)
    found["calibration_cycles"] = len(bench.ring.frequencies)
    found.update(trace(bench, found["calibration_cycles"]))
    if found["train_done"] and not found["cal_fail"]:
        found["trained_place"], found["trained_vref_code"] = await bench.trained()
        await bench.cycles(DITHER_CYCLES)
        found["dither_codes"] = bench.ring.dac_codes[-DITHER_CYCLES:]
        if scan:
            result = await run_scan(bench, cross_only=not full)
            found.update(result.as_dict())
    found["ring_cycles_used"] = len(bench.ring.frequencies)

    with open(os.environ["TRAINING_RESULT"], "w") as out:
        json.dump(found, out, indent=1)
