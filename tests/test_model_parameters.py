import json
from dataclasses import replace

import pytest

from model.parameters import LaneParameters, ParameterError, as_figures, corner_like, from_figures, read_figures


def test_defaults_are_the_plan():
    parameters = LaneParameters()
    assert parameters.ring_free_ghz == 3.5
    assert parameters.edge_detector_width_ui == 0.5
    assert parameters.edge_detector_shortest_bit_ui == 0.6
    assert parameters.gating_dense_residual_max_ui == 0.05
    assert parameters.gating_sweep_residual_max_ui == 0.05
    assert parameters.gating_event_advance == 1
    assert parameters.gating_far_window_ui == 0.5
    assert (parameters.gating_late_delay_ui, parameters.gating_event_ui, parameters.gating_landing_ui) == (0.5, 0.5, 0)
    assert parameters.clock_trim_delay_ui[16] == pytest.approx(0.5)
    assert parameters.clock_trim_delay_ui[31] == pytest.approx(31 / 32)


def test_figures_replace_defaults_and_others_are_ignored():
    parameters = from_figures({"edge_detector_delay_ps": 92.8, "gating_lock_ui": 0.19, "gating_order_ok": 1})
    assert parameters.edge_detector_delay_ps == 92.8
    assert parameters.gating_lock_ui == 0.19
    assert parameters.edge_detector_width_ui == 0.5


def test_trim_table_from_the_deck():
    figures = {f"clock_trim_delay_ui_{k}": 0.1 + k / 32 for k in range(32)}
    parameters = from_figures(figures)
    assert parameters.clock_trim_delay_ui[0] == pytest.approx(0.1)
    assert parameters.clock_trim_delay_ui[31] == pytest.approx(0.1 + 31 / 32)

    del figures["clock_trim_delay_ui_7"]
    with pytest.raises(ParameterError, match="clock_trim_delay_ui_7"):
        from_figures(figures)


def test_garbled_figure_fails():
    with pytest.raises(ParameterError, match="edge_detector_delay_ps"):
        from_figures({"edge_detector_delay_ps": "fast"})
    with pytest.raises(ParameterError, match="not positive"):
        from_figures({"input_stage_gain": 0.0})
    with pytest.raises(ParameterError, match="finite"):
        from_figures({"gating_lock_ui": float("nan")})


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no such parameter file"):
        read_figures(tmp_path / "absent.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text("edge_detector_delay_ps = 92.8\n")
    with pytest.raises(ParameterError, match="not JSON"):
        read_figures(path)
    path.write_text("[92.8]")
    with pytest.raises(ParameterError, match="not a mapping"):
        read_figures(path)


def test_file_of_figures(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({"gating_dense_residual_max_ui": 0.136, "gating_residual_max_ui": 0.349,
                                "blocks_elapsed_s": 12.0}))
    parameters = read_figures(path)
    assert parameters.gating_dense_residual_max_ui == 0.136
    assert parameters.gating_sweep_residual_max_ui == 0.05


def test_figures_give_the_parameters_again(tmp_path):
    trim = tuple(k / 32 + (0.01 if k == 16 else 0) for k in range(32))
    parameters = replace(corner_like("ss"), clock_trim_delay_ui=trim, sampler_offset_mv=(1.5, -2.0, 0.5, 3.0))
    figures = as_figures(parameters)
    assert figures["clock_trim_delay_ui_16"] == trim[16] and figures["sampler_offset_mv_1"] == -2.0
    assert from_figures(figures) == parameters
    path = tmp_path / "lane.json"
    path.write_text(json.dumps(figures))
    assert read_figures(path) == parameters


@pytest.mark.parametrize("name, value, reason", [
    ("gating_event_advance", 0.5, "whole number of windows"),
    ("gating_event_advance", -1, "whole number of windows"),
    ("gating_event_advance", 4, "whole number of windows"),
    ("gating_event_advance", True, "finite number"),
    ("gating_far_window_ui", 0.0, "outside 0 to 1"),
    ("gating_far_window_ui", 1.2, "outside 0 to 1"),
    ("gating_event_ui", -0.1, "outside 0 to 4"),
    ("gating_late_delay_ui", 5.0, "outside 0 to 4"),
    ("gating_dense_residual_max_ui", 0.5, "outside 0 to 0.5"),
    ("gating_sweep_residual_max_ui", -0.01, "outside 0 to 0.5"),
    ("edge_detector_shortest_bit_ui", -0.2, "outside 0 to 4"),
    ("gating_landing_ui", 1.2, "before the late pulse"),
])
def test_garbled_gating_law_fails(name, value, reason):
    with pytest.raises(ParameterError, match=reason):
        from_figures({name: value})


def test_advance_from_a_figure_file_is_a_whole_number():
    assert from_figures({"gating_event_advance": 0.0}).gating_event_advance == 0
    assert from_figures({"gating_landing_ui": 3.01}).gating_landing_ui == 3.01


def test_corner_like_sets():
    slow, fast = corner_like("ss"), corner_like("ff")
    assert slow.vdd == 0.665 and fast.vdd == 0.735
    assert slow.pad_term_ohm_mid == pytest.approx(69.0) and fast.pad_term_ohm_mid == pytest.approx(51.0)
    assert slow.edge_detector_delay_ps > LaneParameters().edge_detector_delay_ps > fast.edge_detector_delay_ps
    assert slow.clock_trim_delay_ui == LaneParameters().clock_trim_delay_ui
    with pytest.raises(ParameterError, match="no corner-like set"):
        corner_like("sf")
