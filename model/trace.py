import numpy as np

from model import schedule as lane_schedule
from model import bits as bitlib
from model import eye
from model.parameters import UNIT_INTERVAL
from model.waveform import Waveform, WaveformError, crossings, read_wrdata


def phase_series(time, v, instants, bounds, latency, unit_interval=UNIT_INTERVAL):
    """The first sampling instant after every transition of a burst, against the eye centre.

    bounds are the burst's bit boundaries at the source and latency their delay to the
    slicer. The eye is folded on the centres of that bit grid, and each instant is placed
    against the eye centre of the bit that it falls in. Returns the transitions' times from
    the burst's first bit and the phases, both in UI.
    """
    bounds = np.asarray(bounds, dtype=float)
    centres = bounds[:-1] + latency + unit_interval / 2
    grid = eye.measure_eye(time, v, centres, np.zeros(centres.size, dtype=int),
                           bit_rate=1 / unit_interval).overall
    found = np.sort(crossings(time, v, 0.0))
    found = found[(found >= bounds[0] + latency - unit_interval / 2) & (found <= bounds[-1] + latency)]
    instants = np.sort(np.asarray(instants, dtype=float))

    when, phase = [], []
    for transition in found:
        later = instants[instants > transition]
        if later.size == 0:
            break
        bit = np.clip(np.round((later[0] - centres[0]) / unit_interval), 0, centres.size - 1)
        when.append((transition - bounds[0] - latency) / unit_interval)
        phase.append((later[0] - centres[int(bit)] - grid.centre) / unit_interval)
    if not when:
        raise WaveformError("no burst transition with a sampling instant after it")
    return np.array(when), np.array(phase)


def _burst_b(time, v, schedule):
    start_b, sent_b = schedule["burst_b"]
    bounds = lane_schedule.boundaries(start_b, len(sent_b))
    return bounds, bitlib.latency_estimate(time, v, bounds, sent_b)


def model_series(run):
    """Phase trace of burst B from a model run."""
    return phase_series(run.time, run.v, run.instants, *_burst_b(run.time, run.v, run.plan))


def lane_series(wave, vdd, schedule=None):
    """Phase trace of burst B from the transistor lane's waveform (a path or a read Waveform)."""
    if not isinstance(wave, Waveform):
        wave = read_wrdata(wave)
    schedule = schedule or lane_schedule.schedule()
    v = lane_schedule.slicer(wave)
    instants, _ = eye.sampling_instants(wave.time, lane_schedule.clocks(wave), vdd)
    return phase_series(wave.time, v, instants, *_burst_b(wave.time, v, schedule))


def plot(path, series):
    """Side-by-side phase traces, one panel for each (label, (when, phase)) pair."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(series), figsize=(5 * len(series), 3.6), dpi=90,
                                sharey=True, squeeze=False)
    for axis, (label, (when, phase)) in zip(axes[0], series):
        axis.plot(when, phase, ".-", markersize=4, linewidth=0.6)
        axis.axhline(0, color="k", linewidth=0.6)
        axis.set_ylim(-0.6, 0.6)
        axis.set_xlabel("transition time from burst B's first bit (UI)")
        axis.set_title(f"{label}: burst B, first sample after each transition", fontsize=10)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("sampling instant - eye centre (UI)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
