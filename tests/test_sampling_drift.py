import math

import numpy as np
import pytest

from bench.lane import UI, LaneError, boundaries, mean_sampling_phase
from bench.sampling_drift import (MIN_CONCENTRATION, DriftError, circular_shift, condition_header, conditions,
                                  drift_figures, offset_from_centre)

LATENCY = 3.3 * UI

HEADER = """* tt
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25.0
.param vdd=0.7
.param rfactor=1.0
"""


def _instants(phases):
    phases = np.asarray(phases, dtype=float)
    return LATENCY + (np.arange(phases.size) + phases) * UI


def test_shift_crosses_the_wrap_both_ways():
    assert circular_shift(0.45, -0.45) == pytest.approx(0.1)
    assert circular_shift(-0.45, 0.45) == pytest.approx(-0.1)


def test_shift_keeps_its_sign_and_size():
    assert circular_shift(0.02, 0.08) == pytest.approx(0.06)
    assert circular_shift(0.08, 0.02) == pytest.approx(-0.06)
    assert circular_shift(-0.1, 0.1) == pytest.approx(0.2)


def test_offset_is_taken_from_the_middle_of_the_bit():
    assert offset_from_centre(0.5) == pytest.approx(0.0)
    assert offset_from_centre(0.62) == pytest.approx(0.12)
    assert offset_from_centre(0.05) == pytest.approx(-0.45)
    assert offset_from_centre(0.95) == pytest.approx(0.45)


@pytest.mark.parametrize("garbled", [math.nan, math.inf, "0.3", None, True])
def test_garbled_phase_raises(garbled):
    with pytest.raises(DriftError):
        circular_shift(0.1, garbled)
    with pytest.raises(DriftError):
        circular_shift(garbled, 0.1)


def test_mean_phase_across_the_bit_boundary():
    bounds = boundaries(0.0, 40)
    mean, concentration = mean_sampling_phase(_instants(np.where(np.arange(40) % 2, 0.97, 0.03)), bounds, LATENCY)
    assert min(mean, 1 - mean) < 1e-9
    assert concentration == pytest.approx(math.cos(2 * math.pi * 0.03))
    mean, concentration = mean_sampling_phase(_instants(np.full(40, 0.3)), bounds, LATENCY)
    assert mean == pytest.approx(0.3)
    assert concentration == pytest.approx(1.0)


def test_instants_spread_over_the_bit_have_no_concentration():
    bounds = boundaries(0.0, 40)
    _, concentration = mean_sampling_phase(_instants(np.arange(40) % 8 / 8), bounds, LATENCY)
    assert concentration < MIN_CONCENTRATION


def test_garbled_instants_raise():
    bounds = boundaries(0.0, 40)
    instants = _instants(np.full(40, 0.5))
    instants[20] = np.nan
    with pytest.raises(LaneError, match="finite"):
        mean_sampling_phase(instants, bounds, LATENCY)
    with pytest.raises(LaneError, match="no sampling instant"):
        mean_sampling_phase(np.array([]), bounds, LATENCY)


def _phases(trained, first, second):
    return {label: {"phase_ui": phase, "eye_phase_error_ui": phase}
            for label, phase in (("trained", trained), ("hot", first), ("low", second))}


def test_largest_shift_is_picked_in_either_order():
    found = drift_figures(_phases(0.02, 0.05, -0.07))
    assert found["hot_shift_ui"] == pytest.approx(0.03)
    assert found["low_shift_ui"] == pytest.approx(-0.09)
    assert found["drift_max_ui"] == pytest.approx(0.09)
    found = drift_figures(_phases(0.02, -0.07, 0.05))
    assert found["drift_max_ui"] == pytest.approx(0.09)
    assert found["low_eye_shift_ui"] == pytest.approx(0.03)


def test_drift_without_the_trained_condition_raises():
    with pytest.raises(DriftError):
        drift_figures({"hot": {"phase_ui": 0.1, "eye_phase_error_ui": 0.1}})
    with pytest.raises(DriftError):
        drift_figures({"trained": {"phase_ui": 0.1, "eye_phase_error_ui": 0.1}})


def test_header_takes_the_new_temperature_and_supply():
    text = condition_header(HEADER, 105.0, 0.665)
    assert ".temp 105\n" in text and ".param vdd=0.665\n" in text
    assert ".temp 25" not in text and "vdd=0.7\n" not in text
    assert ".param rfactor=1.0" in text


def test_header_without_one_temperature_or_supply_raises():
    with pytest.raises(DriftError):
        condition_header(HEADER.replace(".temp 25.0\n", ""), 105.0, 0.7)
    with pytest.raises(DriftError):
        condition_header(HEADER + ".param vdd=0.7\n", 105.0, 0.7)


def test_conditions_hold_the_corner_values_they_do_not_move():
    assert conditions("tt", 25.0, 0.7) == [("trained", 25.0, 0.7), ("at_105c", 105.0, 0.7),
                                           ("at_0v665", 25.0, 0.665), ("at_105c_0v665", 105.0, 0.665)]
    with pytest.raises(DriftError):
        conditions("sf", 25.0, 0.7)


def test_a_condition_that_fails_leaves_the_others_and_is_reported(tmp_path, monkeypatch):
    from bench import lane, sampling_drift

    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_TEMP", "25.0"), ("SIGNOFF_VDD", "0.7"),
                        ("SIGNOFF_HEADER", str(header))):
        monkeypatch.setenv(name, value)

    def ring_code(folder, deck, text):
        if "at_0v665" in str(folder) and "105c" not in str(folder):
            raise lane.LaneError("the ring deck printed no ring_code_3g5")
        return 430, {"ring_rail_v": 0.43}

    shifts = {"trained": -0.02, "at_105c": 0.04, "at_105c_0v665": 0.09}
    monkeypatch.setattr(lane, "ring_code", ring_code)
    monkeypatch.setattr(lane, "calibrate", lambda *args: {"position": 6, "vref_code": 35, "position_passes": 1})
    monkeypatch.setattr(sampling_drift, "burst_a_phase", lambda folder, *args: {
        "phase_ui": shifts[folder.parent.name], "eye_phase_error_ui": shifts[folder.parent.name]})
    figures, faults, _ = sampling_drift.measure(tmp_path / "drift")
    assert list(faults) == ["at_0v665"]
    assert figures["at_105c_shift_ui"] == pytest.approx(0.06)
    assert figures["drift_max_ui"] == pytest.approx(0.11)
    assert "at_0v665_shift_ui" not in figures
