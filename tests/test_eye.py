import numpy as np
import pytest

from model.eye import EyeError, measure_eye, sampling_instants
from model.prbs import prbs7

UI = 1 / 14e9
START = 20 * UI
BITS = [1, 1] + prbs7()[:64].tolist() + [1, 1]


def approx_ui(value):
    return pytest.approx(value, abs=1e-6)


def transition_shifts(late, early):
    """Every other transition late by late UI, the rest early by early UI."""
    shifts = np.zeros(len(BITS) + 1)
    transitions = [k for k in range(1, len(BITS)) if BITS[k] != BITS[k - 1]]
    shifts[transitions[0::2]] = late * UI
    shifts[transitions[1::2]] = -early * UI
    return shifts


def sampled_eye(nrz, offsets, late=0.0, early=0.0, **options):
    time, v = nrz(BITS, START, shifts=transition_shifts(late, early))
    samplers = np.arange(len(BITS)) % len(offsets)
    instants = START + (np.arange(len(BITS)) + 0.5 + np.array(offsets)[samplers]) * UI
    return measure_eye(time, v, instants, samplers, **options)


def test_offset_sampling_gives_phase_error(nrz):
    report = sampled_eye(nrz, [0.2])
    eye = report.overall

    assert eye.left_ui == approx_ui(-0.7)
    assert eye.right_ui == approx_ui(0.3)
    assert eye.width_ui == approx_ui(1.0)
    assert eye.centre_ui == approx_ui(-0.2)
    assert eye.phase_error_ui == approx_ui(0.2)
    assert eye.left_margin_ui == approx_ui(0.7)
    assert eye.right_margin_ui == approx_ui(0.3)
    assert eye.phase_error == pytest.approx(0.2 * UI, abs=1e-6 * UI)
    assert eye.width == pytest.approx(UI, abs=1e-6 * UI)
    assert report.worst_phase_error_ui == approx_ui(0.2)


def test_early_sampling_gives_negative_phase_error(nrz):
    eye = sampled_eye(nrz, [-0.15]).overall

    assert eye.phase_error_ui == approx_ui(-0.15)
    assert eye.left_margin_ui == approx_ui(0.35)
    assert eye.right_margin_ui == approx_ui(0.65)


def test_larger_jitter_on_left(nrz):
    eye = sampled_eye(nrz, [0.0], late=0.12, early=0.05).overall

    assert eye.left_margin_ui == approx_ui(0.38)
    assert eye.right_margin_ui == approx_ui(0.45)
    assert eye.width_ui == approx_ui(0.83)
    assert eye.phase_error_ui == approx_ui(-0.035)
    assert eye.left_margin == pytest.approx(0.38 * UI, abs=1e-6 * UI)


def test_larger_jitter_on_right(nrz):
    eye = sampled_eye(nrz, [0.0], late=0.05, early=0.12).overall

    assert eye.left_margin_ui == approx_ui(0.45)
    assert eye.right_margin_ui == approx_ui(0.38)
    assert eye.width_ui == approx_ui(0.83)
    assert eye.phase_error_ui == approx_ui(0.035)


@pytest.mark.parametrize("offsets, worst, phase_error", [
    ([0.08, -0.11, 0.02, 0.0], 1, -0.11),
    ([-0.08, 0.11, 0.02, 0.0], 1, 0.11),
    ([-0.11, 0.08, 0.0, 0.02], 0, -0.11),
    ([0.11, -0.08, 0.0, 0.02], 0, 0.11),
])
def test_worst_sampler(nrz, offsets, worst, phase_error):
    report = sampled_eye(nrz, offsets)

    assert report.worst_sampler == worst
    assert report.worst_phase_error_ui == approx_ui(phase_error)
    for k, offset in enumerate(offsets):
        assert report.samplers[k].phase_error_ui == approx_ui(offset)
        assert report.samplers[k].width_ui == approx_ui(1.0)


def test_overall_eye_spans_sampler_spread(nrz):
    eye = sampled_eye(nrz, [0.08, -0.11, 0.02, 0.0]).overall

    assert eye.left_ui == approx_ui(-0.39)
    assert eye.right_ui == approx_ui(0.42)
    assert eye.width_ui == approx_ui(0.81)


def test_threshold_is_used(nrz):
    time, v = nrz(BITS, START, low=0.0, high=0.2)
    instants = START + (np.arange(len(BITS)) + 0.7) * UI
    samplers = np.zeros(len(BITS), dtype=int)

    eye = measure_eye(time, v, instants, samplers, threshold=0.1).overall

    assert eye.phase_error_ui == approx_ui(0.2)
    with pytest.raises(EyeError, match="never crosses"):
        measure_eye(time, v, instants, samplers)


