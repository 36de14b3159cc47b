#!/usr/bin/env python3
"""Command bench of the frequency loop, run by signoff at one corner and temperature.

usage: fll_bench.py

The ring deck gives the ring's frequency against DAC code at this corner, and the model's
curve through those figures stands in for the ring around the real fll, mash2, burst_seq and
reset_sync in Icarus, with clk_ctrl an ideal 875 MHz clock. Figures go to stdout as
name = value; the deck's and the simulator's logs go to SIGNOFF_DIR.
"""
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench.macgate_bench import BenchError, deck_text, environment, run_deck  # noqa: E402
from model.ring_frequency import RingFigureError, curve_from_figures  # noqa: E402

RTL = ["reset_sync.sv", "fll.sv", "mash2.sv", "burst_seq.sv"]
TESTBENCHES = [ROOT / "bench" / "fll_tb" / "bench_clocks.sv", ROOT / "bench" / "fll_tb" / "fll_tb.sv"]


def ring_curve(folder, vdd):
    figures = run_deck(deck_text("ring_freq_code.sp"), folder / "ring", "ring_freq_code")
    try:
        return figures, curve_from_figures(figures, vdd, supply_ppm_per_mv=0.0)
    except RingFigureError as fault:
        raise BenchError(f"ring deck in {folder / 'ring'}: {fault}") from None


def simulate(folder, curve):
    """cocotb on Icarus around the curve; returns the figures that the test wrote."""
    from cocotb_tools.runner import get_runner
    from cocotb_tools.check_results import get_results

    folder.mkdir(parents=True, exist_ok=True)
    curve_file = folder / "curve.json"
    result_file = folder / "result.json"
    curve_file.write_text(json.dumps({"codes": list(curve.codes), "frequencies": list(curve.frequencies),
                                      "vdd": curve.vdd, "supply_ppm_per_mv": curve.supply_ppm_per_mv}))
    if result_file.exists():
        result_file.unlink()

    runner = get_runner("icarus")
    log = folder / "simulation.log"
    try:
        runner.build(sources=[ROOT / "rtl" / name for name in RTL] + TESTBENCHES, hdl_toplevel="fll_tb",
                     build_dir=folder / "build", always=True, log_file=folder / "build.log")
        results = runner.test(test_module="bench.fll_tb.fll_lock", hdl_toplevel="fll_tb", build_dir=folder / "build",
                              test_dir=folder, seed=1, log_file=log,
                              extra_env={"FLL_CURVE": str(curve_file), "FLL_RESULT": str(result_file)})
        tests, failed = get_results(results)
    except (SystemExit, RuntimeError, OSError) as fault:
        raise BenchError(f"fll simulation did not run ({fault}), see {log}") from None
    if tests != 1 or failed:
        raise BenchError(f"fll simulation: {failed} of {tests} tests failed, see {log}")
    if not result_file.exists():
        raise BenchError(f"fll simulation wrote no result, see {log}")
    return checked(json.loads(result_file.read_text()))


def checked(found):
    """The simulation's figures, once it is clear that the run reached its last cycle."""
    for name in ("cycles", "cycles_planned", "fll_error_ppm", "fll_code", "fll_locked"):
        if name not in found:
            raise BenchError(f"fll simulation result has no {name}")
    if found["cycles"] != found["cycles_planned"]:
        raise BenchError(f"fll simulation ended after {found['cycles']} of {found['cycles_planned']} clk_ctrl cycles")
    return found


def main():
    if len(sys.argv) != 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    started = time.time()
    try:
        folder = environment() / "fll"
        if not os.environ.get("SIGNOFF_VDD"):
            raise BenchError("not run by signoff: SIGNOFF_VDD unset")
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = os.environ.get("SIGNOFF_TEMP")
        if temperature:
            folder = folder / f"temp_{float(temperature):g}"
        folder.mkdir(parents=True, exist_ok=True)
        figures, curve = ring_curve(folder, vdd)
        found = simulate(folder / "sim", curve)
    except (BenchError, ValueError) as fault:
        print(f"fll_bench: {fault}", file=sys.stderr)
        return 1

    if "fll_lock_us" not in found:
        print("fll_bench: the ring never stayed within 300 ppm of 3.5 GHz before the run ended, so "
              "fll_lock_us is not printed", file=sys.stderr)
    printed = {name: figures[name] for name in ("ring_freq_200_ghz", "ring_freq_512_ghz", "ring_freq_820_ghz",
                                                "ring_freq_1023_ghz", "ring_code_3g5")}
    printed.update({name: found[name] for name in ("fll_lock_us", "fll_error_ppm", "fll_code", "fll_locked")
                    if name in found})
    printed["fll_elapsed_s"] = time.time() - started
    for name, value in printed.items():
        print(f"{name} = {value:.6g}", flush=True)
    (folder / "fll_figures.json").write_text(json.dumps(printed, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
