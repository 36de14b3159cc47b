import math
from dataclasses import replace

import numpy as np
import pytest

from model import gated_ring
from model.gated_ring import Law
from model.parameters import LaneParameters

UI = 1 / 14e9


def test_ring_at_3g5_keeps_its_phase():
    parameters = LaneParameters(fll_error_ppm=0.0)
    assert parameters.sampling_interval == pytest.approx(UI, rel=1e-12)

    instants, samplers = gated_ring.sampling_instants([], Law.ideal(1.5 * UI, 0.05), parameters.sampling_interval,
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
    instants, samplers = gated_ring.sampling_instants([transition * UI], Law.ideal(1.5 * UI), UI, start=0.0,
                                                      stop=20 * UI)
    assert np.allclose(instants[:12], np.arange(12) * UI, rtol=0, atol=1e-16)
    assert instants[12] == pytest.approx(landing * UI, abs=1e-16)
    assert instants[12] - 12 * UI == pytest.approx(wanted * UI, abs=1e-16)
    assert np.allclose(np.diff(instants[12:]), UI, rtol=0, atol=1e-16)
    assert samplers[12] == 0


def test_edge_between_two_windows_goes_to_either_neighbour():
    instants, _ = gated_ring.sampling_instants([10.0 * UI], Law.ideal(1.5 * UI), UI, start=0.0, stop=20 * UI)
    assert np.min(np.abs(instants - 11.5 * UI)) < 1e-16
    assert np.all(np.diff(instants) > 0.5 * UI - 1e-16)
    assert np.all(np.diff(instants) < 1.5 * UI + 1e-16)
    assert instants.size in (20, 21)


@pytest.mark.parametrize("far, held", [(0.5, False), (0.65, True)])
def test_far_window_boundary_turns_a_hold_into_a_force(far, held):
    # the edge arrives 0.55 UI after the locked phase: a hold of 0.55 or a force of 0.45
    rule = replace(Law.ideal(1.5 * UI), far_ui=far)
    instants, samplers = gated_ring.sampling_instants([10.05 * UI], rule, UI, start=0.0, stop=20 * UI)
    landed = int(np.argmin(np.abs(instants - 11.55 * UI)))
    assert instants[landed] == pytest.approx(11.55 * UI, abs=1e-16)
    assert landed == (11 if held else 12)
    assert instants[landed] - landed * UI == pytest.approx((0.55 if held else -0.45) * UI, abs=1e-16)


def test_residual_falls_short_near_lock_and_not_at_half_ui():
    assert gated_ring.correction(0.1, 0.0) == pytest.approx(0.1)
    assert gated_ring.correction(0.1, 0.2) == pytest.approx(0.1 - 0.2 * 0.8)
    assert gated_ring.correction(-0.1, 0.2) == pytest.approx(-0.1 + 0.2 * 0.8)
    assert gated_ring.correction(0.5, 0.2) == pytest.approx(0.5)
    assert gated_ring.correction(0.0, 0.2) == 0.0
    with pytest.raises(ValueError, match="not finite"):
        gated_ring.correction(float("nan"), 0.05)


def test_far_window_corrections_fall_short_by_the_sweep_residual():
    assert gated_ring.correction(0.6, 0.2, 0.35) == pytest.approx(0.25)
    assert gated_ring.correction(-0.55, 0.2, 0.35) == pytest.approx(-0.2)
    assert gated_ring.correction(-1.25, 0.2, 0.0) == pytest.approx(-1.25)
    assert gated_ring.correction(0.45, 0.2, 0.35) == pytest.approx(0.45 - 0.2 * 0.1)


def test_residual_moves_the_landing():
    instants, _ = gated_ring.sampling_instants([10.3 * UI], Law.ideal(1.5 * UI, 0.1), UI, start=0.0, stop=20 * UI)
    # wanted -0.2 UI, applied -0.2 + 0.1 * 0.6
    assert instants[12] == pytest.approx((12 - 0.14) * UI, abs=1e-16)


# a lane locked on edges at whole UI: the pulse 1.1 UI after the crossing, the late pulse 0.5 UI
# later, an event of 0.4 UI, the realigned clock 2.3 UI after the pulse and 3.4 UI after the crossing
EVENT = Law(pulse=1.1 * UI, landing=3.4 * UI, late=0.5 * UI, event=0.4 * UI, held_landing=2.3 * UI, far_ui=0.5)


def short_bit(rule, spacing):
    """A transition on the locked phase at 10 UI and a second one spacing UI later."""
    return gated_ring.sampling_instants([10.0 * UI, (10.0 + spacing) * UI], rule, UI, start=0.4 * UI, stop=30 * UI)


def test_pulse_during_an_event_reads_the_held_ring_and_takes_the_far_window():
    instants, samplers = short_bit(replace(EVENT, advance=0), 0.75)

    # the first transition leaves the ring where it was
    assert np.allclose(instants[:14], (0.4 + np.arange(14)) * UI, rtol=0, atol=1e-16)
    # the second pulse, 0.75 UI on and inside busy (0 to 0.9 UI), reads the ring as it
    # stands at 13.4 UI and moves the instant two on instead of the next
    assert instants[14] == pytest.approx(14.4 * UI, abs=1e-16)
    assert instants[15] == pytest.approx(14.15 * UI, abs=1e-16)
    assert samplers[14:16].tolist() == [2, 3]
    # the ring moved a whole interval and a quarter the wrong way: bit 14 has two instants
    assert np.floor(instants[14] / UI) == np.floor(instants[15] / UI) == 14
    assert np.allclose(np.diff(instants[15:]), UI, rtol=0, atol=1e-16)


def test_pulse_before_the_late_pulse_is_busy_from_the_capture():
    # busy starts at the first pulse's capture, so a second pulse 0.45 UI on, before the late
    # pulse, takes the next window as one inside the event does
    instants, samplers = short_bit(EVENT, 0.45)
    assert np.allclose(instants[:14], (0.4 + np.arange(14)) * UI, rtol=0, atol=1e-16)
    assert instants[14] == pytest.approx(13.85 * UI, abs=1e-16)
    assert samplers[14] == 2


def test_pulse_during_an_event_takes_the_next_window_in_the_new_ring():
    instants, samplers = short_bit(EVENT, 0.75)
    assert np.allclose(instants[:14], (0.4 + np.arange(14)) * UI, rtol=0, atol=1e-16)
    assert instants[14] == pytest.approx(14.15 * UI, abs=1e-16)
    assert samplers[14] == 2
    assert np.all(np.diff(instants) > 0)
    assert np.allclose(np.diff(instants[14:]), UI, rtol=0, atol=1e-16)


@pytest.mark.parametrize("spacing", [0.95, 1.2])
def test_pulse_after_busy_reads_the_free_ring_under_either_rule(spacing):
    old, _ = short_bit(replace(EVENT, advance=0), spacing)
    new, _ = short_bit(EVENT, spacing)
    assert np.allclose(old, new, rtol=0, atol=1e-16)
    assert np.all(np.diff(old) > 0)


def test_lock_delay_lands_after_the_event():
    parameters = LaneParameters(edge_detector_delay_ps=50.0, gating_late_delay_ui=0.5, gating_event_ui=0.0,
                                gating_lock_ui=0.25, input_stage_data_delay_ps=10.0)
    late = 50e-12 + 0.5 * UI
    ring = 1.25 * UI
    assert late / UI == pytest.approx(1.2, abs=1e-3)
    assert gated_ring.lock_delay(parameters, 0) == pytest.approx(10e-12 + ring, abs=1e-16)
    assert gated_ring.lock_delay(parameters, 8) == pytest.approx(10e-12 + ring + 0.25 * UI, abs=1e-16)
    assert gated_ring.lock_delay(parameters, 40) == gated_ring.lock_delay(parameters, 8)

    later = replace(parameters, gating_lock_ui=0.15)
    assert gated_ring.lock_delay(later, 0) == pytest.approx(10e-12 + 2.15 * UI, abs=1e-16)
    assert math.isclose(gated_ring.lock_delay(later, 0) % UI, (10e-12 + 0.15 * UI) % UI, abs_tol=1e-16)

    # an event of 0.4 UI ends at 1.6 UI, past the locked phase at 1.25 UI
    held = replace(parameters, gating_event_ui=0.4)
    assert gated_ring.lock_delay(held, 0) == pytest.approx(10e-12 + 2.25 * UI, abs=1e-16)


def test_landing_from_the_gating_sweep_replaces_the_locked_phase():
    parameters = LaneParameters(edge_detector_delay_ps=50.0, gating_lock_ui=0.25, input_stage_data_delay_ps=10.0,
                                gating_landing_ui=3.01)
    assert gated_ring.ring_landing(parameters) == pytest.approx(10e-12 + 3.01 * UI, abs=1e-16)
    rule = gated_ring.law(replace(parameters, gating_event_advance=0), 8)
    assert rule.landing == pytest.approx(10e-12 + 3.26 * UI, abs=1e-16)
    assert rule.held_landing == pytest.approx(3.01 * UI - 50e-12, abs=1e-16)
    assert rule.pulse == pytest.approx(60e-12, abs=1e-16)
    assert (rule.late, rule.event) == pytest.approx((0.5 * UI, 0.5 * UI))
    assert rule.advance == 0


def test_second_edge_of_a_two_bit_run_reads_the_running_ring_after_busy():
    # pulses 1.75 UI apart; busy ends 0.9 UI after the first late pulse's rise without a tail
    instants, samplers = short_bit(EVENT, 1.75)
    assert instants[13] == pytest.approx(13.4 * UI, abs=1e-16)
    # the second target, 15.15 UI, is two windows on: bit 14 keeps its instant
    assert instants[14] == pytest.approx(14.4 * UI, abs=1e-16)
    assert instants[15] == pytest.approx(15.15 * UI, abs=1e-16)
    assert samplers[13:16].tolist() == [1, 2, 3]


def test_busy_tail_past_the_second_edge_of_a_two_bit_run_skips_a_bit():
    # busy to 0.5 + 0.4 + 1.0 = 1.9 UI after the first pulse covers the second pulse at 1.75 UI,
    # which then takes the next window: bit 14 has no sampling instant
    instants, samplers = short_bit(replace(EVENT, busy_tail=1.0 * UI), 1.75)
    assert instants[13] == pytest.approx(13.4 * UI, abs=1e-16)
    assert instants[14] == pytest.approx(15.15 * UI, abs=1e-16)
    assert samplers[13:15].tolist() == [1, 2]
    assert not np.any((instants >= 14 * UI) & (instants < 15 * UI))
