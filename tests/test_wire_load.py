import json

import pytest

from bench import wire_load
from bench.datasheet_table import Row, TableError, Value


def test_places_give_corner_and_scale():
    assert wire_load.scale_of("tt wirecap=1.5e-16") == ("tt", "1x")
    assert wire_load.scale_of("ss temp=0 wirecap=3e-16") == ("ss", "2x")
    for bad in ("tt", "tt wirecap=4.5e-16", "tt wirecap=abc", "tt wirecap=3e-16 wirecap=3e-16"):
        with pytest.raises(TableError):
            wire_load.scale_of(bad)


def test_plan_leaves_out_the_mismatch_lane_and_the_benches_without_corners():
    sims, left_out = wire_load.plan()
    assert set(left_out) == {"lane_mismatch", "logic", "flow"}
    benches = {bench: corners for names, corners in sims for bench in names}
    assert benches["lane"] == ("tt", "ss", "ff")
    assert benches["dac_mismatch"] == ("tt", "ss")
    command = wire_load.command(["lane"], ("tt", "ss", "ff"), "build/x")
    assert command[command.index("--at") + 1] == "wirecap=1.5e-16,3e-16"


def test_worst_value_of_each_scale_and_its_margin():
    row = Row("timing_margin", "timing margin", 0.18, None, "UI", False)
    values = {"timing_margin": [Value(0.33, "tt wirecap=1.5e-16", "UI", "schematic"),
                                Value(0.31, "tt wirecap=3e-16", "UI", "schematic"),
                                Value(0.28, "ff wirecap=1.5e-16", "UI", "schematic"),
                                Value(0.12, "ff wirecap=3e-16", "UI", "schematic")]}
    lines = wire_load.row_lines([row], values)
    assert [(corner, one, two) for _, corner, one, two in lines] == [("tt", 0.33, 0.31), ("ff", 0.28, 0.12)]
    assert wire_load.margin(row, 0.12) == pytest.approx(-0.06)
    two_sided = Row("channel_loss", "loss", 7.0, 7.5, "dB", False)
    assert wire_load.margin(two_sided, 7.4) == pytest.approx(0.1)
    assert wire_load.margin(two_sided, 6.9) == pytest.approx(-0.1)


def test_report_names_the_broken_row_first(tmp_path):
    row = Row("timing_margin", "timing margin", 0.18, None, "UI", False)
    values = {"timing_margin": [Value(0.28, "ff wirecap=1.5e-16", "UI", "schematic"),
                                Value(0.12, "ff wirecap=3e-16", "UI", "schematic")]}
    record = {"date": "2026-12-23 02:00 UTC", "commit": "abc1234", "elapsed_s": 3600, "left_out": {}, "sims": []}
    text = wire_load.render_report(record, [row], values)
    broken = text.index("Rows that the doubled load breaks")
    assert text.index("``timing_margin`` at ff: 0.28 at 1x, 0.12 at 2x", broken) < text.index(".. list-table::")
    assert "commit abc1234" in text


def test_a_doubled_run_whose_header_keeps_the_old_load_fails(tmp_path):
    folder = tmp_path / "spec" / "lane" / "tt_wirecap_3e-16"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(".param vdd=0.7\n.param wirecap=1.5e-16\n")
    with pytest.raises(TableError, match="not 3e-16"):
        wire_load.check_headers(tmp_path)
    (folder / "header.spice").write_text(".param vdd=0.7\n.param wirecap=3e-16\n")
    assert wire_load.check_headers(tmp_path) == 1
    with pytest.raises(TableError, match="no run folder"):
        wire_load.check_headers(tmp_path / "empty")


def test_no_record_fails(tmp_path):
    with pytest.raises(TableError, match="no record"):
        wire_load.read_run(tmp_path)
    (tmp_path / "run.json").write_text(json.dumps({"sims": [{"folder": str(tmp_path / "sim0")}]}))
    with pytest.raises(TableError, match="no bench logs"):
        wire_load.read_run(tmp_path)


def test_values_come_from_the_bench_logs_at_each_place(tmp_path):
    for place, text in (("tt_wirecap_1.5e-16", "margin_ui = 0.327\nerrors = 0\n"),
                        ("tt_wirecap_3e-16", "macgate_bench: the gating deck gave no figures\n"),
                        ("ss_temp_0_wirecap_3e-16", "margin_ui = 0.2\n")):
        folder = tmp_path / "sim0" / "spec" / "blocks" / place
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    (tmp_path / "run.json").write_text(json.dumps({"sims": [{"folder": str(tmp_path / "sim0")}]}))
    _, values = wire_load.read_run(tmp_path)
    assert [(value.number, value.where) for value in values["timing_margin"]] == [
        (0.2, "ss temp=0 wirecap=3e-16"), (0.327, "tt wirecap=1.5e-16")]
    assert "prbs7_errors" not in values
