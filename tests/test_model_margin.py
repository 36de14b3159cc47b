import math
from dataclasses import replace

import numpy as np
import pytest

from bench import macgate_bench
from model import margin
from model.eye import Eye, EyeError, EyeReport
from model.margin import MarginError, PhaseEye, Side
from model.parameters import LaneParameters
from model.prbs import prbs7

UI = 1 / 14e9
UI_PS = UI * 1e12
START = 20 * UI
BITS = [1, 1] + prbs7()[:64].tolist() + [1, 1]
EDGE_SLOPE = 0.2 / (0.3 * UI_PS) * 1e3


def plan_sigma(run_ui, stage, edge=0.0):
    return math.sqrt(2 * run_ui * stage ** 2 + edge ** 2)


def sides_of(nrz, offset_ui, aperture_ui=0.0, shifts=None):
    time, v = nrz(BITS, START, shifts=shifts)
    instants = START + (np.arange(len(BITS)) + 0.5 + offset_ui) * UI
    samplers = np.arange(len(BITS)) % 4
    return margin.eye_sides(time, v, instants + aperture_ui * UI, samplers)


def test_q_factor_of_the_error_rates():
    assert margin.q_factor(1e-12) == pytest.approx(7.0345, abs=1e-4)
    assert margin.q_factor(1e-9) == pytest.approx(5.9978, abs=1e-4)
    assert margin.Q == pytest.approx(7.03, abs=0.01)


def test_longest_run():
    assert margin.longest_run([0, 0, 1, 1, 1, 0]) == 3
    assert margin.longest_run([1, 0, 0, 0, 0]) == 4
    assert margin.LONGEST_PRBS7_RUN == 7


def test_jitter_accumulates_over_two_stages_a_ui():
    assert margin.accumulated_jitter_ps(7, 0.1, 0.2) == pytest.approx(0.42426, abs=1e-5)
    assert margin.accumulated_jitter_ps(64, 0.1, 0.0) == pytest.approx(0.1 * math.sqrt(128))
    assert margin.accumulated_jitter_ps(7, 0.2, 0.0) == pytest.approx(2 * margin.accumulated_jitter_ps(7, 0.1, 0.0))


def test_dither_wander_is_one_step_over_one_controller_clock():
    assert margin.dither_wander_ui(1000) == pytest.approx(0.016)
    assert margin.dither_wander_ui(500) == pytest.approx(0.008)


def test_sides_and_slopes_of_a_known_eye(nrz):
    report, (left, right) = sides_of(nrz, 0.1)
    assert (left.name, right.name) == ("left", "right")
    assert left.space_ui == pytest.approx(0.6, abs=1e-9)
    assert right.space_ui == pytest.approx(0.4, abs=1e-9)
    assert left.slope_mv_per_ps == pytest.approx(EDGE_SLOPE, rel=1e-9)
    assert right.slope_mv_per_ps == pytest.approx(EDGE_SLOPE, rel=1e-9)
    assert report.overall.width_ui == pytest.approx(1.0, abs=1e-9)


def test_aperture_moves_the_sampling_point(nrz):
    _, (left, right) = sides_of(nrz, 0.0, aperture_ui=-0.15)
    assert left.space_ui == pytest.approx(0.35, abs=1e-9)
    assert right.space_ui == pytest.approx(0.65, abs=1e-9)


def two_slope_wave(count, rise_edge_ui, fall_edge_ui, rise_shift_ui):
    """1010... from a low start, rising transitions late by rise_shift_ui, each direction its own edge."""
    time, values, level = [START], [-0.1], -0.1
    for k in range(1, count):
        rising = k % 2 == 1
        centre = START + (k + (rise_shift_ui if rising else 0.0)) * UI
        half = (rise_edge_ui if rising else fall_edge_ui) * UI / 2
        time += [centre - half, centre + half]
        values += [level, -level]
        level = -level
    time.append(START + count * UI)
    values.append(level)
    return np.array(time), np.array(values)


def test_each_side_takes_the_slope_of_its_own_crossing():
    time, v = two_slope_wave(40, 0.2, 0.4, 0.1)
    instants = START + (np.arange(1, 39) + 0.5) * UI
    _, (left, right) = margin.eye_sides(time, v, instants, np.zeros(instants.size, dtype=int))
    assert left.space_ui == pytest.approx(0.4, abs=1e-9)
    assert right.space_ui == pytest.approx(0.5, abs=1e-9)
    assert left.slope_mv_per_ps == pytest.approx(200 / (0.2 * UI_PS), rel=1e-9)
    assert right.slope_mv_per_ps == pytest.approx(200 / (0.4 * UI_PS), rel=1e-9)


