import argparse
import json
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import schedule as lane_schedule
from model import bits as bitlib
from model import clock_trim, eye, prbs
from model import lane as lane_model
from model.parameters import UNIT_INTERVAL, ParameterError
from model.waveform import WaveformError, crossings

ERROR_RATE = 1e-12
OFFSET_SIGMAS = 3
STAGES_PER_UI = 2
CONTROL_CLOCK_UI = 16
FLL_RESIDUAL_PPM = 300.0
CID_SUPPLY = 0.665
CID_BITS = 64
CID_LONG_BITS = 128
SUPPLY_STEP_MV = 35.0

# block figures behind each model figure; the bench computes a figure only when the blocks gave all of them
INPUTS = {
    "margin_ui": ("ring_stage_jitter_ps", "sampler_offset_sigma_mv", "sampler_aperture_ps"),
    "cid64_error_ui": ("ring_stage_jitter_ps", "ring_dac_lsb_ppm", "sampler_aperture_ps"),
    "cid64_step_error_ui": ("ring_stage_jitter_ps", "ring_dac_lsb_ppm", "ring_supply_ppm_per_mv",
                            "sampler_aperture_ps"),
    "cid128_margin_ui": ("ring_stage_jitter_ps", "sampler_offset_sigma_mv", "ring_dac_lsb_ppm",
                         "sampler_aperture_ps"),
}


class MarginError(ValueError):
    pass


