from dataclasses import replace

import pytest

from bench import lane, macgate_bench
from model.parameters import LaneParameters

RING = {"ring_rail_v": 0.44, "ring_freq_200_ghz": 2.88, "ring_freq_512_ghz": 3.69, "ring_freq_820_ghz": 4.33,
        "ring_freq_1023_ghz": 4.70, "ring_code_3g5": 431.0}

BLOCKS = {"ring_free_ghz": 3.5, "sampler_aperture_found": 1, "sampler_aperture_ps": 3.1}

TRAINED = {"dac_code": 430, "vref_code": 33, "trim": 12, "phase_sel": 1, "dither": [430, 431] * 32}


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(lane, "ring_code", lambda folder, deck, text: (435, dict(RING)))
    monkeypatch.setattr(lane, "run", lambda folder, deck, code, vdd, rail, aperture, wave, free=False:
                        {"errors": 3, "trim": 7, "phase_sel": 0, "vref_code": 35, "dac_code": code,
                         "lane_aperture_ps": aperture, "lane_free": free})
    monkeypatch.setattr(lane, "run_at", lambda folder, deck, codes, vdd, rail, aperture, dither, free=False:
                        {"errors": 0, "lane_aperture_ps": aperture, "lane_dither": dither, "lane_free": free,
                         **codes})
    monkeypatch.setattr(macgate_bench, "model_inputs", lambda folder, code, found, vdd: dict(BLOCKS))
    monkeypatch.setattr(macgate_bench, "run_deck", lambda text, folder, name: {"sampler_aperture_found": 1,
                                                                                "sampler_aperture_ps": 2.5})
    monkeypatch.setattr(macgate_bench, "corner_parameters", lambda figures: LaneParameters())
    monkeypatch.setattr(lane, "clock_path", lambda folder, deck, vdd, code, rail: "clock-path wave")
    monkeypatch.setattr(lane, "calibrate", lambda wave, vdd, aperture: {"mean_phase": 0.31})
    monkeypatch.setattr(macgate_bench.lane_model, "burst_a_phase", lambda parameters: 0.27)
    monkeypatch.setattr(macgate_bench.lane_model, "latency_matched", lambda parameters, phase:
                        (replace(parameters, input_stage_data_delay_ps=12.9), 2.9))
    return tmp_path


def logic(codes, reason=None):
    return lambda folder, parameters, ring, vdd: (codes, {"logic_cal_fail": int(codes is None)}, reason)


def test_the_lane_runs_at_the_logic_codes_and_merges_the_model(corner, monkeypatch):
    seen = {}
    monkeypatch.setattr(macgate_bench, "logic_codes", logic(dict(TRAINED)))

    def compare(folder, lane_figures, block_figures):
        seen.update(lane=lane_figures, blocks=block_figures)
        return {"eye_width_error_pct": 4.0, "margin_error_pct": 9.0}

    monkeypatch.setattr(macgate_bench, "lane_agreement", compare)
    figures = macgate_bench.stage_lane(corner / "lane")
    assert figures["errors"] == 0 and figures["dac_code"] == 430 and figures["lane_codes_from_logic"] == 1
    assert figures["lane_free"] is True
    assert figures["lane_aperture_ps"] == 3.1 and figures["lane_dither"] == [430, 431] * 32
    assert "dither" not in figures and "logic_dither" not in figures
    assert figures["eye_width_error_pct"] == 4.0 and figures["margin_error_pct"] == 9.0
    assert seen["lane"]["trim"] == 12 and seen["lane"]["phase_sel"] == 1
    assert seen["blocks"].input_stage_data_delay_ps == 12.9
    assert figures["clock_path_mean_phase_ui"] == 0.31 and figures["model_composed_phase_ui"] == 0.27
    assert figures["model_latency_shift_ps"] == 2.9


