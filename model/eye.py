from dataclasses import dataclass

import numpy as np

from model.waveform import crossings


class EyeError(ValueError):
    pass


@dataclass(frozen=True)
class Eye:
    left: float
    right: float
    unit_interval: float
    instant_count: int

    @property
    def width(self):
        return self.right - self.left

    @property
    def centre(self):
        return (self.left + self.right) / 2

    @property
    def phase_error(self):
        return -self.centre

    @property
    def left_margin(self):
        return -self.left

    @property
    def right_margin(self):
        return self.right

    @property
    def left_ui(self):
        return self.left / self.unit_interval

    @property
    def right_ui(self):
        return self.right / self.unit_interval

    @property
    def width_ui(self):
        return self.width / self.unit_interval

    @property
    def centre_ui(self):
        return self.centre / self.unit_interval

    @property
    def phase_error_ui(self):
        return self.phase_error / self.unit_interval

    @property
    def left_margin_ui(self):
        return self.left_margin / self.unit_interval

    @property
    def right_margin_ui(self):
        return self.right_margin / self.unit_interval


@dataclass(frozen=True)
class EyeReport:
    overall: Eye
    samplers: dict
    worst_sampler: int

    @property
    def worst_phase_error(self):
        return self.samplers[self.worst_sampler].phase_error

    @property
    def worst_phase_error_ui(self):
        return self.samplers[self.worst_sampler].phase_error_ui


def sampling_instants(time, clocks, vdd):
    """Rising crossings of vdd/2 of every clock, time-sorted, with the index of its clock."""
    instants = []
    samplers = []
    for k, clock in enumerate(clocks):
        edges = crossings(time, clock, vdd / 2, "rise")
        if edges.size == 0:
            raise EyeError(f"clock {k} never rises through {vdd / 2:.3g} V")
        instants.append(edges)
        samplers.append(np.full(edges.size, k))
    if not instants:
        raise EyeError("no sampling clocks given")

    instants = np.concatenate(instants)
    samplers = np.concatenate(samplers)
    order = np.argsort(instants, kind="stable")
    return instants[order], samplers[order]


def _nearest_crossings(found, instants, span):
    # nan marks a side with no crossing within span, as in a long run of equal bits
    before = np.full(instants.size, np.nan)
    after = np.full(instants.size, np.nan)

    last = np.searchsorted(found, instants, side="right") - 1
    has_last = last >= 0
    before[has_last] = found[last[has_last]] - instants[has_last]
    before[before < -span] = np.nan

    first = last + 1
    has_first = first < found.size
    after[has_first] = found[first[has_first]] - instants[has_first]
    after[after > span] = np.nan
    return before, after


def _eye(before, after, unit_interval, label):
    if np.all(np.isnan(before)):
        raise EyeError(f"{label}: no threshold crossing before any sampling instant")
    if np.all(np.isnan(after)):
        raise EyeError(f"{label}: no threshold crossing after any sampling instant")
    return Eye(
        left=float(np.nanmax(before)),
        right=float(np.nanmin(after)),
        unit_interval=unit_interval,
        instant_count=before.size,
    )


def measure_eye(time, v, instants, samplers, threshold=0.0, window=None, bit_rate=14e9):
    """Eye boundaries of v folded on the sampling instants, overall and per sampler."""
    unit_interval = 1.0 / bit_rate
    span = 1.5 * unit_interval
    instants = np.asarray(instants, dtype=float)
    samplers = np.asarray(samplers)
    if instants.shape != samplers.shape:
        raise EyeError(f"{instants.size} sampling instants but {samplers.size} sampler indices")

    if window is not None:
        start, stop = window
        inside = (instants >= start) & (instants <= stop)
        instants, samplers = instants[inside], samplers[inside]
    if instants.size == 0:
        raise EyeError(f"no sampling instant in the window {window}")

    found = np.sort(crossings(time, v, threshold))
    if found.size == 0:
        raise EyeError(f"slicer input never crosses the threshold {threshold} V")
    before, after = _nearest_crossings(found, instants, span)

    overall = _eye(before, after, unit_interval, "all samplers")
    per_sampler = {}
    for k in np.unique(samplers).tolist():
        mine = samplers == k
        per_sampler[k] = _eye(before[mine], after[mine], unit_interval, f"sampler {k}")

    worst = max(per_sampler, key=lambda k: abs(per_sampler[k].phase_error))
    return EyeReport(overall, per_sampler, worst)