@pytest.mark.parametrize("offset_ui, side, space", [(0.1, "right", 0.4), (-0.1, "left", 0.4)])
def test_margin_of_a_known_eye_picks_the_worse_side(nrz, offset_ui, side, space):
    _, sides = sides_of(nrz, offset_ui)
    jitter = margin.accumulated_jitter_ps(7, 0.1, 0.0)
    found = margin.timing_margin(sides, jitter, 10.0, run_ui=7)

    expected = space - margin.Q * math.sqrt(14) * 0.1 / UI_PS - 3 * 10.0 / EDGE_SLOPE / UI_PS
    assert found.side.name == side
    assert found.margin_ui == pytest.approx(expected, abs=1e-9)
    assert found.margin_ui == pytest.approx(0.3181, abs=1e-4)


@pytest.mark.parametrize("order", [0, 1])
def test_unequal_sides_in_both_orders(order):
    sides = [Side("left", 0.30, 20.0), Side("right", 0.40, 20.0)]
    found = margin.timing_margin(sides[::-1] if order else sides, 0.4, 10.0)
    assert found.side.name == "left"
    assert found.margin_ui == pytest.approx(0.30 - margin.Q * 0.4 / UI_PS - 1.5 / UI_PS)


@pytest.mark.parametrize("order", [0, 1])
def test_a_slow_crossing_makes_the_wider_side_the_worse(order):
    sides = [Side("left", 0.30, 50.0), Side("right", 0.31, 5.0)]
    found = margin.timing_margin(sides[::-1] if order else sides, 0.0, 10.0)
    assert found.side.name == "right"
    assert found.margin_ui == pytest.approx(0.31 - 6.0 / UI_PS)


def test_twice_the_stage_jitter_moves_the_margin():
    sides = [Side("left", 0.35, 20.0), Side("right", 0.35, 20.0)]
    single = margin.timing_margin(sides, margin.accumulated_jitter_ps(7, 0.1, 0.2), 10.0).margin_ui
    double = margin.timing_margin(sides, margin.accumulated_jitter_ps(7, 0.2, 0.2), 10.0).margin_ui
    assert single - double == pytest.approx(margin.Q * (math.sqrt(0.6) - math.sqrt(0.18)) / UI_PS, abs=1e-9)
    assert single - double > 0.02


def test_plan_budget_of_the_timing_margin():
    # half eye 0.35 less phase 0.06, jitter 7.03 x 0.42 ps and 3 x 10 mV at 20 mV/ps
    found = margin.timing_margin([Side("left", 0.29, 20.0), Side("right", 0.41, 20.0)],
                                 margin.accumulated_jitter_ps(7, 0.1, 0.2), 10.0)
    assert found.jitter_ui == pytest.approx(0.041, abs=1e-3)
    assert found.offset_ui == pytest.approx(0.021, abs=1e-3)
    assert found.margin_ui == pytest.approx(0.23, abs=5e-3)
    assert found.side.name == "left"


def test_sampling_error_after_64_equal_bits_is_the_plan_budget():
    total, terms = margin.sampling_error(-0.06, 300, 64, margin.dither_wander_ui(1000),
                                         margin.accumulated_jitter_ps(64, 0.1, 0.0))
    assert terms["phase_error_ui"] == pytest.approx(0.06)
    assert terms["drift_ui"] == pytest.approx(0.0192)
    assert terms["dither_ui"] == pytest.approx(0.016)
    assert terms["jitter_ui"] == pytest.approx(margin.Q * 0.1 * math.sqrt(128) / UI_PS)
    assert total == pytest.approx(0.2066, abs=1e-4)

    doubled, _ = margin.sampling_error(-0.06, 300, 64, 0.016, margin.accumulated_jitter_ps(64, 0.2, 0.0))
    assert doubled - total == pytest.approx(terms["jitter_ui"])


@pytest.mark.parametrize("call", [
    lambda: margin.timing_margin([Side("left", float("nan"), 20.0)], 0.4, 10.0),
    lambda: margin.timing_margin([Side("left", 0.3, 0.0)], 0.4, 10.0),
    lambda: margin.timing_margin([Side("left", 0.3, 20.0)], "0.4", 10.0),
    lambda: margin.timing_margin([Side("left", 0.3, 20.0)], 0.4, -1.0),
    lambda: margin.timing_margin([Side("left", 0.3, 20.0)], None, 10.0),
    lambda: margin.timing_margin([], 0.4, 10.0),
    lambda: margin.accumulated_jitter_ps(7, float("inf"), 0.2),
    lambda: margin.sampling_error(0.05, "300", 64, 0.016, 1.0),
    lambda: margin.q_factor(0.0),
    lambda: margin.longest_run([]),
])
def test_garbled_inputs_fail(call):
    with pytest.raises(MarginError):
        call()