def test_the_logic_trains_on_the_latency_matched_model(corner, monkeypatch):
    trained_on = {}

    def logic_on(folder, parameters, ring, vdd):
        trained_on["model"] = parameters
        return dict(TRAINED), {}, None

    monkeypatch.setattr(macgate_bench, "logic_codes", logic_on)
    monkeypatch.setattr(macgate_bench, "lane_agreement", lambda folder, lane_figures, parameters: {})
    macgate_bench.stage_lane(corner / "lane")
    assert trained_on["model"].input_stage_data_delay_ps == 12.9


def test_a_failed_calibration_runs_the_lane_at_the_clock_path_codes(corner, monkeypatch, capsys):
    monkeypatch.setattr(macgate_bench, "logic_codes", logic(None, "calibration failed (cal_fail)"))
    monkeypatch.setattr(macgate_bench, "lane_agreement", lambda folder, lane_figures, block_figures: {})
    figures = macgate_bench.stage_lane(corner / "lane")
    assert figures["errors"] == 3 and figures["dac_code"] == 435 and figures["lane_codes_from_logic"] == 0
    assert figures["logic_cal_fail"] == 1 and figures["lane_free"] is True
    assert "clock-path deck's codes" in capsys.readouterr().out


def test_a_failed_model_deck_leaves_the_lane_and_no_agreement(corner, monkeypatch, capsys):
    def broken(folder, code, found, vdd):
        raise macgate_bench.BenchError("deck gating failed")

    monkeypatch.setattr(macgate_bench, "model_inputs", broken)
    figures = macgate_bench.stage_lane(corner / "lane")
    assert figures["errors"] == 3 and figures["lane_codes_from_logic"] == 0 and figures["lane_aperture_ps"] == 2.5
    assert "eye_width_error_pct" not in figures and "margin_error_pct" not in figures
    captured = capsys.readouterr()
    assert "deck gating failed" in captured.err and "deck gating failed" in captured.out


def test_a_lane_without_its_waveform_prints_no_agreement(corner, capsys):
    found = macgate_bench.lane_agreement(corner, {"trim": 7, "phase_sel": 0, "vref_code": 35}, {})
    assert found == {}
    assert "not computed" in capsys.readouterr().err


def test_an_aperture_deck_without_a_flip_stops_the_lane(corner, monkeypatch):
    monkeypatch.setattr(macgate_bench, "logic_codes", logic(dict(TRAINED)))
    monkeypatch.setattr(macgate_bench, "model_inputs", lambda folder, code, found, vdd:
                        {**BLOCKS, "sampler_aperture_found": 0})
    with pytest.raises(macgate_bench.BenchError, match="decision flip"):
        macgate_bench.stage_lane(corner / "lane")


def test_the_matched_model_needs_the_clock_path_record_and_the_aperture(corner):
    with pytest.raises(macgate_bench.BenchError, match="no record"):
        macgate_bench.matched_model({}, None, 0.7, 3.0)
    with pytest.raises(macgate_bench.BenchError, match="sampler_aperture_ps"):
        macgate_bench.matched_model({}, "clock-path wave", 0.7, None)
    parameters, figures = macgate_bench.matched_model({}, "clock-path wave", 0.7, 3.0)
    assert parameters.input_stage_data_delay_ps == 12.9
    assert figures == {"clock_path_mean_phase_ui": 0.31, "model_composed_phase_ui": 0.27,
                       "model_latency_shift_ps": 2.9}


@pytest.mark.parametrize("order", [1, -1])
def test_the_model_reads_as_its_worse_burst(order):
    one = {"model_errors_max": 0, "model_bits_checked": 127, "model_first_good_bit_max": 4, "model_eye_width_ui": 0.3}
    two = {"model_errors_max": 2, "model_bits_checked": 125, "model_first_good_bit_max": 3, "model_eye_width_ui": 0.2}
    aligned, alone = (one, two)[::order]
    merged = macgate_bench.with_free_running(aligned, alone)
    assert merged["model_errors_max"] == 2 and merged["model_bits_checked"] == 125
    assert merged["model_first_good_bit_max"] == 4
    assert merged["model_eye_width_ui"] == aligned["model_eye_width_ui"]
    assert merged["model_free_errors_max"] == alone["model_errors_max"]
    assert merged["model_free_eye_width_ui"] == alone["model_eye_width_ui"]
