#!/usr/bin/env python3
"""Draws a calibration record of the real logic on the model as a PNG: the ring's frequency under
the FLL, then the trainer's phase position and Vref code at each training read.

usage: training_plot.py RECORD PNG

RECORD is the training.json that the lane bench writes for its codes (build/signoff/.../lane/
training/training.json) or that the training bench writes.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import training_bench  # noqa: E402
from bench.fll_tb.ring_clock import CONTROL_PERIOD  # noqa: E402
from model.ring_frequency import TARGET_HZ  # noqa: E402

TRACE = ("trace_cycles", "trace_frequency_hz", "trace_dac_code", "trace_reads", "trained_place",
         "trained_vref_code", "corner")


class PlotError(RuntimeError):
    pass


def read_trace(path):
    try:
        found = training_bench.read_record(path)
    except training_bench.TrainingBenchError as fault:
        raise PlotError(str(fault)) from None
    missing = [name for name in TRACE if name not in found]
    if missing:
        raise PlotError(f"{path} has no {', '.join(missing)}")
    if not found["trace_reads"]:
        raise PlotError(f"{path} holds no training read")
    return found


def draw(found, target):
    microseconds = np.asarray(found["trace_cycles"], dtype=float) * CONTROL_PERIOD * 1e6
    frequency = np.array([np.nan if value is None else value for value in found["trace_frequency_hz"]])
    reads = np.asarray(found["trace_reads"], dtype=float)
    read_us = reads[:, 0] * CONTROL_PERIOD * 1e6

    figure, (ring, trainer) = plt.subplots(2, 1, figsize=(7, 5.2), sharex=True)
    ring.plot(microseconds, frequency / 1e9, color="tab:blue", lw=1)
    ring.axhline(TARGET_HZ / 1e9, color="0.5", lw=0.8, ls="--")
    ring.set_ylabel("ring, 256-cycle mean (GHz)")
    codes = ring.twinx()
    codes.plot(microseconds, found["trace_dac_code"], color="tab:orange", lw=0.6, alpha=0.7)
    codes.set_ylabel("dac_code", color="tab:orange")

    trainer.plot(read_us, reads[:, 1], ".", ms=3, color="tab:green", label="phase position")
    trainer.plot(read_us, reads[:, 2], ".", ms=3, color="tab:red", label="Vref code")
    trainer.axhline(found["trained_place"], color="tab:green", lw=0.6, ls=":")
    trainer.axhline(found["trained_vref_code"], color="tab:red", lw=0.6, ls=":")
    trainer.set_ylabel("setting of each read")
    trainer.set_xlabel("time from reset (us)")
    trainer.legend(loc="upper left", fontsize=8)
    ring.set_title(f"Calibration on the model at {found['corner']}: trained at position "
                   f"{found['trained_place']}, Vref code {found['trained_vref_code']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: training_plot.py RECORD PNG", file=sys.stderr)
        return 2
    try:
        draw(read_trace(argv[0]), argv[1])
    except PlotError as fault:
        print(f"training_plot: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
