import pytest

from bench import lane, macgate_bench


@pytest.fixture
def corner(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_VDD", "0.7"), ("SIGNOFF_CORNER", "tt")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(lane, "ring_code", lambda folder, deck, text: (435, {"ring_rail_v": 0.44}))
    monkeypatch.setattr(lane, "run", lambda folder, deck, code, vdd, rail:
                        {"errors": 0, "trim": 7, "phase_sel": 0, "vref_code": 35, "dac_code": code})
    return tmp_path


def test_the_lane_merges_the_model_against_the_transistors(corner, monkeypatch):
    seen = {}
    monkeypatch.setattr(macgate_bench, "model_inputs", lambda folder, code, found, vdd: {"ring_free_ghz": 3.5})

    def compare(folder, lane_figures, block_figures):
        seen.update(lane=lane_figures, blocks=block_figures)
        return {"eye_width_error_pct": 4.0, "margin_error_pct": 9.0}

    monkeypatch.setattr(macgate_bench, "lane_agreement", compare)
    figures = macgate_bench.stage_lane(corner / "lane")
    assert figures["errors"] == 0 and figures["dac_code"] == 435
    assert figures["eye_width_error_pct"] == 4.0 and figures["margin_error_pct"] == 9.0
    assert seen["lane"]["trim"] == 7 and seen["blocks"] == {"ring_free_ghz": 3.5}


def test_a_failed_model_deck_leaves_the_lane_and_no_agreement(corner, monkeypatch, capsys):
    def broken(folder, code, found, vdd):
        raise macgate_bench.BenchError("deck gating failed")

    monkeypatch.setattr(macgate_bench, "model_inputs", broken)
    figures = macgate_bench.stage_lane(corner / "lane")
    assert figures["errors"] == 0
    assert "eye_width_error_pct" not in figures and "margin_error_pct" not in figures
    assert "deck gating failed" in capsys.readouterr().err


def test_a_lane_without_its_waveform_prints_no_agreement(corner, capsys):
    found = macgate_bench.lane_agreement(corner, {"trim": 7, "phase_sel": 0, "vref_code": 35}, {})
    assert found == {}
    assert "not computed" in capsys.readouterr().err
