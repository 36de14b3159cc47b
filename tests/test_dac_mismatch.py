import pytest

from bench import macgate_bench

NETLIST = "* cells\nN1 d g s s nmos_lvt l=20n nfin=1\n"
HEADER = ".option seed=1\n.param vthsigma=0.012\n"

# each seed's deck figures, told apart by the seed in its header
CODES = {11: 488.0, 12: 653.0, 13: 535.0, 14: 486.0}
# each seed's unit at code 32 runs long or short, which sets its step from code 31 to 32
STEPS = {11: (1.0, 0.0), 12: (1.0, -1.5), 13: (1.0, 0.5), 14: (1.0, 0.2)}


def code_currents(lsb, error):
    """The code deck's operating points for binary sources of lsb and a first unit error lsb long."""
    figures = {"ring_dac_current_ua_0": 28.0}
    for bit in (1, 2, 4, 8, 16):
        figures[f"ring_dac_current_ua_{bit}"] = 28.0 + bit * lsb
    for k in range(1, 32):
        figures[f"ring_dac_current_ua_{32 * k}"] = 28.0 + 32 * k * lsb + error
    return figures


@pytest.fixture
def seeds(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "header.spice").write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return tmp_path


def fake_deck(broken=()):
    def deck(text, folder, name, header, netlist):
        seed = int(open(header).read().split("seed=")[1].split()[0])
        assert "delvtrand" in open(netlist).read()
        if seed in broken:
            raise macgate_bench.BenchError("deck ring_freq_code failed: no operating point")
        if name == "ring_freq_code":
            return {"ring_code_3g5": CODES[seed], "ring_rail_v": 0.434}
        return code_currents(*STEPS[seed])
    return deck


def test_every_seed_runs_the_ring_and_code_decks_and_the_worst_are_kept(seeds, monkeypatch):
    monkeypatch.setattr(macgate_bench, "run_deck", fake_deck())
    figures = macgate_bench.stage_dac_mismatch(seeds / "dac")
    assert figures["dac_code_3g5_min"] == 486.0
    assert figures["dac_code_3g5_max"] == 653.0
    assert figures["dac_step_min_lsb"] == pytest.approx(-0.5 / (1021.5 / 1023))
    assert figures["seed_12_ring_dac_step_min_code"] == 31
    assert figures["seed_13_ring_code_3g5"] == 535.0
    assert figures["mismatch_seeds"] == 4


def test_a_seed_that_fails_fails_the_bench_after_the_others_are_printed(seeds, monkeypatch, capsys):
    monkeypatch.setattr(macgate_bench, "run_deck", fake_deck(broken=(12,)))
    with pytest.raises(macgate_bench.BenchError, match="DAC seed 12"):
        macgate_bench.stage_dac_mismatch(seeds / "dac")
    printed = capsys.readouterr().out
    assert "seed_11_ring_code_3g5 = 488" in printed
    assert "dac_code_3g5_max" not in printed
