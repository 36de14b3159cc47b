from pathlib import Path

import pytest

from bench import logic_bench

CASES = Path(__file__).parent / "cases" / "logic"


def test_results_read_case_by_case():
    outcomes = logic_bench.case_results(CASES / "results_two_of_three.xml")
    assert outcomes == {"calibration_trains_on_the_model": True, "ring_too_slow_at_every_code": False,
                        "acquisition_timeout": True}


@pytest.mark.parametrize("name", ["garbled.xml", "no_case.xml", "missing.xml"])
def test_unreadable_results_fail(name):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.case_results(CASES / name)


def test_failures_and_listed_misses_are_counted_apart(monkeypatch):
    outcomes = {"a": True, "b": False, "c": False}
    reset = {"reset_checks": 65, "reset_unknowns": 0}
    monkeypatch.setattr(logic_bench, "LISTED_MISSES", {})
    figures, failed, missed = logic_bench.figures_of(outcomes, reset)
    assert (figures["failures"], figures["cases"], figures["listed_misses"]) == (2, 3, 0)
    assert failed == ["b", "c"] and missed == []

    monkeypatch.setattr(logic_bench, "LISTED_MISSES", {"c": "known"})
    figures, failed, missed = logic_bench.figures_of(outcomes, reset)
    assert (figures["failures"], figures["listed_misses"]) == (1, 1)
    assert figures["case_b"] == 0 and figures["case_a"] == 1


def test_a_listed_miss_with_no_case_fails(monkeypatch):
    monkeypatch.setattr(logic_bench, "LISTED_MISSES", {"gone": "renamed"})
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.figures_of({"a": True}, {"reset_checks": 1, "reset_unknowns": 0})


def test_reset_test_fails_without_icarus(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_bench.LogicBenchError, match="iverilog"):
        logic_bench.reset_test(tmp_path)


def test_reset_test_counts_an_unreset_output(tmp_path):
    # every output tied off except word_valid, a flop with no reset
    fake = tmp_path / "macgate_ctrl.sv"
    fake.write_text("""`timescale 1ps/1ps
module macgate_ctrl (input logic clk_ctrl, rst_n, clk_rx, input logic [7:0] rxd, input logic rd_expect,
  output logic [15:0] word, output logic word_valid, input logic [4:0] csr_addr,
  input logic [15:0] csr_wdata, input logic csr_we, output logic [15:0] csr_rdata,
  output logic [9:0] dac_code, output logic [5:0] vref_code, output logic [5:0] edge_vref_code,
  output logic edge_select, output logic [3:0] trim,
  output logic phase_sel, gate_en, odt_en, fll_lock, train_done, cal_fail, burst_timeout);
  assign word = '0;
  always_ff @(posedge clk_ctrl) if (rd_expect) word_valid <= 1'b1;
  assign csr_rdata = '0;
  assign dac_code = '0;
  assign vref_code = '0;
  assign {edge_vref_code, edge_select} = '0;
  assign trim = '0;
  assign {phase_sel, gate_en, odt_en, fll_lock, train_done, cal_fail, burst_timeout} = '0;
endmodule
""")
    figures = logic_bench.reset_test(tmp_path, sources=[fake])
    assert figures["reset_unknowns"] == figures["reset_checks"]
    assert figures["reset_checks"] == 65


def test_reset_test_of_the_design_is_clean(tmp_path):
    figures = logic_bench.reset_test(tmp_path)
    assert figures == {"reset_checks": 65, "reset_unknowns": 0}


def test_case_names_are_the_decorated_coroutines(tmp_path):
    module = tmp_path / "cases.py"
    module.write_text("import cocotb\n\n\nasync def helper(dut):\n    pass\n\n\n@cocotb.test()\n"
                      "async def first(dut):\n    pass\n\n\n@cocotb.test(timeout_time=1)\nasync def second(dut):\n"
                      "    pass\n")
    assert logic_bench.case_names(module) == ["first", "second"]


def test_a_module_without_cases_fails(tmp_path):
    module = tmp_path / "cases.py"
    module.write_text("async def helper(dut):\n    pass\n")
    with pytest.raises(logic_bench.LogicBenchError, match="no cocotb case"):
        logic_bench.case_names(module)


def test_the_bench_holds_its_cases():
    names = logic_bench.case_names()
    assert len(names) == len(set(names)) > 30
    assert set(logic_bench.LISTED_MISSES) <= set(names)
