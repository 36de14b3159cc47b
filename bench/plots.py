#!/usr/bin/env python3
"""Eye of the transistor lane at the slicer input and the channel's loss, as PNGs.

usage: plots.py OUTDIR [LANE_WAVEFORM]

Without LANE_WAVEFORM the newest lane.txt under build/signoff is used.
"""
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import lane  # noqa: E402
from model import eye  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402


def newest_lane():
    found = sorted((ROOT / "build/signoff").glob("**/lane/lane/lane.txt"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit("plots: no lane waveform under build/signoff; run the lane bench first")
    return found[-1]


def eye_plot(path, target, vdd):
    wave = read_wrdata(path)
    plan = lane.schedule()
    start, sent = plan["burst_b"]
    report, latency, bounds = lane.burst_eye(wave, start, sent, vdd)
    instants, samplers = eye.sampling_instants(wave.time, lane.clocks(wave), vdd)
    keep = (instants > bounds[8] + latency) & (instants < bounds[-1] + latency)
    v = lane.slicer(wave)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    span = np.linspace(-1.5, 1.5, 301) * lane.UI
    for instant in instants[keep]:
        axis.plot(span / lane.UI, np.interp(instant + span, wave.time, v) * 1e3, color="tab:blue", alpha=0.1, lw=0.6, rasterized=True)
    axis.axvline(0, color="k", lw=0.8)
    axis.axvline(-report.overall.phase_error_ui, color="tab:red", lw=0.8, ls="--")
    axis.set_xlabel("time from the recovered sampling instant (UI)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title(f"slicer input, burst B payload, transistors\n"
                   f"eye width {report.overall.width_ui:.2f} UI, phase error {report.worst_phase_error_ui:+.3f} UI")
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit(__doc__.strip().splitlines()[2])
    out = Path(sys.argv[1])
    out.mkdir(parents=True, exist_ok=True)
    path = Path(sys.argv[2]) if len(sys.argv) == 3 else newest_lane()
    header = (path.parent / "header.spice").read_text()
    vdd = float(next(line.split("=")[1] for line in header.splitlines() if line.startswith(".param vdd=")))
    eye_plot(path, out / "lane_eye.png", vdd)
    (out / "channel").mkdir(exist_ok=True)
    subprocess.run([sys.executable, str(ROOT / "bench/channel_check.py"), str(out / "channel"), "--plot",
                    str(out / "channel_loss.png")], check=True, cwd=ROOT, stdout=subprocess.DEVNULL)
    print(f"wrote {out / 'lane_eye.png'} and {out / 'channel_loss.png'}")


if __name__ == "__main__":
    main()
