import math

import numpy as np
import pytest

from model.ring_frequency import RAIL_TIME_CONSTANT, Rail, RingCurve, RingFigureError, curve_from_figures

# the typical corner's ring deck figures, as the deck prints them
DECK_TT = {
    "ring_freq_200_ghz": 2.88083,
    "ring_freq_512_ghz": 3.68499,
    "ring_freq_820_ghz": 4.34543,
    "ring_freq_1023_ghz": 4.71395,
    "ring_code_3g5": 435.33681719,
}


def line_figures(code_3g5, lsb_ppm):
    """Deck figures of a ring whose frequency is a straight line through 3.5 GHz at code_3g5."""
    figures = {f"ring_freq_{code}_ghz": 3.5 * (1 + lsb_ppm * 1e-6 * (code - code_3g5)) for code in (200, 512, 820, 1023)}
    figures["ring_code_3g5"] = code_3g5
    return figures


def test_curve_passes_through_every_deck_figure():
    curve = curve_from_figures(DECK_TT, 0.70)
    for code in (200, 512, 820, 1023):
        assert curve.frequency(code) == pytest.approx(DECK_TT[f"ring_freq_{code}_ghz"] * 1e9, rel=1e-12)
    assert curve.frequency(435.33681719) == pytest.approx(3.5e9, rel=1e-12)
    assert curve.code_for(3.5e9) == pytest.approx(435.33681719, abs=1e-6)


def test_curve_rises_between_the_points():
    curve = curve_from_figures(DECK_TT, 0.70)
    codes = np.linspace(0, 1023, 4093)
    assert np.all(np.diff(curve.frequency(codes)) > 0)


def test_straight_line_is_kept_inside_and_beyond_the_points():
    curve = curve_from_figures(line_figures(600.0, 800.0), 0.70)
    for code in (0.0, 150.0, 333.3, 600.0, 911.7, 1023.0, 1100.0):
        assert curve.frequency(code) == pytest.approx(3.5e9 * (1 + 800e-6 * (code - 600)), rel=1e-12)
    assert curve.lsb_ppm(600.0) == pytest.approx(800.0, rel=1e-9)
    assert curve.lsb_ppm(100.0) == pytest.approx(800.0 / (1 - 800e-6 * 500), rel=1e-9)


def test_beyond_the_points_the_end_slopes_continue():
    curve = curve_from_figures(DECK_TT, 0.70)
    first = (3.5 - 2.88083) * 1e9 / (435.33681719 - 200)
    last = (4.71395 - 4.34543) * 1e9 / (1023 - 820)
    assert curve.frequency(100) == pytest.approx(2.88083e9 - 100 * first, rel=1e-12)
    assert curve.frequency(1100) == pytest.approx(4.71395e9 + 77 * last, rel=1e-12)


def test_supply_scales_the_frequency_up_with_vdd():
    curve = curve_from_figures(dict(DECK_TT, ring_supply_ppm_per_mv=80.0), 0.70)
    assert curve.supply_ppm_per_mv == 80.0
    assert curve.frequency(512, 0.70) == pytest.approx(3.68499e9, rel=1e-12)
    assert curve.frequency(512, 0.69) == pytest.approx(3.68499e9 * (1 - 800e-6), rel=1e-12)
    assert curve.frequency(512, 0.735) == pytest.approx(3.68499e9 * (1 + 2800e-6), rel=1e-12)
    assert curve.code_for(3.5e9, 0.69) > curve.code_for(3.5e9, 0.70)


def test_supply_given_apart_overrides_the_figures():
    curve = curve_from_figures(dict(DECK_TT, ring_supply_ppm_per_mv=80.0), 0.70, supply_ppm_per_mv=0.0)
    assert curve.frequency(512, 0.60) == pytest.approx(3.68499e9, rel=1e-12)
    assert curve_from_figures(DECK_TT, 0.70).supply_ppm_per_mv == 0.0


def test_code_3g5_on_a_sample_code_is_left_out():
    figures = line_figures(512.2, 700.0)
    curve = curve_from_figures(figures, 0.70)
    assert curve.codes == (200, 512, 820, 1023)


@pytest.mark.parametrize("name", ["ring_freq_200_ghz", "ring_freq_820_ghz", "ring_code_3g5"])
def test_missing_figure_raises(name):
    figures = dict(DECK_TT)
    del figures[name]
    with pytest.raises(RingFigureError, match=name):
        curve_from_figures(figures, 0.70)


@pytest.mark.parametrize("value", ["4.3x", None, float("nan"), float("inf"), ""])
def test_garbled_figure_raises(value):
    with pytest.raises(RingFigureError, match="ring_freq_820_ghz"):
        curve_from_figures(dict(DECK_TT, ring_freq_820_ghz=value), 0.70)


def test_frequency_falling_with_code_raises():
    # 512 and 820 swapped, as a deck that measured the wrong phase would print them
    with pytest.raises(RingFigureError, match="does not rise"):
        curve_from_figures(dict(DECK_TT, ring_freq_512_ghz=4.34543, ring_freq_820_ghz=3.68499), 0.70)


def test_code_3g5_on_the_wrong_side_raises():
    with pytest.raises(RingFigureError, match="does not rise"):
        curve_from_figures(dict(DECK_TT, ring_code_3g5=600.0), 0.70)


def test_unreachable_frequency_raises():
    curve = RingCurve((0.0, 1023.0), (1e9, 2e9), 0.70)
    with pytest.raises(RingFigureError, match="does not reach"):
        curve.code_for(1e12)


def test_rail_step_response():
    rail = Rail(100.0, time_constant=1e-9)
    mean = rail.step(200.0, 1e-9)
    assert rail.code == pytest.approx(200.0 - 100.0 / math.e, rel=1e-12)
    assert mean == pytest.approx(200.0 - 100.0 * (1 - 1 / math.e), rel=1e-12)
    for _ in range(40):
        rail.step(200.0, 1e-9)
    assert rail.code == pytest.approx(200.0, abs=1e-12)


def test_rail_steps_join_into_one_decay():
    whole, halves = Rail(0.0), Rail(0.0)
    whole.step(64.0, 2e-9)
    halves.step(64.0, 1e-9)
    halves.step(64.0, 1e-9)
    assert halves.code == pytest.approx(whole.code, rel=1e-12)
    assert RAIL_TIME_CONSTANT == 1e-9


def test_rail_filters_the_dither_to_its_mean():
    rail = Rail(512.0)
    pattern = [513.0, 511.0, 514.0, 510.0]
    means = [rail.step(pattern[k % 4], 1 / 875e6) for k in range(4000)]
    assert np.mean(means[-400:]) == pytest.approx(512.0, abs=1e-9)
    assert np.ptp(means[-400:]) < np.ptp(pattern) / 2


def test_rail_rejects_a_time_constant_that_is_not_positive():
    with pytest.raises(ValueError):
        Rail(0.0, time_constant=0.0)
