import math
from dataclasses import replace

import numpy as np
import pytest

from model import gated_ring
from model.parameters import LaneParameters

UI = 1 / 14e9


def test_ring_at_3g5_keeps_its_phase():
    parameters = LaneParameters(fll_error_ppm=0.0)
    assert parameters.sampling_interval == pytest.approx(UI, rel=1e-12)

    instants, samplers = gated_ring.sampling_instants([], 1.5 * UI, parameters.sampling_interval, 0.05,
                                                      start=0.3 * UI, stop=100 * UI)
    assert instants.size == 100
    assert np.allclose(instants, (0.3 + np.arange(100)) * UI, rtol=0, atol=1e-16)
    assert samplers.tolist() == [k % 4 for k in range(100)]


def test_ring_frequency_error_sets_the_interval():
    fast = LaneParameters(fll_error_ppm=1000.0)
    assert fast.sampling_interval == pytest.approx(UI / 1.001, rel=1e-12)
    slow = LaneParameters(ring_free_ghz=1.75, fll_error_ppm=0.0)
    assert slow.sampling_interval == pytest.approx(2 * UI, rel=1e-12)
    gated = LaneParameters(fll_error_ppm=100.0, ring_gated_ppm=-2100.0)
    assert gated.sampling_interval == pytest.approx(UI / 0.998, rel=1e-12)


@pytest.mark.parametrize("transition, landing, wanted", [
    (10.3, 11.8, -0.2),   # ring late, the stage before is forced
    (10.7, 12.2, 0.2),    # ring early, the due stage is held
])
def test_single_transition_lands_a_fixed_delay_after_it(transition, landing, wanted):
    instants, samplers = gated_ring.sampling_instants([transition * UI], 1.5 * UI, UI, 0.0, start=0.0, stop=20 * UI)
    assert np.allclose(instants[:12], np.arange(12) * UI, rtol=0, atol=1e-16)
    assert instants[12] == pytest.approx(landing * UI, abs=1e-16)
    assert instants[12] - 12 * UI == pytest.approx(wanted * UI, abs=1e-16)
    assert np.allclose(np.diff(instants[12:]), UI, rtol=0, atol=1e-16)
    assert samplers[12] == 0


def test_edge_between_two_windows_goes_to_either_neighbour():
    instants, _ = gated_ring.sampling_instants([10.0 * UI], 1.5 * UI, UI, 0.0, start=0.0, stop=20 * UI)
    assert np.min(np.abs(instants - 11.5 * UI)) < 1e-16
    assert np.all(np.diff(instants) > 0.5 * UI - 1e-16)
    assert np.all(np.diff(instants) < 1.5 * UI + 1e-16)
    assert instants.size in (20, 21)


def test_residual_falls_short_near_lock_and_not_at_half_ui():
    assert gated_ring.correction(0.1, 0.0) == pytest.approx(0.1)
    assert gated_ring.correction(0.1, 0.2) == pytest.approx(0.1 - 0.2 * 0.8)
    assert gated_ring.correction(-0.1, 0.2) == pytest.approx(-0.1 + 0.2 * 0.8)
    assert gated_ring.correction(0.5, 0.2) == pytest.approx(0.5)
    assert gated_ring.correction(0.0, 0.2) == 0.0
    with pytest.raises(ValueError, match="beyond"):
        gated_ring.correction(0.51, 0.05)


def test_residual_moves_the_landing():
    instants, _ = gated_ring.sampling_instants([10.3 * UI], 1.5 * UI, UI, 0.1, start=0.0, stop=20 * UI)
    # wanted -0.2 UI, applied -0.2 + 0.1 * 0.6
    assert instants[12] == pytest.approx((12 - 0.14) * UI, abs=1e-16)


def test_lock_delay_from_the_late_pulse():
    parameters = LaneParameters(edge_detector_delay_ps=50.0, edge_detector_width_ui=0.5, gating_lock_ui=0.25,
                                input_stage_data_delay_ps=10.0)
    late = 50e-12 + 0.5 * UI
    ring = 1.25 * UI
    assert late / UI == pytest.approx(1.2, abs=1e-3)
    assert gated_ring.lock_delay(parameters, 0) == pytest.approx(10e-12 + ring, abs=1e-16)
    assert gated_ring.lock_delay(parameters, 8) == pytest.approx(10e-12 + ring + 0.25 * UI, abs=1e-16)
    assert gated_ring.lock_delay(parameters, 40) == gated_ring.lock_delay(parameters, 8)

    later = replace(parameters, gating_lock_ui=0.15)
    assert gated_ring.lock_delay(later, 0) == pytest.approx(10e-12 + 2.15 * UI, abs=1e-16)
    assert math.isclose(gated_ring.lock_delay(later, 0) % UI, (10e-12 + 0.15 * UI) % UI, abs_tol=1e-16)
