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
