import json
import math

import numpy as np
import pytest

from bench import training_bench
from model import eye_scan
from model.parameters import LaneParameters, corner_like

UNIFORM = tuple(k / 32 for k in range(32))

# position 16 placed late: step 15 is 3/64 UI and step 16 is 1/64 UI
JOINED = tuple(k / 32 + (3 / 64 - 1 / 32 if k == 16 else 0) for k in range(32))

GOOD = {"corner": "tt", "calibration_ended": 1, "train_done": 1, "cal_fail": 0, "training_reads": 128,
        "trained_place": 12, "trained_vref_code": 33, "scan_busy": 0, "scan_done": 1, "scan_fail": 0,
        "scan_bursts": 95, "scan_width": 12, "scan_width_start": 7, "scan_height": 16,
        "scan_height_bottom": 25, "scan_rows": {}}


def test_uniform_arc_is_its_count_of_steps():
    assert eye_scan.arc_width_ui(UNIFORM, 7, 12) == pytest.approx(12 / 32)
    assert eye_scan.arc_width_ui(UNIFORM, 3, 32) == pytest.approx(1.0)
    assert eye_scan.arc_width_ui(UNIFORM, 3, 0) == 0.0


def test_arc_through_31_and_0_is_one_eye():
    assert eye_scan.arc_width_ui(UNIFORM, 28, 8) == pytest.approx(0.25)
    assert eye_scan.arc_width_ui(JOINED, 28, 8) == pytest.approx(0.25)
    assert eye_scan.arc_width_ui(JOINED, 31, 2) == pytest.approx(2 / 32)


def test_axis_past_one_ui_gives_the_overlap_no_width():
    # 31 steps of 0.0326 UI span 1.0106 UI: position 31 lies 0.0106 UI past position 0 of the next UI
    long_axis = tuple(1.2 + k * 0.0326 for k in range(32))
    assert eye_scan.arc_width_ui(long_axis, 30, 4) == pytest.approx((0.0326 / 2 + 0.0326 + 0.0326 / 2) + 0.0326 / 2 * 2)
    assert eye_scan.arc_width_ui(long_axis, 31, 2) == pytest.approx(0.0326 / 2 + 0.0326 / 2)
    assert eye_scan.arc_width_ui(long_axis, 5, 4) == pytest.approx(4 * 0.0326)
    # more than one nominal step past the UI is no trim axis
    with pytest.raises(eye_scan.EyeScanError):
        eye_scan.arc_width_ui(tuple(k * 0.0335 for k in range(32)), 0, 4)


def test_uneven_steps_count_half_each_side():
    assert eye_scan.arc_width_ui(JOINED, 16, 1) == pytest.approx((3 / 64 + 1 / 64) / 2)
    assert eye_scan.arc_width_ui(JOINED, 15, 2) == pytest.approx(9 / 128)
    assert eye_scan.arc_width_ui(JOINED, 15, 1) == pytest.approx((1 / 32 + 3 / 64) / 2)


@pytest.mark.parametrize("delays", [UNIFORM[:31], UNIFORM[:31] + (math.nan,), UNIFORM[::-1],
                                    tuple(k / 16 for k in range(32))])
def test_garbled_trim_delays_raise(delays):
    with pytest.raises(eye_scan.EyeScanError):
        eye_scan.arc_width_ui(delays, 0, 4)


@pytest.mark.parametrize("start, length", [(32, 4), (-1, 4), (0, 33), (0, -1), (0, 2.0), (True, 3), (0, None)])
def test_arc_outside_the_axis_raises(start, length):
    with pytest.raises(eye_scan.EyeScanError):
        eye_scan.arc_width_ui(UNIFORM, start, length)


def test_height_in_ladder_steps():
    assert eye_scan.height_mv(15, 0.70) == pytest.approx(65.625)
    assert eye_scan.height_mv(1, 0.665) == pytest.approx(4.15625)
    assert eye_scan.height_mv(0, 0.70) == 0.0


@pytest.mark.parametrize("codes", [65, -1, 1.5, True, None, "15"])
def test_height_of_garbled_codes_raises(codes):
    with pytest.raises(eye_scan.EyeScanError):
        eye_scan.height_mv(codes, 0.70)


def test_error_against_the_model_in_both_orders():
    assert eye_scan.error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert eye_scan.error_pct(1.0, 1.1) == pytest.approx(100 / 11)
    assert eye_scan.error_pct(0.375, 0.375) == 0.0


@pytest.mark.parametrize("scan, model", [(None, 1.0), (1.0, None), ("0.3", 1.0), (math.nan, 1.0), (1.0, math.inf),
                                         (1.0, 0.0), (1.0, -0.5), (-0.1, 1.0)])
def test_error_of_garbled_figures_raises(scan, model):
    with pytest.raises(eye_scan.EyeScanError):
        eye_scan.error_pct(scan, model)


def test_vertical_opening_of_known_levels():
    time = np.arange(8) * 1e-12
    filtered = np.array([0.50, 0.46, 0.55, 0.44, 0.50, 0.46, 0.55, 0.44])
    parameters = LaneParameters()
    bottom, top = eye_scan.vertical_opening(filtered, time, time[:4], np.arange(4), [1, 0, 1, 0], parameters)
    assert (bottom, top) == pytest.approx((0.46, 0.50))

    # a sampler that needs 30 mV more at its output needs 10 mV more at the pad with a gain of 3
    offset = LaneParameters(sampler_offset_mv=(30.0, 30.0, 30.0, 30.0))
    shift = 0.4 / 3 * math.atanh(0.03 / 0.4)
    bottom, top = eye_scan.vertical_opening(filtered, time, time[:4], np.arange(4), [1, 0, 1, 0], offset)
    assert (bottom, top) == pytest.approx((0.46 - shift, 0.50 - shift))

    # bits read the other way round give a closed eye
    bottom, top = eye_scan.vertical_opening(filtered, time, time[:4], np.arange(4), [0, 1, 0, 1], parameters)
    assert top - bottom == pytest.approx(0.44 - 0.55)


