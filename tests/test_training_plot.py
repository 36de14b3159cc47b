import json

import pytest

from bench import training_plot

RECORD = {"corner": "tt", "calibration_ended": 1, "train_done": 1, "cal_fail": 0, "trace_cycles": [0, 64, 128], "trace_frequency_hz": [None, 3.49e9, 3.5e9],
          "trace_dac_code": [512, 431, 430], "trace_reads": [[64, 0, 32], [128, 12, 33]], "trained_place": 12,
          "trained_vref_code": 33}


def test_a_record_is_drawn(tmp_path):
    path = tmp_path / "training.json"
    path.write_text(json.dumps(RECORD))
    assert training_plot.main([str(path), str(tmp_path / "trace.png")]) == 0
    assert (tmp_path / "trace.png").stat().st_size > 1000


@pytest.mark.parametrize("text", ['{"corner": "tt"', "[]", json.dumps({**RECORD, "trace_reads": []}),
                                  json.dumps({key: value for key, value in RECORD.items() if key != "trace_cycles"})])
def test_a_garbled_record_fails(tmp_path, text):
    path = tmp_path / "training.json"
    path.write_text(text)
    assert training_plot.main([str(path), str(tmp_path / "trace.png")]) == 1
    assert not (tmp_path / "trace.png").exists()


def test_a_missing_record_fails(tmp_path):
    assert training_plot.main([str(tmp_path / "absent.json"), str(tmp_path / "trace.png")]) == 1