def test_an_eye_with_no_crossing_fails():
    time = np.linspace(0, 10 * UI, 101)
    with pytest.raises(EyeError):
        margin.eye_sides(time, np.full(time.size, 0.1), time[10:90:10], np.zeros(8, dtype=int))


def phase_eye(phase_ui, left, right, phase_error, slope=20.0):
    overall = Eye(-left * UI, right * UI, UI, 100)
    sampler = Eye((-0.3 - phase_error) * UI, (0.3 - phase_error) * UI, UI, 25)
    report = EyeReport(overall, {0: sampler}, 0)
    return PhaseEye(phase_ui, report, (Side("left", left, slope), Side("right", right, slope)))


def parameters_at(vdd=0.665):
    return replace(LaneParameters(), vdd=vdd, ring_stage_jitter_ps=0.1, edge_path_jitter_ps=0.2,
                   sampler_offset_sigma_mv=10.0, ring_dac_lsb_ppm=1000.0, ring_supply_ppm_per_mv=150.0)


def test_timing_figures_take_the_worst_arrival_phase():
    eyes = [phase_eye(0.0, 0.32, 0.30, 0.01), phase_eye(0.5, 0.27, 0.36, -0.045), phase_eye(0.75, 0.31, 0.31, 0.0)]
    figures = margin.timing_figures(parameters_at(), eyes)

    jitter7 = margin.Q * plan_sigma(7, 0.1, 0.2) / UI_PS
    offset = 30.0 / 20.0 / UI_PS
    assert figures["margin_ui"] == pytest.approx(0.27 - jitter7 - offset, abs=1e-9)
    assert figures["margin_side_ui"] == pytest.approx(0.27)
    assert figures["margin_side_is_right"] == 0
    assert figures["margin_arrival_phase_ui"] == 0.5
    assert figures["margin_slope_mv_per_ps"] == 20.0
    assert figures["margin_jitter_sigma_ps"] == pytest.approx(plan_sigma(7, 0.1, 0.2))

    jitter64 = margin.Q * plan_sigma(64, 0.1, 0.2) / UI_PS
    assert figures["cid64_phase_error_ui"] == pytest.approx(0.045)
    assert figures["cid64_error_ui"] == pytest.approx(0.045 + 0.0192 + 0.016 + jitter64, abs=1e-9)
    assert figures["cid64_step_error_ui"] == pytest.approx(0.045 + 5250e-6 * 64 + 0.016 + jitter64, abs=1e-9)

    jitter128 = margin.Q * plan_sigma(128, 0.1, 0.2) / UI_PS
    assert figures["cid128_margin_ui"] == pytest.approx(0.27 - jitter128 - offset - 0.0384 - 0.016, abs=1e-9)


def test_cid64_takes_the_phase_error_of_the_low_supply_training():
    eyes = [phase_eye(0.0, 0.32, 0.30, 0.01)]
    low = [phase_eye(0.0, 0.30, 0.30, 0.08)]
    figures = margin.timing_figures(parameters_at(0.70), eyes, low, ("cid64_error_ui", "cid64_step_error_ui"))
    assert figures["cid64_phase_error_ui"] == pytest.approx(0.08)
    assert figures["cid64_step_phase_error_ui"] == pytest.approx(0.01)
    assert "margin_ui" not in figures


def test_an_unmeasured_eye_or_unknown_figure_fails():
    eyes = [phase_eye(0.0, 0.32, 0.30, 0.01), PhaseEye(0.5, fault="no crossing")]
    with pytest.raises(MarginError, match="arrival phase 0.5"):
        margin.timing_figures(parameters_at(), eyes, wanted=("margin_ui",))
    with pytest.raises(MarginError, match="no model figure"):
        margin.timing_figures(parameters_at(), eyes[:1], wanted=("margin_pct",))


def test_bench_leaves_out_a_figure_without_its_block_inputs(capsys):
    eyes = [phase_eye(0.0, 0.32, 0.30, 0.01)]
    figures = {"sampler_offset_sigma_mv": 10.0, "sampler_aperture_ps": 0.0, "ring_dac_lsb_ppm": 1000.0,
               "ring_supply_ppm_per_mv": 150.0}
    result = macgate_bench.model_timing(figures, parameters_at(), eyes)
    assert result == {}
    said = capsys.readouterr().err
    for name in margin.INPUTS:
        assert f"{name} not computed: the blocks gave no ring_stage_jitter_ps" in said

    figures["ring_stage_jitter_ps"] = 0.1
    del figures["ring_supply_ppm_per_mv"]
    result = macgate_bench.model_timing(figures, parameters_at(), eyes)
    assert "cid64_step_error_ui" not in result
    assert {"margin_ui", "cid64_error_ui", "cid128_margin_ui"} <= set(result)
    assert "cid64_step_error_ui not computed: the blocks gave no ring_supply_ppm_per_mv" in capsys.readouterr().err
