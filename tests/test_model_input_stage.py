import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import input_stage
from model.parameters import LaneParameters, ParameterError, corner_like, from_figures

DECK = Path(__file__).resolve().parent.parent / "bench" / "decks" / "input_stage_ac.sp"


def two_poles(frequencies, bw_ghz):
    pole = bw_ghz * 1e9 / math.sqrt(2 ** (1 / 2) - 1)
    return 1 / (1 + 1j * np.asarray(frequencies) / pole) ** 2


def deck_figures(zero, degeneration_pole, amplifier_pole, poles):
    db, deg = input_stage.zero_pole_db_deg(input_stage.RESPONSE_POINTS_GHZ, zero, degeneration_pole,
                                           amplifier_pole, poles)
    figures = {}
    for point, magnitude, phase in zip(input_stage.RESPONSE_POINTS_GHZ, db, deg):
        figures[f"input_stage_db_{point}ghz"] = float(magnitude)
        figures[f"input_stage_deg_{point}ghz"] = float(phase)
    return figures


def test_zero_pole_response_is_its_equation():
    parameters = LaneParameters(input_stage_degeneration_zero_ghz=4.0, input_stage_degeneration_pole_ghz=8.0,
                                input_stage_amplifier_pole_ghz=30.0, input_stage_amplifier_poles=3)
    f = np.array([0.0, 4e9, 1e12])
    expected = (1 + 1j * f / 4e9) / (1 + 1j * f / 8e9) / (1 + 1j * f / 30e9) ** 3
    assert input_stage.response(f, parameters) == pytest.approx(expected, rel=1e-12)

    # twice the gain above the degeneration pole, before the amplifier's poles
    assert abs(input_stage.response([0.0], parameters)[0]) == pytest.approx(1.0)
    without_amplifier = replace(parameters, input_stage_amplifier_pole_ghz=1e6)
    assert abs(input_stage.response([200e9], without_amplifier)[0]) == pytest.approx(2.0, rel=1e-3)

    db, deg = input_stage.zero_pole_db_deg([1.0, 7.0, 20.0], 4.0, 8.0, 30.0, 3)
    at = np.array([1e9, 7e9, 20e9])
    assert db == pytest.approx(20 * np.log10(np.abs(input_stage.response(at, parameters))), abs=1e-9)
    assert deg == pytest.approx(np.degrees(np.angle(input_stage.response(at, parameters))), abs=1e-9)


def test_no_peaking_figures_keep_the_two_pole_response():
    figures = {"input_stage_bw_ghz": 27.86, "input_stage_gain": 24.4, "input_stage_peaking_db": 2.43}
    assert input_stage.fitted_figures(figures) == {}

    f = np.linspace(0.0, 1e12, 2001)
    for parameters in (LaneParameters(), corner_like("ss"), from_figures(figures)):
        assert np.array_equal(input_stage.response(f, parameters), two_poles(f, parameters.input_stage_bw_ghz))


def test_fit_recovers_a_synthetic_zero_and_poles():
    fit = input_stage.fit_response(input_stage.RESPONSE_POINTS_GHZ,
                                   *input_stage.zero_pole_db_deg(input_stage.RESPONSE_POINTS_GHZ, 3.2, 4.8, 35.0, 3))
    assert fit.zero_ghz == pytest.approx(3.2, rel=1e-4)
    assert fit.degeneration_pole_ghz == pytest.approx(4.8, rel=1e-4)
    assert fit.amplifier_pole_ghz == pytest.approx(35.0, rel=1e-4)
    assert fit.poles == 3
    assert fit.error_db < 1e-4 and fit.error_deg < 1e-3


def test_fitted_figures_reproduce_the_deck_points():
    figures = deck_figures(5.0, 12.0, 25.0, 3)
    fitted = input_stage.fitted_figures(figures)
    assert fitted["input_stage_degeneration_zero_ghz"] == pytest.approx(5.0, rel=1e-4)
    assert fitted["input_stage_degeneration_pole_ghz"] == pytest.approx(12.0, rel=1e-4)
    assert fitted["input_stage_amplifier_pole_ghz"] == pytest.approx(25.0, rel=1e-4)
    assert fitted["input_stage_fit_db"] < 1e-4

    parameters = from_figures({**figures, **fitted})
    f = np.array(input_stage.RESPONSE_POINTS_GHZ) * 1e9
    db = 20 * np.log10(np.abs(input_stage.response(f, parameters)))
    assert db == pytest.approx([figures[f"input_stage_db_{point}ghz"] for point in input_stage.RESPONSE_POINTS_GHZ],
                               abs=1e-3)


def test_fit_error_is_reported_up_to_20_ghz():
    figures = deck_figures(5.0, 12.0, 25.0, 3)
    figures["input_stage_db_14ghz"] += 0.3
    figures["input_stage_db_40ghz"] += 5.0
    fitted = input_stage.fitted_figures(figures)
    assert 0.1 < fitted["input_stage_fit_db"] < 0.5


def test_missing_or_garbled_response_figures_fail():
    figures = deck_figures(5.0, 12.0, 25.0, 3)
    del figures["input_stage_deg_7ghz"]
    with pytest.raises(ParameterError, match="input_stage_deg_7ghz"):
        input_stage.fitted_figures(figures)

    for value in ("fast", float("nan"), None, True):
        garbled = dict(deck_figures(5.0, 12.0, 25.0, 3), input_stage_db_20ghz=value)
        with pytest.raises(ParameterError, match="input_stage_db_20ghz"):
            input_stage.fitted_figures(garbled)

    with pytest.raises(ParameterError):
        input_stage.fit_response([1.0, 2.0], [0.0, 0.1], [0.0, -1.0])


def test_unusable_response_parameters_fail():
    with pytest.raises(ParameterError, match="finite"):
        from_figures({"input_stage_degeneration_zero_ghz": "low"})
    with pytest.raises(ParameterError, match="whole number"):
        input_stage.response([1e9], LaneParameters(input_stage_amplifier_poles=2.5))
    with pytest.raises(ParameterError, match="no pole"):
        input_stage.response([1e9], LaneParameters(input_stage_degeneration_zero_ghz=4.0))
    with pytest.raises(ParameterError, match="negative"):
        input_stage.response([1e9], LaneParameters(input_stage_amplifier_pole_ghz=-1.0))


def test_deck_prints_every_point_the_fit_reads():
    text = DECK.read_text()
    loop = re.search(r"(?m)^foreach f ([\d ]+)$", text)
    assert loop, "the AC deck has no foreach loop of response frequencies"
    assert tuple(int(point) for point in loop.group(1).split()) == input_stage.RESPONSE_POINTS_GHZ
    assert "meas ac input_stage_db_{$f}ghz" in text and "meas ac input_stage_deg_{$f}ghz" in text


def test_data_delay_is_the_edge_latency_less_the_detector_delay():
    ui_ps = 1e12 / 14e9
    found = input_stage.data_delay_figures({"edge_latency_ui": 1.0, "edge_detector_delay_ps": 56.0})
    assert found["input_stage_data_delay_ps"] == pytest.approx(ui_ps - 56.0)
    assert input_stage.data_delay_figures({"edge_latency_ui": 1.0}) == {}
    with pytest.raises(ParameterError):
        input_stage.data_delay_figures({"edge_latency_ui": 0.5, "edge_detector_delay_ps": 56.0})
    with pytest.raises(ParameterError):
        input_stage.data_delay_figures({"edge_latency_ui": float("nan"), "edge_detector_delay_ps": 56.0})
