import math
from dataclasses import dataclass

import numpy as np

from model import bits as bitlib
from model import input_stage, margin
from model import lane as lane_model
from model import schedule as lane_schedule
from model.parameters import POSITIONS
from model.waveform import value_at


class EyeScanError(ValueError):
    pass


def _whole(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise EyeScanError(f"{name} = {value!r} is not a whole number")
    if not low <= value <= high:
        raise EyeScanError(f"{name} = {value} is outside {low} to {high}")
    return int(value)


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise EyeScanError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise EyeScanError(f"{name} = {value} is not finite")
    return float(value)


def trim_steps_ui(delays):
    """Step from each position to the next on the circular axis, position 31 to 0 last.

    A trim whose 31 steps span a little more than a UI puts position 31 past position 0 of the
    next UI. That overlap, up to one nominal step, gives the step from 31 to 0 no width.
    """
    delays = np.asarray([_finite("trim delay", item) for item in delays])
    if delays.size != POSITIONS:
        raise EyeScanError(f"{delays.size} trim delays given, the axis has {POSITIONS}")
    inner = np.mod(np.diff(delays), 1.0)
    wrap = 1.0 - inner.sum()
    if np.any(inner <= 0) or wrap < -1.0 / POSITIONS:
        raise EyeScanError("the trim delays do not step once round a UI")
    return np.append(inner, max(wrap, 0.0))


def arc_width_ui(delays, start, length):
    """Width in UI of length passing positions from start on the circular axis.

    Each passing position stands for half the step to either neighbour, so uniform steps of
    1/32 UI give length/32 UI and the whole circle 1 UI.
    """
    steps = trim_steps_ui(delays)
    start = _whole("arc start", start, 0, POSITIONS - 1)
    length = _whole("arc length", length, 0, POSITIONS)
    places = (start + np.arange(length)) % POSITIONS
    return float(np.sum((steps[places - 1] + steps[places]) / 2))


def vref_step_mv(vdd):
    return 1e3 * (input_stage.vref(1, _finite("vdd", vdd)) - input_stage.vref(0, vdd))


def height_mv(codes, vdd):
    """Height in mV of codes passing Vref codes, each standing for one step of the ladder."""
    return _whole("passing codes", codes, 0, input_stage.VREF_CODES) * vref_step_mv(vdd)


def error_pct(scan, model):
    """100 |scan - model| / model."""
    scan = _finite("scan figure", scan)
    model = _finite("model figure", model)
    if scan < 0:
        raise EyeScanError(f"scan figure {scan} is negative")
    if model <= 0:
        raise EyeScanError(f"model figure {model} is not positive")
    return 100.0 * abs(scan - model) / model


@dataclass(frozen=True)
class ModelEye:
    width_ui: float
    left_ui: float
    right_ui: float
    height_mv: float
    bottom_mv: float
    top_mv: float
    decisions: int


def vertical_opening(filtered, time, decisions, samplers, sent_bits, parameters):
    """Gap in volts between the lowest 1 and the highest 0 of the filtered pad at the decision
    instants, each sampler's offset referred back through the slicer's gain and swing."""
    sent_bits = np.asarray(sent_bits)
    if sent_bits.size == 0 or not np.any(sent_bits == 1) or not np.any(sent_bits == 0):
        raise EyeScanError("the eye's height needs both 1s and 0s at the decision instants")
    swing = parameters.input_stage_swing_mv * 1e-3
    offsets = np.asarray(parameters.sampler_offset_mv)[np.asarray(samplers)] * 1e-3
    if np.any(np.abs(offsets) >= swing):
        raise EyeScanError("a sampler offset lies beyond the slicer's swing")
    shift = swing / parameters.input_stage_gain * np.arctanh(offsets / swing)
    level = value_at(time, filtered, decisions) - shift
    bottom = float(np.max(level[sent_bits == 0]))
    top = float(np.min(level[sent_bits == 1]))
    return bottom, top


def model_eye(parameters, place, vref_code, phase_ui=lane_schedule.BURST_B_PHASE):
    """The model's own eye of burst B's payload at one setting, from its waveforms.

    Width is the decision eye (margin.decision_eye): the slicer input's threshold crossings
    folded on the decision instants. Height is the vertical opening of the input stage's
    filtered pad voltage, the level that Vref is compared with, at the same decision instants.
    Neither passes through the samplers' decisions or a bit comparison.
    """
    run = lane_model.simulate(parameters, phase_ui, place, vref_code)
    found = margin.decision_eye(run, parameters, phase_ui)
    if found.fault:
        raise EyeScanError(f"the model has no eye at place {place}, Vref code {vref_code}: {found.fault}")

    _, time, _, filtered = lane_model.front_end(parameters, phase_ui)
    start_b, sent_b = run.plan["burst_b"]
    bounds = lane_schedule.boundaries(start_b, len(sent_b))
    latency = bitlib.latency_estimate(run.time, run.v, bounds, sent_b)
    decisions = run.instants + parameters.sampler_aperture_ps * 1e-12
    inside = (decisions >= bounds[8] + latency) & (decisions <= bounds[-1] + latency)
    inside[inside] = bitlib.bit_of_instant(decisions[inside], bounds, latency) >= 0
    sent = np.asarray(sent_b)[bitlib.bit_of_instant(decisions[inside], bounds, latency)]
    bottom, top = vertical_opening(filtered, time, decisions[inside], run.samplers[inside], sent, parameters)
    overall = found.report.overall
    return ModelEye(overall.width_ui, overall.left_ui, overall.right_ui, 1e3 * (top - bottom), 1e3 * bottom,
                    1e3 * top, int(inside.sum()))
