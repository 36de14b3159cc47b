#!/usr/bin/env python3
"""Command bench of training and the eye scan, run by signoff at each corner.

usage: training_bench.py [--corner NAME] [--full-scan]

The real macgate_ctrl (FLL, trainer, bist_scan) runs in Icarus around the model's ring and lane
with the corner-like parameters of model.parameters.corner_like, not the corner's deck figures,
which take tens of CPU minutes. Figures go to stdout as name = value, the logs and the
simulation's record to SIGNOFF_DIR (build/training/CORNER when run by hand).
"""
import argparse
import json
import os
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import clock_trim, eye_scan  # noqa: E402
from model import lane as lane_model  # noqa: E402
from model.parameters import ParameterError, as_figures, corner_like  # noqa: E402

RTL = sorted((ROOT / "rtl").glob("*.sv"))
SOURCES = [*RTL, ROOT / "bench" / "fll_tb" / "bench_clocks.sv", ROOT / "bench" / "logic" / "macgate_tb.sv"]

NOTE = ("note: the training bench takes the plan's corner-like values (model.parameters.corner_like), "
        "not the corner's deck figures, and the plan's ring curve")

REQUIRED = ("corner", "calibration_ended", "train_done", "cal_fail")
SCANNED = ("trained_place", "trained_vref_code", "scan_busy", "scan_done", "scan_fail", "scan_bursts",
           "scan_width", "scan_width_start", "scan_height", "scan_height_bottom", "scan_rows")


class TrainingBenchError(RuntimeError):
    pass


def run_folder(corner):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "training" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def simulate(folder, corner, full_scan=False, lane=None, curve=None, scan=True):
    """cocotb on Icarus: calibration, then the scan; returns the record that the test wrote.

    lane (LaneParameters) and curve (RingCurve) replace the corner-like values and the plan's
    ring; with scan False the run ends after calibration.
    """
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    if not shutil.which("iverilog"):
        raise TrainingBenchError("iverilog is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    record = folder / "training.json"
    if record.exists():
        record.unlink()
    log = folder / "simulation.log"
    inputs = {"TRAINING_CORNER": corner, "TRAINING_RESULT": str(record),
              "TRAINING_FULL_SCAN": "1" if full_scan else "0", "TRAINING_SCAN": "1" if scan else "0"}
    if lane is not None:
        inputs["TRAINING_PARAMETERS"] = str(folder / "lane_parameters.json")
        (folder / "lane_parameters.json").write_text(json.dumps(as_figures(lane), indent=1))
    if curve is not None:
        inputs["TRAINING_RING"] = str(folder / "ring_curve.json")
        (folder / "ring_curve.json").write_text(json.dumps(
            {"codes": list(curve.codes), "frequencies": list(curve.frequencies), "vdd": curve.vdd,
             "supply_ppm_per_mv": curve.supply_ppm_per_mv}, indent=1))
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="macgate_tb", build_dir=folder / "build", always=True,
                     log_file=folder / "build.log")
        results = runner.test(test_module="bench.logic.training", hdl_toplevel="macgate_tb",
                              build_dir=folder / "build", test_dir=folder, seed=1, log_file=log,
                              extra_env={"PYTHONPATH": str(ROOT), **inputs})
        tests, failed = get_results(results)
    except (SystemExit, RuntimeError, OSError) as fault:
        raise TrainingBenchError(f"the training simulation did not run ({fault}), see {log}") from None
    if tests != 1 or failed:
        raise TrainingBenchError(f"the training simulation failed, see {log}")
    return read_record(record)


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise TrainingBenchError(f"the training simulation wrote no {path}")
    try:
        found = json.loads(path.read_text())
    except json.JSONDecodeError as fault:
        raise TrainingBenchError(f"{path} is not JSON ({fault})") from None
    if not isinstance(found, dict):
        raise TrainingBenchError(f"{path} holds no record")
    missing = [name for name in REQUIRED if name not in found]
    if missing:
        raise TrainingBenchError(f"{path} has no {', '.join(missing)}")
    return found


def trained(found):
    """The record once calibration trained, else the reason it did not."""
    if not found["calibration_ended"]:
        raise TrainingBenchError("calibration neither finished nor failed within the run")
    if found["cal_fail"]:
        raise TrainingBenchError("calibration failed (cal_fail)")
    if not found["train_done"]:
        raise TrainingBenchError("calibration ended without train_done")
    missing = [name for name in ("trained_place", "trained_vref_code") if name not in found]
    if missing:
        raise TrainingBenchError(f"the record has no {', '.join(missing)}")
    return found


def judged(found):
    """The record once calibration trained and the scan found an eye, else the reason it failed."""
    found = trained(found)
    missing = [name for name in SCANNED if name not in found]
    if missing:
        raise TrainingBenchError(f"the record has no {', '.join(missing)}")
    if found["scan_busy"]:
        raise TrainingBenchError(f"bist_scan was still busy after {found['scan_bursts']} reads")
    if found["scan_fail"] or not found["scan_done"]:
        raise TrainingBenchError(f"bist_scan found no eye (width {found['scan_width']} positions, "
                                 f"height {found['scan_height']} codes)")
    return found


