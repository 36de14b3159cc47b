import shutil
from pathlib import Path

import pytest

from flow import flow_bench

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_route_violations_are_counted():
    assert flow_bench.route_violations(text("drc_three.rpt")) == 3
    assert flow_bench.route_violations(text("drc_empty.rpt")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(flow_bench.FlowBenchError, match="line 3"):
        flow_bench.route_violations(text("drc_garbled.rpt"))


@pytest.mark.parametrize("name", ["setup_slow_violated.rpt", "setup_slow_violated_first.rpt"])
def test_worst_setup_slack_in_either_order(name):
    # paths of 119.50, -35.66 and 42.35 ps
    assert flow_bench.worst_slack_ns(text(name), "slow", "max") == pytest.approx(-0.03566, abs=1e-9)


def test_worst_hold_slack_all_met():
    # paths of 30.14 and 23.57 ps
    assert flow_bench.worst_slack_ns(text("hold_fast_met.rpt"), "fast", "min") == pytest.approx(0.02357, abs=1e-9)


def test_slack_in_ns_is_not_scaled():
    assert flow_bench.worst_slack_ns(text("hold_fast_ns.rpt"), "fast", "min") == pytest.approx(0.03, abs=1e-9)


@pytest.mark.parametrize("name, corner, delay", [
    ("setup_slow_garbled.rpt", "slow", "max"),
    ("hold_fast_no_unit.rpt", "fast", "min"),
    ("hold_fast_no_path.rpt", "fast", "min"),
    ("hold_fast_wrong_corner.rpt", "fast", "min"),
    ("hold_fast_wrong_sign.rpt", "fast", "min"),
    ("hold_fast_met.rpt", "fast", "max"),
])
def test_unreadable_timing_report_fails(name, corner, delay):
    with pytest.raises(flow_bench.FlowBenchError):
        flow_bench.worst_slack_ns(text(name), corner, delay)


def work_folder(tmp_path, drop=None):
    reports = flow_bench.stage_folder(tmp_path, "reports")
    reports.mkdir(parents=True)
    shutil.copy(CASES / "drc_three.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "setup_slow_violated.rpt", reports / "6_setup_slow.rpt")
    shutil.copy(CASES / "hold_fast_met.rpt", reports / "6_hold_fast.rpt")
    for check, corner, delay in (("hold", "slow", "min"), ("setup", "fast", "max")):
        source = text("hold_fast_met.rpt").replace("Corner: fast", f"Corner: {corner}")
        (reports / f"6_{check}_{corner}.rpt").write_text(source.replace("Path Type: min", f"Path Type: {delay}"))
    if drop:
        (reports / drop).unlink()
    return tmp_path


def test_figures_of_a_run(tmp_path, capsys):
    assert flow_bench.main(["--reports", str(work_folder(tmp_path))]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 3",
        "setup_slack_slow_ns = -0.0357",
        "hold_slack_slow_ns = 0.0236",
        "setup_slack_fast_ns = 0.0236",
        "hold_slack_fast_ns = 0.0236",
    ]


@pytest.mark.parametrize("drop", ["5_route_drc.rpt", "6_setup_slow.rpt", "6_hold_fast.rpt"])
def test_missing_report_fails_and_prints_no_figure(tmp_path, capsys, drop):
    assert flow_bench.main(["--reports", str(work_folder(tmp_path, drop))]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert drop in printed.err
