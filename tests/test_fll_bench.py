import pytest

from bench import fll_bench
from bench.macgate_bench import BenchError

DECK_TT = {
    "ring_freq_200_ghz": 2.88083,
    "ring_freq_512_ghz": 3.68499,
    "ring_freq_820_ghz": 4.34543,
    "ring_freq_1023_ghz": 4.71395,
    "ring_code_3g5": 435.33681719,
}
FOUND = {"cycles": 51958, "cycles_planned": 51958, "fll_error_ppm": 16.1, "fll_code": 435.36, "fll_locked": 1,
         "fll_lock_us": 8.0}


@pytest.fixture
def signoff(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "0.70")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setattr(fll_bench.sys, "argv", ["fll_bench.py"])
    return tmp_path


def deck_returning(figures):
    def run_deck(text, folder, name, files=None):
        assert name == "ring_freq_code" and "ring_freq_code" in text
        return dict(figures)
    return run_deck


def no_simulation(folder, curve):
    raise AssertionError("the simulation ran after a bad deck")


def test_figures_printed(signoff, monkeypatch, capsys):
    monkeypatch.setattr(fll_bench, "run_deck", deck_returning(DECK_TT))
    monkeypatch.setattr(fll_bench, "simulate", lambda folder, curve: dict(FOUND))
    assert fll_bench.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["fll_lock_us"]) == 8.0
    assert float(printed["fll_error_ppm"]) == 16.1
    assert float(printed["fll_code"]) == 435.36
    assert float(printed["fll_locked"]) == 1
    assert float(printed["ring_code_3g5"]) == pytest.approx(435.337, abs=1e-3)


def test_lock_time_left_out_when_the_ring_never_settles(signoff, monkeypatch, capsys):
    monkeypatch.setattr(fll_bench, "run_deck", deck_returning(DECK_TT))
    found = dict(FOUND)
    del found["fll_lock_us"]
    monkeypatch.setattr(fll_bench, "simulate", lambda folder, curve: found)
    assert fll_bench.main() == 0
    captured = capsys.readouterr()
    assert "fll_lock_us" not in captured.out
    assert "never stayed within 300 ppm" in captured.err


def test_deck_failure_exits_non_zero(signoff, monkeypatch, capsys):
    def failing(text, folder, name, files=None):
        raise BenchError(f"deck {name} failed in {folder}: timestep too small")

    monkeypatch.setattr(fll_bench, "run_deck", failing)
    monkeypatch.setattr(fll_bench, "simulate", no_simulation)
    assert fll_bench.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "deck ring_freq_code failed" in captured.err


@pytest.mark.parametrize("name", ["ring_freq_820_ghz", "ring_code_3g5"])
def test_missing_figure_exits_non_zero(signoff, monkeypatch, capsys, name):
    figures = dict(DECK_TT)
    del figures[name]
    monkeypatch.setattr(fll_bench, "run_deck", deck_returning(figures))
    monkeypatch.setattr(fll_bench, "simulate", no_simulation)
    assert fll_bench.main() == 1
    assert name in capsys.readouterr().err


def test_garbled_figure_exits_non_zero(signoff, monkeypatch, capsys):
    monkeypatch.setattr(fll_bench, "run_deck", deck_returning(dict(DECK_TT, ring_freq_512_ghz=float("nan"))))
    monkeypatch.setattr(fll_bench, "simulate", no_simulation)
    assert fll_bench.main() == 1
    assert "ring_freq_512_ghz" in capsys.readouterr().err


def test_outside_signoff_exits_non_zero(signoff, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD")
    monkeypatch.setattr(fll_bench, "run_deck", deck_returning(DECK_TT))
    monkeypatch.setattr(fll_bench, "simulate", no_simulation)
    assert fll_bench.main() == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_short_simulation_is_refused():
    with pytest.raises(BenchError, match="ended after 40000 of 51958"):
        fll_bench.checked(dict(FOUND, cycles=40000))
    found = dict(FOUND)
    del found["fll_error_ppm"]
    with pytest.raises(BenchError, match="fll_error_ppm"):
        fll_bench.checked(found)
    assert fll_bench.checked(dict(FOUND)) == FOUND