def test_window_selects_instants(nrz):
    time, v = nrz(BITS, START)
    offsets = np.where(np.arange(len(BITS)) < 30, 0.3, -0.1)
    instants = START + (np.arange(len(BITS)) + 0.5 + offsets) * UI
    samplers = np.zeros(len(BITS), dtype=int)

    eye = measure_eye(time, v, instants, samplers, window=(START + 30 * UI, START + 80 * UI))

    assert eye.overall.phase_error_ui == approx_ui(-0.1)
    assert eye.overall.instant_count == len(BITS) - 30


def test_empty_window_raises(nrz):
    time, v = nrz(BITS, START)
    instants = START + (np.arange(len(BITS)) + 0.5) * UI
    samplers = np.arange(len(BITS)) % 4

    with pytest.raises(EyeError, match="no sampling instant"):
        measure_eye(time, v, instants, samplers, window=(0.0, START))
    with pytest.raises(EyeError, match="no sampling instant"):
        measure_eye(time, v, [], [])


def test_no_crossing_on_a_side_raises(nrz):
    time, v = nrz([1] * 10 + [0] * 10, 0.0)

    with pytest.raises(EyeError, match="no threshold crossing before"):
        measure_eye(time, v, [9.5 * UI], [0])
    with pytest.raises(EyeError, match="no threshold crossing after"):
        measure_eye(time, v, [10.5 * UI], [0])
    with pytest.raises(EyeError, match="never crosses"):
        measure_eye(*nrz([1] * 10, 0.0), [5.5 * UI], [0])


def test_crossing_beyond_span_is_ignored(nrz):
    time, v = nrz([1] * 10 + [0] * 10, 0.0)

    eye = measure_eye(time, v, [9.5 * UI, 10.5 * UI, 12.5 * UI], [0, 0, 0]).overall
    assert eye.left_ui == approx_ui(-0.5)
    assert eye.right_ui == approx_ui(0.5)

    # transitions at 5, 10 and 19 UI
    time, v = nrz([1] * 5 + [0] * 5 + [1] * 9 + [0] * 5, 0.0)
    with pytest.raises(EyeError, match="no threshold crossing after"):
        measure_eye(time, v, [6.0 * UI], [0])
    with pytest.raises(EyeError, match="no threshold crossing before"):
        measure_eye(time, v, [18.0 * UI], [0])


def test_search_span_is_one_and_a_half_ui(nrz):
    time, v = nrz([1] * 5 + [0] * 5 + [1] * 9 + [0] * 5, 0.0)

    eye = measure_eye(time, v, [6.4 * UI, 8.6 * UI], [0, 0]).overall
    assert eye.width_ui == approx_ui(2.8)

    with pytest.raises(EyeError, match="no threshold crossing"):
        measure_eye(time, v, [6.6 * UI, 8.4 * UI], [0, 0])


def test_sampling_instants_from_clocks(nrz):
    grid = np.arange(-2 * UI, 14 * UI, UI / 40)
    clocks = [
        np.interp(grid, *nrz([0, 0, 1, 1] * 3, k * UI - 2 * UI, low=0.0, high=0.7))
        for k in range(4)
    ]

    instants, samplers = sampling_instants(grid, clocks, 0.7)

    assert instants == pytest.approx(UI * np.arange(12), abs=0.01 * UI)
    assert samplers.tolist() == [0, 1, 2, 3] * 3


def test_dead_clock_raises():
    grid = np.linspace(0.0, 10 * UI, 101)

    with pytest.raises(EyeError, match="clock 0 never rises"):
        sampling_instants(grid, [np.zeros_like(grid)], 0.7)


def test_bit_rate_sets_unit_interval(nrz):
    unit_interval = 1 / 16e9
    time, v = nrz(BITS, START, unit_interval=unit_interval, edge=0.3 * unit_interval)
    instants = START + (np.arange(len(BITS)) + 0.7) * unit_interval
    samplers = np.zeros(len(BITS), dtype=int)

    eye = measure_eye(time, v, instants, samplers, bit_rate=16e9).overall

    assert eye.width_ui == approx_ui(1.0)
    assert eye.phase_error_ui == approx_ui(0.2)
    assert eye.width == pytest.approx(unit_interval, abs=1e-6 * unit_interval)