def test_vertical_opening_needs_both_levels():
    time = np.arange(4) * 1e-12
    with pytest.raises(eye_scan.EyeScanError):
        eye_scan.vertical_opening(np.full(4, 0.5), time, time, np.arange(4), [1, 1, 1, 1], LaneParameters())


def test_model_eye_at_the_typical_trained_setting():
    found = eye_scan.model_eye(corner_like("tt"), 12, 33)
    assert found.decisions == 127
    assert 0.33 < found.width_ui < 0.42
    assert 60 < found.height_mv < 80
    assert found.bottom_mv < 1e3 * (0.5 + 0.00625 * 33) * 0.70 < found.top_mv


def test_figures_of_a_good_record():
    printed = training_bench.figures(dict(GOOD), corner_like("tt"))
    assert printed["eyescan_width_ui"] == pytest.approx(0.375)
    assert printed["eyescan_height_mv"] == pytest.approx(70.0)
    model = eye_scan.model_eye(corner_like("tt"), 12, 33)
    assert printed["eyescan_width_error_pct"] == pytest.approx(100 * abs(0.375 - model.width_ui) / model.width_ui)
    assert printed["eyescan_height_error_pct"] == pytest.approx(100 * abs(70.0 - model.height_mv) / model.height_mv)
    # the model's column holds its edge path at the trained code 33, as the logic does during a scan
    assert (printed["model_passing_width_positions"], printed["model_passing_height_codes"]) == (12, 16)
    assert printed["eyescan_logic_misses"] == 0


@pytest.mark.parametrize("change, misses", [({"scan_width": 11}, 1), ({"scan_width_start": 8, "scan_height": 15}, 2),
                                            ({"scan_height_bottom": 26}, 1)])
def test_scan_against_the_model_passing_settings(change, misses):
    printed = training_bench.figures({**GOOD, **change}, corner_like("tt"))
    assert printed["eyescan_logic_misses"] == misses


@pytest.mark.parametrize("change", [{"calibration_ended": 0}, {"cal_fail": 1}, {"train_done": 0},
                                    {"scan_fail": 1, "scan_done": 0}, {"scan_busy": 1}, {"scan_width": 40},
                                    {"trained_place": "12"}])
def test_failed_runs_raise(change):
    with pytest.raises(training_bench.TrainingBenchError):
        training_bench.figures({**GOOD, **change}, corner_like("tt"))


@pytest.mark.parametrize("name", ["scan_width", "trained_vref_code", "scan_done"])
def test_record_without_a_scan_figure_raises(name):
    record = {key: value for key, value in GOOD.items() if key != name}
    with pytest.raises(training_bench.TrainingBenchError):
        training_bench.figures(record, corner_like("tt"))


def test_records_read_from_file(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(GOOD))
    assert training_bench.read_record(good) == GOOD

    (tmp_path / "garbled.json").write_text('{"corner": "tt", "train_')
    (tmp_path / "list.json").write_text("[1, 2]")
    (tmp_path / "short.json").write_text(json.dumps({"corner": "tt", "train_done": 1}))
    for name in ("garbled.json", "list.json", "short.json", "missing.json"):
        with pytest.raises(training_bench.TrainingBenchError):
            training_bench.read_record(tmp_path / name)


DITHER = [431, 431, 430, 432] * 16

CALIBRATED = {"corner": "tt", "calibration_ended": 1, "train_done": 1, "cal_fail": 0, "training_reads": 128,
              "fll_code": 430.84375, "fll_lock": 1, "trained_place": 21, "trained_vref_code": 33,
              "dither_codes": DITHER}


def test_lane_codes_of_a_calibration():
    assert training_bench.lane_codes(dict(CALIBRATED)) == {"dac_code": 431, "vref_code": 33, "trim": 5,
                                                           "phase_sel": 1, "dither": DITHER}
    low = training_bench.lane_codes({**CALIBRATED, "fll_code": 430.4, "trained_place": 15})
    assert (low["dac_code"], low["trim"], low["phase_sel"]) == (430, 15, 0)


@pytest.mark.parametrize("change", [{"cal_fail": 1}, {"train_done": 0}, {"calibration_ended": 0}, {"fll_lock": 0},
                                    {"fll_code": 1024.5}, {"fll_code": -1}, {"fll_code": None},
                                    {"trained_place": 32}, {"trained_vref_code": 64}, {"dither_codes": None},
                                    {"dither_codes": DITHER[:8]}, {"dither_codes": DITHER[:-1] + [1024]},
                                    {"dither_codes": DITHER[:-1] + [430.5]}])
def test_lane_codes_of_a_failed_calibration_raise(change):
    with pytest.raises(training_bench.TrainingBenchError):
        training_bench.lane_codes({**CALIBRATED, **change})


def test_lane_codes_need_the_trained_setting():
    record = {key: value for key, value in CALIBRATED.items() if key != "trained_place"}
    with pytest.raises(training_bench.TrainingBenchError):
        training_bench.lane_codes(record)
