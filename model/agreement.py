"""Agreement of the lane model with the transistor lane: eye width and timing margin of burst B.

Both lanes are measured by the same code on the same terms:

- the slicer input v (outp - outn) against 0 V;
- the decision instants, each sampling-clock instant plus the sampler's aperture
  (sampler_aperture_ps of the model's parameters, the same figure for both lanes);
- the window of burst B's payload at the slicer, from bit 8 (after the preamble) to the end
  of the burst, both shifted by the latency that bits.latency_estimate finds from the sent
  bits (the window that bench/lane.py's measure() and model/lane.py's measure() use);
- eye.measure_eye folded on those instants.

eye width: the eye of all samplers together, right - left, in UI (EyeReport.overall.width_ui).

timing margin: for every sampler, the smaller of the distance from its decision instants to the
latest threshold crossing before them (left) and to the earliest one after them (right), over all
its instants in the window; then the smallest over the four samplers. In UI, at the decision
instant. It is min over k of min(left_margin_ui, right_margin_ui) of sampler k's eye. A sampler
whose instants sit at the eye centre of a clean 1 UI eye has a margin of 0.5 UI.

The agreement figures are |model - transistor| / transistor x 100 for each, the transistor lane
the reference: eye_width_error_pct and margin_error_pct. A transistor figure that is missing,
not finite, zero or negative has no such ratio and raises AgreementError.
"""

import math
from dataclasses import dataclass

import numpy as np

from model import bits as bitlib
from model import eye
from model import lane as lane_model
from model import schedule as lane_schedule
from model.parameters import POSITIONS

FIGURES = ("eye_width_error_pct", "margin_error_pct")


class AgreementError(ValueError):
    pass


@dataclass(frozen=True)
class EyeMargin:
    """Eye width and timing margin of one lane, in UI, with the sampler and side that set the margin."""
    eye_width_ui: float
    margin_ui: float
    sampler: int
    side: str
    window: tuple


def burst_b_window(time, v, plan):
    """Burst B's payload window at the slicer: bit 8 to the burst's end, plus the latency."""
    start_b, sent_b = plan["burst_b"]
    bounds = lane_schedule.boundaries(start_b, len(sent_b))
    latency = bitlib.latency_estimate(time, v, bounds, sent_b)
    return (bounds[8] + latency, bounds[-1] + latency)


def eye_margin(time, v, instants, samplers, window, aperture_ps=0.0):
    """Eye width and timing margin of v folded on the decision instants (instants + aperture).

    The eye width is that of all samplers; the margin is the smallest distance from a decision
    instant to the eye's edge, worst side of the worst sampler (see the module's docstring).
    """
    instants = np.asarray(instants, dtype=float) + float(aperture_ps) * 1e-12
    report = eye.measure_eye(time, v, instants, samplers, window=window)
    found = []
    for sampler, own in sorted(report.samplers.items()):
        found.append((own.left_margin_ui, sampler, "left"))
        found.append((own.right_margin_ui, sampler, "right"))
    margin, sampler, side = min(found)
    return EyeMargin(float(report.overall.width_ui), float(margin), int(sampler), side,
                     (float(window[0]), float(window[1])))


def transistor_eye_margin(wave, plan, vdd, aperture_ps=0.0):
    """The transistor lane's burst B from its waveform (the probes that bench/lane.py writes):
    slicer outp - outn, sampling instants at the clocks' rising vdd/2 crossings, as measure() does."""
    v = lane_schedule.slicer(wave)
    instants, samplers = eye.sampling_instants(wave.time, lane_schedule.clocks(wave), vdd)
    return eye_margin(wave.time, v, instants, samplers, burst_b_window(wave.time, v, plan), aperture_ps)


def model_eye_margin(parameters, place, vref_code, phase_ui=lane_schedule.BURST_B_PHASE):
    """The lane model's burst B at one trim place (16 x phase_sel + trim), Vref code and arrival
    phase, measured as the transistor lane is, at the model's own decision instants."""
    if not 0 <= int(place) < POSITIONS or int(place) != place:
        raise AgreementError(f"place {place} is outside 0 to {POSITIONS - 1}")
    run = lane_model.simulate(parameters, phase_ui, int(place), int(vref_code))
    return eye_margin(run.time, run.v, run.instants, run.samplers, burst_b_window(run.time, run.v, run.plan),
                      parameters.sampler_aperture_ps)


def _figure(name, value):
    if value is None:
        raise AgreementError(f"no {name}")
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise AgreementError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value):
        raise AgreementError(f"{name} = {value} is not finite")
    return float(value)


def error_pct(model, transistor, name="figure"):
    """|model - transistor| / transistor x 100; the transistor figure must be a positive number."""
    reference = _figure(f"transistor {name}", transistor)
    if reference <= 0:
        raise AgreementError(f"transistor {name} = {reference:.4g} is not positive, so no error in % of it")
    return abs(_figure(f"model {name}", model) - reference) / reference * 100.0


def agreement(model, transistor):
    """eye_width_error_pct and margin_error_pct of two EyeMargin (or dicts with eye_width_ui and
    margin_ui), with the four figures behind them."""
    def get(side, label, name):
        if side is None:
            raise AgreementError(f"no {label} lane measure")
        value = side.get(name) if isinstance(side, dict) else getattr(side, name, None)
        return _figure(f"{label} {name}", value)

    figures = {
        "model_eye_width_ui": get(model, "model", "eye_width_ui"),
        "transistor_eye_width_ui": get(transistor, "transistor", "eye_width_ui"),
        "model_margin_ui": get(model, "model", "margin_ui"),
        "transistor_margin_ui": get(transistor, "transistor", "margin_ui"),
    }
    figures["eye_width_error_pct"] = error_pct(figures["model_eye_width_ui"], figures["transistor_eye_width_ui"],
                                               "eye_width_ui")
    figures["margin_error_pct"] = error_pct(figures["model_margin_ui"], figures["transistor_margin_ui"], "margin_ui")
    return figures


def lane_agreement(wave, plan, vdd, parameters, trim, phase_sel, vref_code):
    """Both lanes at the transistor lane's codes and burst B's arrival phase, and their agreement.

    wave is the transistor lane's waveform of plan (schedule() of model/schedule.py), trim,
    phase_sel and vref_code the codes it ran with; parameters are the model's at that corner.
    """
    transistor = transistor_eye_margin(wave, plan, vdd, parameters.sampler_aperture_ps)
    phase_ui = round((plan["burst_b"][0] - plan["burst_a"][0]) / lane_schedule.UI % 1.0, 9)
    model = model_eye_margin(parameters, 16 * int(phase_sel) + int(trim), vref_code, phase_ui)
    return agreement(model, transistor)
