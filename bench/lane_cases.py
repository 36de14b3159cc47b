#!/usr/bin/env python3
"""The transistor lane on burst cases of its own, run by signoff sim through bench/lane_cases.toml.

Burst B arrives at several phases off burst A's bit grid and from a second PRBS7 seed. Burst A is
the same in every case, so the ring deck and the clock-path deck run once and every case reads
burst B with their codes, as the lane bench does. A case whose deck or measure fails is kept as a
failed run with its reason, and the bench then exits non-zero.
"""
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import lane  # noqa: E402
from bench.macgate_bench import BenchError, aperture_ps, deck_text, environment, run_deck, say  # noqa: E402
from model.schedule import BURST_B_PHASE, BURST_B_SEED, schedule  # noqa: E402

SECOND_SEED = 0x2D

# name, arrival phase of burst B (UI), PRBS7 seed of burst B
CASES = [
    ("phase_000", 0.0, BURST_B_SEED),
    ("phase_025", 0.25, BURST_B_SEED),
    ("phase_050", 0.5, BURST_B_SEED),
    ("phase_075", 0.75, BURST_B_SEED),
    ("phase_037", BURST_B_PHASE, BURST_B_SEED),
    ("seed_2d", BURST_B_PHASE, SECOND_SEED),
]

# at most four ngspice runs at once, one thread each
JOBS = 4

FIELDS = ("errors", "bits_checked", "first_good_bit", "phase_error_ui", "eye_width_ui",
          "interval_min_ui", "interval_max_ui", "intervals_outside")


def run_case(folder, codes, vdd, rail, aperture, phase, seed):
    plan = schedule(phase=phase, seed=seed)
    wave = lane.simulate(folder, run_deck, plan, codes, vdd, rail)
    return lane.measure(wave, plan, vdd, need_good_bit=False, aperture_ps=aperture)


def one_case(folder, codes, vdd, rail, aperture, name, phase, seed):
    started = time.time()
    row = {"case": name, "phase_ui": phase, "seed": seed}
    try:
        row.update(run_case(folder / name, codes, vdd, rail, aperture, phase, seed))
        row["status"] = "measured"
    except Exception as fault:  # noqa: BLE001
        # every fault of a case is kept with its reason, so no case reads as a zero
        row["status"] = "failed"
        row["reason"] = f"{type(fault).__name__}: {fault}"
    row["elapsed_s"] = time.time() - started
    return row


def calibration(folder, vdd):
    """Ring and aperture decks for the DAC code, rail and decision instants, then the clock-path deck
    on burst A for Vref and trim."""
    code, ring = lane.ring_code(folder / "ring", run_deck, deck_text)
    aperture = aperture_ps(folder / "aperture", run_deck)
    wave = lane.clock_path(folder / "clock_path", run_deck, vdd, code, ring["ring_rail_v"])
    found = lane.calibrate(wave, vdd, aperture)
    codes = {"vref_code": found["vref_code"], "dac_code": code, "trim": found["position"] % 16,
             "phase_sel": found["position"] // 16, "gate_en": 1, "odt_en": 1}
    return codes, ring["ring_rail_v"], aperture, found


def cell(row, name):
    if row["status"] != "measured":
        return "failed"
    value = row[name]
    if value is None:
        return "none"
    if name in ("phase_error_ui", "eye_width_ui"):
        return f"{value:.3f}"
    if name in ("interval_min_ui", "interval_max_ui"):
        return f"{value:.2f}"
    return str(int(value))


def table(rows):
    """The cases as an RST list table, failed runs with their reasons below it."""
    heads = ["Case", "Arrival phase (UI)", "PRBS7 seed", "Errors", "Bits checked", "First good bit",
             "Phase error (UI)", "Eye width (UI)", "Clock intervals (UI)", "Outside 0.8 to 1.2 UI"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - " + "\n     - ".join(heads))
    for row in rows:
        if row["status"] == "measured":
            span = f"{cell(row, 'interval_min_ui')} to {cell(row, 'interval_max_ui')}"
        else:
            span = "failed"
        values = [row["case"], f"{row['phase_ui']:.2f}", f"0x{row['seed']:02X}", cell(row, "errors"),
                  cell(row, "bits_checked"), cell(row, "first_good_bit"), cell(row, "phase_error_ui"),
                  cell(row, "eye_width_ui"), span, cell(row, "intervals_outside")]
        lines.append("   * - " + "\n     - ".join(values))
    failed = [row for row in rows if row["status"] != "measured"]
    if failed:
        lines.append("")
        lines += [f"{row['case']} failed: {row['reason']}" for row in failed]
    return "\n".join(lines) + "\n"


def main():
    started = time.time()
    try:
        folder = environment() / "lane_cases"
        vdd = float(os.environ["SIGNOFF_VDD"])
        codes, rail, aperture, found = calibration(folder, vdd)
    except (BenchError, lane.LaneError, ValueError) as fault:
        print(f"lane_cases: calibration failed, no case was run: {fault}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(JOBS) as pool:
        jobs = [pool.submit(one_case, folder, codes, vdd, rail, aperture, *case) for case in CASES]
    rows = [job.result() for job in jobs]

    figures = {"dac_code": codes["dac_code"], "vref_code": codes["vref_code"], "trim": codes["trim"],
               "phase_sel": codes["phase_sel"], "aperture_ps": aperture,
               "clock_path_passing_positions": found["passing_positions"]}
    for row in rows:
        figures[f"{row['case']}_ran"] = int(row["status"] == "measured")
        if row["status"] == "measured":
            for name in FIELDS:
                if row[name] is not None:
                    figures[f"{row['case']}_{name}"] = row[name]
    figures["lane_cases_elapsed_s"] = time.time() - started
    say(figures)
    (folder / "lane_cases.json").write_text(json.dumps({"codes": codes, "rail_v": rail, "rows": rows}, indent=1,
                                                               default=lambda value: value.item()))
    (folder / "lane_cases.rst").write_text(table(rows))

    failed = [row for row in rows if row["status"] != "measured"]
    for row in failed:
        print(f"lane_cases: case {row['case']} failed: {row['reason']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
