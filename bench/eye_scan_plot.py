#!/usr/bin/env python3
"""Generates doc/eye_scan_tt.png: a full bist_scan at tt beside the model's eye.

usage: eye_scan_plot.py [PNG]

The real macgate_ctrl calibrates and then scans all 2048 points in Icarus around the model's
lane with the corner-like tt parameters, as the training bench does. The left panel is the scan's
passing map; the right panel is the input stage's filtered pad voltage folded on the decision
instants of the trained setting, with the passing points of the scan's trained row and column.
"""
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import training_bench  # noqa: E402
from model import bits as bitlib  # noqa: E402
from model import eye_scan, input_stage  # noqa: E402
from model import lane as lane_model  # noqa: E402
from model import schedule as lane_schedule  # noqa: E402
from model.parameters import UNIT_INTERVAL, corner_like  # noqa: E402

CORNER = "tt"


def scan_map(found):
    rows = found["scan_rows"]
    if len(rows) != input_stage.VREF_CODES:
        raise training_bench.TrainingBenchError(f"the scan returned {len(rows)} rows, not {input_stage.VREF_CODES}")
    grid = np.zeros((input_stage.VREF_CODES, 32), dtype=int)
    for code, mask in rows.items():
        grid[int(code)] = [(mask >> place) & 1 for place in range(32)]
    return grid


def folded(parameters, place, vref_code):
    """Filtered pad voltage within 0.75 UI of each payload decision, in mV, against time in UI."""
    run = lane_model.simulate(parameters, lane_schedule.BURST_B_PHASE, place, vref_code)
    _, time, _, filtered = lane_model.front_end(parameters, lane_schedule.BURST_B_PHASE)
    start_b, sent_b = run.plan["burst_b"]
    bounds = lane_schedule.boundaries(start_b, len(sent_b))
    latency = bitlib.latency_estimate(run.time, run.v, bounds, sent_b)
    decisions = run.instants + parameters.sampler_aperture_ps * 1e-12
    decisions = decisions[(decisions >= bounds[8] + latency) & (decisions <= bounds[-1] + latency)]
    span = int(0.75 * UNIT_INTERVAL / (time[1] - time[0]))
    traces = []
    for instant in decisions:
        centre = int(np.searchsorted(time, instant))
        piece = slice(centre - span, centre + span)
        traces.append(((time[piece] - instant) / UNIT_INTERVAL, 1e3 * filtered[piece]))
    return traces


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0]) if argv else ROOT / "doc" / "eye_scan_tt.png"
    parameters = corner_like(CORNER)
    folder = ROOT / "build" / "training" / "full_scan_tt"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = training_bench.judged(training_bench.simulate(folder, CORNER, full_scan=True))
        grid = scan_map(found)
        printed = training_bench.figures(found, parameters)
    except training_bench.TrainingBenchError as fault:
        print(f"eye_scan_plot: {fault}", file=sys.stderr)
        return 1
    place, vref_code = printed["trained_place"], printed["trained_vref_code"]
    model = eye_scan.model_eye(parameters, place, vref_code)
    delays = np.asarray(parameters.clock_trim_delay_ui)
    codes_mv = np.array([1e3 * input_stage.vref(code, parameters.vdd) for code in range(input_stage.VREF_CODES)])

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.4, 3.6), dpi=90)
    left.imshow(grid, origin="lower", aspect="auto", cmap="Greens", interpolation="nearest",
                extent=(-0.5, 31.5, -0.5, 63.5))
    left.plot([place], [vref_code], "k+", markersize=10)
    left.set_xlabel("phase position (16 x phase_sel + trim)")
    left.set_ylabel("Vref code")
    left.set_title(f"bist_scan, {int(grid.sum())} of 2048 points pass", fontsize=9)

    for offset, level in folded(parameters, place, vref_code):
        right.plot(offset, level, color="0.55", linewidth=0.4)
    shifted = (delays - delays[place] + 0.5) % 1.0 - 0.5
    row = grid[vref_code] == 1
    column = grid[:, place] == 1
    right.plot(shifted[row], np.full(row.sum(), codes_mv[vref_code]), "gs", markersize=3, label="scan, trained row")
    right.plot(np.zeros(column.sum()), codes_mv[column], "bs", markersize=3, label="scan, trained column")
    right.add_patch(plt.Rectangle((model.left_ui, model.bottom_mv), model.width_ui, model.height_mv, fill=False,
                                  edgecolor="r", linewidth=1.0, label="model eye"))
    right.set_xlim(-0.75, 0.75)
    right.set_ylim(codes_mv[0], codes_mv[-1])
    right.set_xlabel("time from the decision instant (UI)")
    right.set_ylabel("filtered pad, Vref (mV)")
    right.set_title(f"scan {printed['eyescan_width_ui']:.3f} UI x {printed['eyescan_height_mv']:.1f} mV, "
                    f"model {model.width_ui:.3f} UI x {model.height_mv:.1f} mV", fontsize=9)
    right.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    # a 64-colour palette keeps the picture small enough to commit
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(target, optimize=True)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"eye_scan_passing_points = {int(grid.sum())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