def lane_codes(found):
    """The lane's control codes from a calibration record: the FLL's code rounded to the DAC's
    step, the trained position split into phase_sel and trim, Vref, and the dithered dac_code of
    the cycles after training."""
    found = trained(found)
    try:
        place = eye_scan._whole("trained_place", found["trained_place"], 0, 31)
        vref_code = eye_scan._whole("trained_vref_code", found["trained_vref_code"], 0, 63)
    except eye_scan.EyeScanError as fault:
        raise TrainingBenchError(str(fault)) from None
    code = found.get("fll_code")
    if isinstance(code, bool) or not isinstance(code, (int, float)) or not 0 <= code <= 1023:
        raise TrainingBenchError(f"the record's fll_code ({code!r}) is no DAC code")
    if not found.get("fll_lock"):
        raise TrainingBenchError("calibration trained without fll_lock held")
    dither = found.get("dither_codes")
    if (not isinstance(dither, list) or len(dither) < 16
            or not all(isinstance(value, int) and not isinstance(value, bool) and 0 <= value <= 1023
                       for value in dither)):
        raise TrainingBenchError("the record holds no run of dac_code values after training (dither_codes)")
    return {"dac_code": int(round(code)), "vref_code": vref_code, "trim": place % 16, "phase_sel": place // 16,
            "dither": dither}


def passing_region(parameters, place, vref_code):
    """The model's own passing settings at the scan's bursts: the longest arc of the trained row
    and the longest run of the trained column, each as (first, length). The edge path stays at
    the trained Vref code through the column, as the logic holds it."""
    phase_ui = lane_model.lane_schedule.BURST_B_PHASE
    row = lane_model.passing_places(parameters, vref_code, phase_ui)
    column = tuple(lane_model.burst_b_errors(lane_model.simulate(parameters, phase_ui, place, code, vref_code)).errors
                   == 0 for code in range(64))
    try:
        arc_start, arc_length = clock_trim._longest_run(row, circular=True)
        run_bottom, run_length = clock_trim._longest_run(column, circular=False)
    except clock_trim.TrainingError as fault:
        raise TrainingBenchError(f"the model passes nowhere in the trained row or column ({fault})") from None
    return (arc_start % 32, arc_length), (run_bottom, run_length)


def figures(found, parameters):
    """Scan and model eyes at the trained setting, and their differences."""
    found = judged(found)
    try:
        place = eye_scan._whole("trained_place", found["trained_place"], 0, 31)
        vref_code = eye_scan._whole("trained_vref_code", found["trained_vref_code"], 0, 63)
        width_ui = eye_scan.arc_width_ui(parameters.clock_trim_delay_ui, found["scan_width_start"],
                                         found["scan_width"])
        height_mv = eye_scan.height_mv(found["scan_height"], parameters.vdd)
        model = eye_scan.model_eye(parameters, place, vref_code)
        (arc_start, arc_length), (run_bottom, run_length) = passing_region(parameters, place, vref_code)
        misses = sum((found["scan_width_start"] != arc_start, found["scan_width"] != arc_length,
                      found["scan_height_bottom"] != run_bottom, found["scan_height"] != run_length))
        return {
            "trained_place": place,
            "trained_vref_code": vref_code,
            "eyescan_width_positions": found["scan_width"],
            "eyescan_width_start": found["scan_width_start"],
            "eyescan_height_codes": found["scan_height"],
            "eyescan_height_bottom_code": found["scan_height_bottom"],
            "eyescan_width_ui": width_ui,
            "eyescan_height_mv": height_mv,
            "model_eye_width_ui": model.width_ui,
            "model_eye_height_mv": model.height_mv,
            "eyescan_width_error_pct": eye_scan.error_pct(width_ui, model.width_ui),
            "eyescan_height_error_pct": eye_scan.error_pct(height_mv, model.height_mv),
            "model_passing_width_positions": arc_length,
            "model_passing_height_codes": run_length,
            "eyescan_logic_misses": misses,
            "eyescan_bursts": found["scan_bursts"],
            "training_reads": found["training_reads"],
        }
    except eye_scan.EyeScanError as fault:
        raise TrainingBenchError(str(fault)) from None


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(prog="training_bench.py", description=__doc__.strip().splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="tt, ss or ff")
    parser.add_argument("--full-scan", action="store_true", help="every point, not the trained row and column")
    arguments = parser.parse_args(argv)

    started = cpu_seconds()
    try:
        if not arguments.corner:
            raise TrainingBenchError("no corner: SIGNOFF_CORNER unset and no --corner")
        parameters = corner_like(arguments.corner)
        folder = run_folder(arguments.corner)
        found = simulate(folder, arguments.corner, arguments.full_scan)
        printed = figures(found, parameters)
    except (TrainingBenchError, ParameterError) as fault:
        print(f"training_bench: {fault}", file=sys.stderr)
        return 1

    print(NOTE)
    printed["training_cpu_s"] = cpu_seconds() - started
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
    (folder / "training_figures.json").write_text(json.dumps(printed, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
