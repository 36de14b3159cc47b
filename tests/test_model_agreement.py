import math

import numpy as np
import pytest

from model import agreement, lane
from model import schedule as lane_schedule
from model.agreement import AgreementError, EyeMargin
from model.parameters import corner_like
from model.prbs import prbs7
from model.waveform import Waveform

UI = 1 / 14e9
START = 20 * UI
BITS = [1, 1] + prbs7()[:64].tolist() + [1, 1]


def known_eye(nrz, offsets_ui, aperture_ps=0.0):
    """Clean NRZ (crossings on the bit boundaries), instants at each bit's centre plus its sampler's offset."""
    time, v = nrz(BITS, START)
    samplers = np.arange(len(BITS)) % 4
    instants = START + (np.arange(len(BITS)) + 0.5 + np.asarray(offsets_ui)[samplers]) * UI
    return agreement.eye_margin(time, v, instants, samplers, (START + 2 * UI, START + 66 * UI), aperture_ps)


def test_centred_instants_have_a_full_eye_and_half_a_ui_of_margin(nrz):
    found = known_eye(nrz, [0.0, 0.0, 0.0, 0.0])
    assert found.eye_width_ui == pytest.approx(1.0, abs=1e-9)
    assert found.margin_ui == pytest.approx(0.5, abs=1e-9)


def test_margin_is_the_worst_side_of_the_worst_sampler(nrz):
    found = known_eye(nrz, [0.0, 0.1, 0.2, -0.05])
    # all samplers: the latest crossing before is 0.45 UI back, the earliest after 0.3 UI on
    assert found.eye_width_ui == pytest.approx(0.75, abs=1e-9)
    assert found.margin_ui == pytest.approx(0.3, abs=1e-9)
    assert (found.sampler, found.side) == (2, "right")

    early = known_eye(nrz, [0.0, -0.35, 0.1, 0.0])
    assert early.margin_ui == pytest.approx(0.15, abs=1e-9)
    assert (early.sampler, early.side) == (1, "left")


def test_aperture_moves_the_decision_instant(nrz):
    found = known_eye(nrz, [0.0, 0.0, 0.0, 0.0], aperture_ps=0.2 * UI * 1e12)
    assert found.eye_width_ui == pytest.approx(1.0, abs=1e-9)
    assert found.margin_ui == pytest.approx(0.3, abs=1e-9)
    assert found.side == "right"


def test_equal_lanes_agree_exactly():
    same = EyeMargin(0.7, 0.29, 0, "left", (0.0, 1.0))
    figures = agreement.agreement(same, same)
    assert figures["eye_width_error_pct"] == 0.0
    assert figures["margin_error_pct"] == 0.0


def test_a_factor_of_two_either_way():
    transistor = {"eye_width_ui": 0.3, "margin_ui": 0.1}
    double = agreement.agreement({"eye_width_ui": 0.6, "margin_ui": 0.2}, transistor)
    assert double["eye_width_error_pct"] == pytest.approx(100.0)
    assert double["margin_error_pct"] == pytest.approx(100.0)
    half = agreement.agreement({"eye_width_ui": 0.15, "margin_ui": 0.05}, transistor)
    assert half["eye_width_error_pct"] == pytest.approx(50.0)
    assert half["margin_error_pct"] == pytest.approx(50.0)
    # the transistor lane is the reference: the ratio is not symmetric
    assert agreement.error_pct(0.3, 0.6) == pytest.approx(50.0)
    assert agreement.error_pct(0.6, 0.3) == pytest.approx(100.0)


@pytest.mark.parametrize("transistor, reason", [
    ({"eye_width_ui": 0.0, "margin_ui": 0.1}, "not positive"),
    ({"eye_width_ui": 0.3, "margin_ui": 0.0}, "not positive"),
    ({"eye_width_ui": 0.3, "margin_ui": -0.02}, "not positive"),
    ({"margin_ui": 0.1}, "no transistor eye_width_ui"),
    ({"eye_width_ui": 0.3, "margin_ui": None}, "no transistor margin_ui"),
    ({"eye_width_ui": float("nan"), "margin_ui": 0.1}, "not finite"),
    ({"eye_width_ui": "wide", "margin_ui": 0.1}, "not a number"),
    (None, "no transistor lane measure"),
])
def test_a_missing_or_zero_transistor_figure_raises(transistor, reason):
    with pytest.raises(AgreementError, match=reason):
        agreement.agreement({"eye_width_ui": 0.3, "margin_ui": 0.1}, transistor)


def test_a_missing_model_figure_raises():
    with pytest.raises(AgreementError, match="no model margin_ui"):
        agreement.agreement({"eye_width_ui": 0.3}, {"eye_width_ui": 0.3, "margin_ui": 0.1})


def model_as_transistor_wave(run, vdd):
    """The model run written as the transistor lane's probes: outp - outn and four clocks that rise
    through vdd/2 at the model's sampling instants."""
    time = run.time
    columns = [time, run.v / 2, -run.v / 2]
    ramp = 4e-12
    for k in range(4):
        clock = np.zeros_like(time)
        for instant in run.instants[run.samplers == k]:
            rise = np.clip((time - instant) / ramp + 0.5, 0.0, 1.0)
            fall = np.clip((time - instant - UI) / ramp + 0.5, 0.0, 1.0)
            clock += vdd * (rise - fall)
        columns.append(clock)
    names = ["time", "v(xrx.outp)", "v(xrx.outn)"] + [f"v(xrx.clk{k})" for k in range(4)]
    return Waveform("model-as-lane", names, columns)


def test_the_model_agrees_with_itself_at_the_lane_codes():
    parameters = corner_like("tt")
    place, vref_code = 12, 33
    run = lane.simulate(parameters, lane_schedule.BURST_B_PHASE, place, vref_code)
    wave = model_as_transistor_wave(run, parameters.vdd)
    plan = lane_schedule.schedule()
    figures = agreement.lane_agreement(wave, plan, parameters.vdd, parameters, trim=place % 16,
                                       phase_sel=place // 16, vref_code=vref_code)
    assert figures["eye_width_error_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["margin_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert 0.25 < figures["transistor_eye_width_ui"] < 0.6
    assert 0.1 < figures["transistor_margin_ui"] < 0.3
    assert math.isfinite(figures["model_margin_ui"])

    # the same wave read half a UI off the model's place disagrees
    off = agreement.lane_agreement(wave, plan, parameters.vdd, parameters, trim=place % 16,
                                   phase_sel=1 - place // 16, vref_code=vref_code)
    assert off["margin_error_pct"] > 20.0


def test_a_place_off_the_axis_raises():
    with pytest.raises(AgreementError, match="outside 0 to 31"):
        agreement.model_eye_margin(corner_like("tt"), 32, 33)