def _number(name, value, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise MarginError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise MarginError(f"{name} = {value} is not finite")
    if low is not None and value < low:
        raise MarginError(f"{name} = {value} is below {low}")
    return float(value)


def q_factor(error_rate):
    """Gaussian tail in sigmas for a bit error rate, 0.5 erfc(q / sqrt 2) = error_rate."""
    error_rate = _number("error rate", error_rate)
    if not 0 < error_rate < 0.5:
        raise MarginError(f"error rate {error_rate} is outside 0 to 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > error_rate:
            low = middle
        else:
            high = middle
    return (low + high) / 2


Q = q_factor(ERROR_RATE)


def longest_run(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MarginError("no bits to find a run in")
    changes = np.flatnonzero(np.diff(bits) != 0)
    edges = np.concatenate([[-1], changes, [bits.size - 1]])
    return int(np.max(np.diff(edges)))


LONGEST_PRBS7_RUN = longest_run(prbs.prbs7())


def accumulated_jitter_ps(run_ui, stage_jitter_ps, edge_path_jitter_ps):
    """RMS jitter of a sampling instant run_ui after the correction of the last transition.

    Every ring stage switched since then adds its own jitter, two stages to a UI, on top of
    the edge path's jitter, which moved the ring at the correction.
    """
    run_ui = _number("run", run_ui, 0)
    stage = _number("ring_stage_jitter_ps", stage_jitter_ps, 0)
    edge = _number("edge_path_jitter_ps", edge_path_jitter_ps, 0)
    return math.sqrt(STAGES_PER_UI * run_ui * stage ** 2 + edge ** 2)


def dither_wander_ui(lsb_ppm):
    """Peak phase wander of the second-order MASH dither, one DAC step of frequency over one
    controller clock."""
    return _number("ring_dac_lsb_ppm", lsb_ppm, 0) * 1e-6 * CONTROL_CLOCK_UI


def drift_ui(ppm, run_ui):
    return abs(_number("frequency error", ppm)) * 1e-6 * _number("run", run_ui, 0)


@dataclass(frozen=True)
class Side:
    name: str
    space_ui: float
    slope_mv_per_ps: float


@dataclass(frozen=True)
class Margin:
    side: Side
    run_ui: float
    jitter_ps: float
    offset_sigma_mv: float
    jitter_ui: float
    offset_ui: float
    drift_ui: float
    dither_ui: float

    @property
    def margin_ui(self):
        return self.side.space_ui - self.jitter_ui - self.offset_ui - self.drift_ui - self.dither_ui


def side_margin(side, jitter_ps, offset_sigma_mv, run_ui=0.0, drift=0.0, dither=0.0):
    """One side of the eye from the sampling point, less Q sigma of jitter, the crossing shift of
    a 3 sigma offset at that side's slope, the drift and the dither wander."""
    space = _number(f"{side.name} side", side.space_ui)
    slope = _number(f"{side.name} slope", side.slope_mv_per_ps)
    if slope <= 0:
        raise MarginError(f"{side.name} slope {slope} mV/ps is not positive")
    jitter = _number("jitter", jitter_ps, 0)
    sigma = _number("sampler_offset_sigma_mv", offset_sigma_mv, 0)
    shift_ps = OFFSET_SIGMAS * sigma / slope
    unit = UNIT_INTERVAL * 1e12
    return Margin(replace(side, space_ui=space, slope_mv_per_ps=slope), run_ui, jitter, sigma,
                  Q * jitter / unit, shift_ps / unit, _number("drift", drift, 0), _number("dither", dither, 0))


def timing_margin(sides, jitter_ps, offset_sigma_mv, run_ui=0.0, drift=0.0, dither=0.0):
    """The worse side after every term; the first of equal ones."""
    sides = list(sides)
    if not sides:
        raise MarginError("no eye sides given")
    margins = [side_margin(side, jitter_ps, offset_sigma_mv, run_ui, drift, dither) for side in sides]
    return min(margins, key=lambda margin: margin.margin_ui)


def sampling_error(phase_error_ui, ppm, run_ui, dither, jitter_ps):
    """Sampling point against eye centre after run_ui equal bits, with its terms, in UI."""
    terms = {
        "phase_error_ui": abs(_number("phase error", phase_error_ui)),
        "drift_ui": drift_ui(ppm, run_ui),
        "dither_ui": _number("dither", dither, 0),
        "jitter_ui": Q * _number("jitter", jitter_ps, 0) / (UNIT_INTERVAL * 1e12),
    }
    return sum(terms.values()), terms


def _slope_at(time, v, at):
    k = np.clip(np.searchsorted(time, at) - 1, 0, time.size - 2)
    return abs((v[k + 1] - v[k]) / (time[k + 1] - time[k]))


def eye_sides(time, v, instants, samplers, window=None, threshold=0.0):
    """Eye report of v folded on the instants and its two sides, each with the slope of the
    crossing that bounds it."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    instants = np.asarray(instants, dtype=float)
    report = eye.measure_eye(time, v, instants, samplers, threshold=threshold, window=window)
    inside = instants if window is None else instants[(instants >= window[0]) & (instants <= window[1])]
    found = np.sort(crossings(time, v, threshold))

    sides = []
    for name, offset, space in (("left", report.overall.left, report.overall.left_margin_ui),
                                ("right", report.overall.right, report.overall.right_margin_ui)):
        # the bounding crossing lies exactly offset away from at least one instant
        candidates = inside + offset
        nearest = np.clip(np.searchsorted(found, candidates), 1, found.size - 1)
        below, above = found[nearest - 1], found[nearest]
        distance = np.minimum(np.abs(candidates - below), np.abs(above - candidates))
        best = int(np.argmin(distance))
        at = below[best] if abs(candidates[best] - below[best]) <= abs(above[best] - candidates[best]) else above[best]
        sides.append(Side(name, space, _slope_at(time, v, at) * 1e-9))
    return report, tuple(sides)


@dataclass(frozen=True)
class PhaseEye:
    phase_ui: float
    report: object = None
    sides: tuple = ()
    fault: str = ""


def decision_eye(run, parameters, phase_ui):
    """Burst B's eye on the decision instants (clock plus aperture), in the lane's window; an eye
    that cannot be measured keeps its reason."""
    start_b, sent_b = run.plan["burst_b"]
    bounds = lane_schedule.boundaries(start_b, len(sent_b))
    try:
        latency = bitlib.latency_estimate(run.time, run.v, bounds, sent_b)
        window = (bounds[8] + latency, bounds[-1] + latency)
        decisions = run.instants + parameters.sampler_aperture_ps * 1e-12
        report, sides = eye_sides(run.time, run.v, decisions, run.samplers, window=window)
    except (eye.EyeError, bitlib.BitsError, WaveformError) as fault:
        return PhaseEye(phase_ui, fault=str(fault))
    return PhaseEye(phase_ui, report, sides)


def _measured(eyes):
    if not eyes:
        raise MarginError("no eyes given")
    for item in eyes:
        if item.fault:
            raise MarginError(f"no eye at arrival phase {item.phase_ui:.4g} UI: {item.fault}")
    return eyes


def sweep(parameters, place, vref_code, phases=lane_model.ARRIVAL_PHASES):
    """The lane model's rows at each arrival phase, and burst B's decision eye at each."""
    rows, eyes = [], []
    for k in range(phases):
        run = lane_model.simulate(parameters, k / phases, place, vref_code)
        rows.append({"phase_ui": k / phases, **lane_model.measure(run)})
        eyes.append(decision_eye(run, parameters, k / phases))
    return rows, eyes


def worst_margin(eyes, jitter_ps, offset_sigma_mv, run_ui=0.0, drift=0.0, dither=0.0):
    found = [(timing_margin(item.sides, jitter_ps, offset_sigma_mv, run_ui, drift, dither), item)
             for item in _measured(eyes)]
    return min(found, key=lambda pair: pair[0].margin_ui)


def worst_phase_error(eyes):
    return lane_model.worst((item.report.worst_phase_error_ui for item in _measured(eyes)), key=abs)


def _margin_terms(prefix, margin, phase_ui):
    return {
        f"{prefix}_side_ui": margin.side.space_ui,
        f"{prefix}_side_is_right": int(margin.side.name == "right"),
        f"{prefix}_slope_mv_per_ps": margin.side.slope_mv_per_ps,
        f"{prefix}_run_ui": margin.run_ui,
        f"{prefix}_jitter_sigma_ps": margin.jitter_ps,
        f"{prefix}_jitter_ui": margin.jitter_ui,
        f"{prefix}_offset_sigma_mv": margin.offset_sigma_mv,
        f"{prefix}_offset_ui": margin.offset_ui,
        f"{prefix}_arrival_phase_ui": phase_ui,
    }


def timing_figures(parameters, eyes, low_eyes=None, wanted=tuple(INPUTS)):
    """The model's timing rows and their terms from the decision eyes of the trained lane.

    eyes are those of the corner's training; low_eyes those trained at CID_SUPPLY, or None
    when the corner runs there already.
    """
    unknown = set(wanted) - set(INPUTS)
    if unknown:
        raise MarginError(f"no model figure {', '.join(sorted(unknown))}")
    stage = parameters.ring_stage_jitter_ps
    edge = parameters.edge_path_jitter_ps
    figures = {"margin_stage_jitter_ps": stage, "margin_edge_path_jitter_ps": edge, "margin_q": Q}

    if "margin_ui" in wanted:
        jitter = accumulated_jitter_ps(LONGEST_PRBS7_RUN, stage, edge)
        margin, item = worst_margin(eyes, jitter, parameters.sampler_offset_sigma_mv, LONGEST_PRBS7_RUN)
        figures["margin_ui"] = margin.margin_ui
        figures.update(_margin_terms("margin", margin, item.phase_ui))

    dither = dither_wander_ui(parameters.ring_dac_lsb_ppm)
    jitter64 = accumulated_jitter_ps(CID_BITS, stage, edge)
    if "cid64_error_ui" in wanted:
        phase = worst_phase_error(eyes if low_eyes is None else low_eyes)
        total, terms = sampling_error(phase, FLL_RESIDUAL_PPM, CID_BITS, dither, jitter64)
        figures["cid64_error_ui"] = total
        figures.update({f"cid64_{name}": value for name, value in terms.items()})
        figures["cid64_jitter_sigma_ps"] = jitter64

    if "cid64_step_error_ui" in wanted:
        step_ppm = parameters.ring_supply_ppm_per_mv * SUPPLY_STEP_MV
        total, terms = sampling_error(worst_phase_error(eyes), step_ppm, CID_BITS, dither, jitter64)
        figures["cid64_step_error_ui"] = total
        figures.update({f"cid64_step_{name}": value for name, value in terms.items()})
        figures["cid64_step_ppm"] = step_ppm

    if "cid128_margin_ui" in wanted:
        jitter = accumulated_jitter_ps(CID_LONG_BITS, stage, edge)
        margin, item = worst_margin(eyes, jitter, parameters.sampler_offset_sigma_mv, CID_LONG_BITS,
                                    drift_ui(FLL_RESIDUAL_PPM, CID_LONG_BITS), dither)
        figures["cid128_margin_ui"] = margin.margin_ui
        figures.update(_margin_terms("cid128", margin, item.phase_ui))
        figures["cid128_drift_ui"] = margin.drift_ui
        figures["cid128_dither_ui"] = margin.dither_ui
    return figures


def low_supply_eyes(parameters, train=lane_model.train):
    """Decision eyes with the lane trained at CID_SUPPLY, or None when parameters are there already."""
    if abs(parameters.vdd - CID_SUPPLY) < 1e-9:
        return None
    low = replace(parameters, vdd=CID_SUPPLY)
    found = train(low)
    return sweep(low, found.place, found.vref_code)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.margin",
                                     description="Timing margin and sampling error after equal bits, lane model.")
    parser.add_argument("--corner", default="tt", help="corner-like set of plan values: tt, ss or ff")
    parser.add_argument("--figures", metavar="JSON", help="block figures that replace the set's values")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="one parameter")
    arguments = parser.parse_args(argv)

    try:
        parameters = lane_model.parameters_from(arguments)
        given = set(json.loads(Path(arguments.figures).read_text())) if arguments.figures else set()
        given |= {item.partition("=")[0] for item in arguments.set}
        planned = sorted({name for names in INPUTS.values() for name in names} - given)
        if planned:
            print(f"model.margin: plan values for {', '.join(planned)}", file=sys.stderr)

        found = lane_model.train(parameters)
        rows, eyes = sweep(parameters, found.place, found.vref_code)
        figures = {"model_trained_position": found.place, "model_vref_code": found.vref_code,
                   **lane_model.summary(rows)}
        figures.update(timing_figures(parameters, eyes, low_supply_eyes(parameters)))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    except (ParameterError, clock_trim.TrainingError, lane_model.LaneModelError, MarginError, eye.EyeError,
            WaveformError, ValueError, OSError) as error:
        print(f"model.margin: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
