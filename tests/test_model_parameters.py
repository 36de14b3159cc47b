import json

import pytest

from model.parameters import LaneParameters, ParameterError, corner_like, from_figures, read_figures


def test_defaults_are_the_plan():
    parameters = LaneParameters()
    assert parameters.ring_free_ghz == 3.5
    assert parameters.edge_detector_width_ui == 0.5
    assert parameters.edge_detector_shortest_bit_ui == 0.6
    assert parameters.gating_residual_max_ui == 0.05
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
    path.write_text(json.dumps({"gating_residual_max_ui": 0.136, "blocks_elapsed_s": 12.0}))
    assert read_figures(path).gating_residual_max_ui == 0.136


def test_corner_like_sets():
    slow, fast = corner_like("ss"), corner_like("ff")
    assert slow.vdd == 0.665 and fast.vdd == 0.735
    assert slow.pad_term_ohm_mid == pytest.approx(69.0) and fast.pad_term_ohm_mid == pytest.approx(51.0)
    assert slow.edge_detector_delay_ps > LaneParameters().edge_detector_delay_ps > fast.edge_detector_delay_ps
    assert slow.clock_trim_delay_ui == LaneParameters().clock_trim_delay_ui
    with pytest.raises(ParameterError, match="no corner-like set"):
        corner_like("sf")
