import numpy as np
import pytest

from model import edge_detector
from model.parameters import LaneParameters

UI = 1 / 14e9


def crossings(*times):
    return np.array(times) * UI


def test_isolated_bit_shorter_than_the_shortest_bit_is_swallowed():
    found = crossings(0.0, 10.0, 11.0, 20.0)
    old = LaneParameters(edge_detector_shortest_bit_ui=1.2)
    assert np.allclose(edge_detector.passed(found, UI, old), crossings(0.0, 20.0))


def test_isolated_bit_longer_than_the_shortest_bit_passes():
    found = crossings(0.0, 10.0, 10.63, 20.0)
    repaired = LaneParameters(edge_detector_shortest_bit_ui=0.6)
    assert np.allclose(edge_detector.passed(found, UI, repaired), found)


def test_only_the_short_bit_is_swallowed():
    found = crossings(0.0, 2.0, 2.5, 5.0, 7.0)
    parameters = LaneParameters(edge_detector_shortest_bit_ui=0.6)
    assert np.allclose(edge_detector.passed(found, UI, parameters), crossings(0.0, 5.0, 7.0))


def test_pulse_follows_the_crossing():
    parameters = LaneParameters(input_stage_data_delay_ps=10.0, edge_detector_delay_ps=80.0)
    assert edge_detector.pulse_times(crossings(3.0), parameters)[0] == pytest.approx(3 * UI + 90e-12, abs=1e-16)


def test_transitions_closer_than_the_pulse_width_merge_into_one_pulse():
    parameters = LaneParameters(edge_detector_shortest_bit_ui=0.0, edge_detector_width_ui=0.45)
    found = crossings(0.0, 10.0, 10.4, 20.0, 20.5)
    # a 0.4 UI bit merges into the pulse of its first transition, a 0.5 UI bit does not
    assert np.allclose(edge_detector.passed(found, UI, parameters), crossings(0.0, 10.0, 20.0, 20.5))
    wide = LaneParameters(edge_detector_shortest_bit_ui=0.0, edge_detector_width_ui=0.62)
    assert np.allclose(edge_detector.passed(found, UI, wide), crossings(0.0, 10.0, 20.0))


def test_a_run_of_short_bits_makes_one_pulse_at_its_first_transition():
    parameters = LaneParameters(edge_detector_shortest_bit_ui=0.0, edge_detector_width_ui=0.45)
    found = crossings(5.0, 5.3, 5.6, 5.9, 7.0)
    assert np.allclose(edge_detector.passed(found, UI, parameters), crossings(5.0, 7.0))


def test_swallowing_comes_before_merging():
    # the 0.3 UI bit is swallowed whole, so the transition 0.4 UI after it stands alone
    parameters = LaneParameters(edge_detector_shortest_bit_ui=0.35, edge_detector_width_ui=0.5)
    found = crossings(0.0, 10.0, 10.3, 10.7, 20.0)
    assert np.allclose(edge_detector.passed(found, UI, parameters), crossings(0.0, 10.7, 20.0))
    # without it the three transitions chain into one pulse
    plain = LaneParameters(edge_detector_shortest_bit_ui=0.0, edge_detector_width_ui=0.5)
    assert np.allclose(edge_detector.passed(found, UI, plain), crossings(0.0, 10.0, 20.0))
