import json
import re
import subprocess

import pytest

from bench import gating, lane, replica_mismatch
from bench.datasheet_table import TableError
from bench.macgate_bench import MISMATCH_JOBS, BenchError

SEEDS = (11, 12, 13, 14)
FOUND = {"dac_code": 430, "ring_rail_v": 0.4344, "gating_far_window_ui": 0.576, "gating_residual_max_ui": 0.038,
         "gating_event_ui": 0.423, "gating_busy_max_ui": 1.21, "trim_step_min_ui": 0.0286,
         "trim_step_max_ui": 0.0576}
BLOCKS_LOG = """ring_code_3g5 = 429.882
ring_rail_v = 0.434421
clock_trim_step_min_ui = 0.0286007
clock_trim_step_max_ui = 0.0575974
gating_residual_max_ui = 0.0382143
gating_far_window_ui = 0.575859
gating_event_ui = 0.423411
gating_busy_max_ui = 1.20917
gating: gating_landing_ui not measured, so the model falls back to its plan rule: no landing
"""


def seed_found(seed):
    return {**FOUND, "gating_far_window_ui": FOUND["gating_far_window_ui"] + 0.01 * (seed - 11)}


def seed_lines(seed, **changed):
    values = {**seed_found(seed), **changed}
    return "".join(f"seed_{seed}_{name} = {value}\n" for name, value in values.items() if value is not None)


def full_log():
    return "".join(seed_lines(seed) for seed in SEEDS) + "gating_far_window_spread_ui = 0.03\n"


def decks(pairs=None):
    return {"ring": {"ring_code_3g5": 429.6, "ring_rail_v": 0.4344},
            "gating": {"gating_far_window_ui": 0.576, "gating_residual_max_ui": 0.038},
            "two-edge": pairs if pairs is not None else {"gating_event_ui": 0.423, "gating_busy_max_ui": 1.21},
            "trim": {"clock_trim_step_min_ui": 0.0286, "clock_trim_step_max_ui": 0.0576}}


def test_at_most_eight_ngspice_runs_at_once():
    assert MISMATCH_JOBS * replica_mismatch.SEED_JOBS <= 8


def test_figures_come_from_their_own_decks():
    found, missing = replica_mismatch.picked(decks())
    assert missing == []
    assert found["dac_code"] == 430 and isinstance(found["dac_code"], int)
    assert found["trim_step_max_ui"] == 0.0576
    _, missing = replica_mismatch.picked(decks(pairs={"gating_event_ui": 0.423}))
    assert missing == ["gating_busy_max_ui (two-edge deck)"]


def test_trim_deck_runs_on_the_seeds_runner_at_its_rail(tmp_path):
    calls = []

    def deck(text, folder, name):
        calls.append((text, folder, name))
        return {"clock_trim_step_min_ui": 0.03}

    assert replica_mismatch.trim_deck(tmp_path, 0.434421, deck) == {"clock_trim_step_min_ui": 0.03}
    text, folder, name = calls[0]
    assert re.findall(r"(?m)^\.param vtrim=.*$", text) == [".param vtrim=0.43442"]
    assert (folder, name) == (tmp_path / "clock_trim_steps", "clock_trim_steps")


@pytest.fixture
def fake_decks(monkeypatch):
    """The ring, gating and two-edge laws of one seed without ngspice; the test sets the pair figures."""
    pairs = {"gating_event_ui": 0.423, "gating_busy_max_ui": 1.21}
    monkeypatch.setattr(lane, "ring_code", lambda folder, deck, text: (430, {"ring_code_3g5": 429.6,
                                                                           "ring_rail_v": 0.4344}))
    monkeypatch.setattr(gating, "gating_law", lambda folder, deck, code, vdd: decks()["gating"])
    monkeypatch.setattr(gating, "pair_law", lambda folder, deck, code, vdd: dict(pairs))
    return pairs


def trim_only(text, folder, name):
    return decks()["trim"]


def test_a_seed_gives_every_figure_of_the_table(tmp_path, fake_decks):
    assert replica_mismatch.on_seed(tmp_path, trim_only, 0.7) == {"found": FOUND, "faults": []}


def test_a_seed_whose_deck_printed_no_figure_is_a_fault(tmp_path, fake_decks):
    del fake_decks["gating_busy_max_ui"]
    run = replica_mismatch.on_seed(tmp_path, trim_only, 0.7)
    assert run["faults"] == ["no gating_busy_max_ui (two-edge deck) printed"]
    assert "gating_busy_max_ui" not in run["found"] and run["found"]["dac_code"] == 430


def test_a_failed_deck_leaves_its_own_columns_out(tmp_path, fake_decks, monkeypatch):
    def fails(folder, deck, code, vdd):
        raise BenchError("deck gating failed: timestep too small")

    monkeypatch.setattr(gating, "gating_law", fails)
    run = replica_mismatch.on_seed(tmp_path, trim_only, 0.7)
    assert run["faults"][0] == "gating deck: deck gating failed: timestep too small"
    assert "gating_far_window_ui" not in run["found"] and run["found"]["gating_event_ui"] == 0.423


def fake_seeds(monkeypatch, tmp_path, failed=()):
    runs = {seed: {"found": seed_found(seed), "faults": []} for seed in SEEDS if seed not in failed}
    faults = [f"mismatch seed {seed}: deck pairs failed in {tmp_path}/seed_{seed}/pairs: Error: timestep too small"
              for seed in failed]
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(replica_mismatch, "over_seeds", lambda folder, measure, what: (runs, faults, 1234))
    monkeypatch.setattr(replica_mismatch, "environment", lambda: tmp_path)


def test_the_spread_is_printed_only_when_every_seed_ran(monkeypatch, tmp_path):
    fake_seeds(monkeypatch, tmp_path)
    figures, faults = replica_mismatch.seed_figures(tmp_path)
    assert faults == []
    assert figures["gating_far_window_spread_ui"] == pytest.approx(0.03)
    assert figures["seed_14_dac_code"] == 430
    fake_seeds(monkeypatch, tmp_path, failed=(12,))
    figures, faults = replica_mismatch.seed_figures(tmp_path)
    assert "gating_far_window_spread_ui" not in figures
    assert "seed_12_dac_code" not in figures and "seed_13_dac_code" in figures


def test_a_failed_seed_is_named_the_others_print_and_the_table_reads_both(monkeypatch, tmp_path, capsys):
    fake_seeds(monkeypatch, tmp_path, failed=(12,))
    assert replica_mismatch.bench() == 1
    printed = capsys.readouterr()
    assert "seed_11_gating_busy_max_ui = 1.21" in printed.out
    assert "replica_mismatch: mismatch seed 12: deck pairs failed" in printed.err
    rows, spread = replica_mismatch.read_seeds(printed.out + printed.err, "log")
    assert rows[12] == {"fault": f"deck pairs failed in {tmp_path}/seed_12/pairs: Error: timestep too small"}
    assert rows[13]["gating_far_window_ui"] == pytest.approx(0.596)
    assert spread is None
    record = json.loads((tmp_path / "replica_mismatch" / "replica_mismatch.json").read_text())
    assert len(record["faults"]) == 1


def test_the_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert replica_mismatch.main(["bench"]) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_every_seed_is_read_from_the_log():
    rows, spread = replica_mismatch.read_seeds(full_log(), "log")
    assert list(rows) == list(SEEDS)
    assert rows[11] == FOUND
    assert spread == 0.03


def test_a_failed_seed_keeps_the_figures_it_printed():
    text = "".join(seed_lines(seed, gating_far_window_ui=None if seed == 12 else FOUND["gating_far_window_ui"])
                   for seed in SEEDS)
    text += "replica_mismatch: mismatch seed 12: no gating_far_window_ui (gating deck) printed\n"
    rows, spread = replica_mismatch.read_seeds(text, "log")
    assert rows[12]["fault"] == "no gating_far_window_ui (gating deck) printed"
    assert rows[12]["dac_code"] == 430 and "gating_far_window_ui" not in rows[12]
    assert spread is None


def test_a_seed_with_neither_figures_nor_fault_fails():
    text = full_log().replace("seed_13_gating_busy_max_ui = 1.21\n", "")
    with pytest.raises(TableError, match="seed 13 printed no seed_13_gating_busy_max_ui"):
        replica_mismatch.read_seeds(text, "log")
    with pytest.raises(TableError, match="the bench said: not run by signoff"):
        replica_mismatch.read_seeds("replica_mismatch: not run by signoff: SIGNOFF_DIR unset\n", "log")


def test_a_figure_that_is_no_number_fails():
    for value in ("nan", "inf", "0.5.1"):
        text = "".join(seed_lines(seed, gating_event_ui=value if seed == 14 else FOUND["gating_event_ui"])
                       for seed in SEEDS)
        with pytest.raises(TableError, match="seed_14_gating_event_ui"):
            replica_mismatch.read_seeds(text + "gating_far_window_spread_ui = 0.03\n", "log")


def test_a_figure_printed_twice_differently_fails():
    with pytest.raises(TableError, match="2 times"):
        replica_mismatch.read_seeds(full_log() + "seed_11_dac_code = 431\n", "log")


def test_every_seed_ran_but_no_spread_fails():
    text = full_log().replace("gating_far_window_spread_ui = 0.03\n", "")
    with pytest.raises(TableError, match="no gating_far_window_spread_ui"):
        replica_mismatch.read_seeds(text, "log")


def test_nominal_figures_from_the_blocks_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(BLOCKS_LOG)
    nominal = replica_mismatch.read_nominal(log)
    assert nominal["dac_code"] == 430
    assert nominal["trim_step_min_ui"] == pytest.approx(0.0286007)
    log.write_text(BLOCKS_LOG.replace("gating_busy_max_ui = 1.20917\n", ""))
    with pytest.raises(TableError, match=r"no gating_busy_max_ui \(two-edge deck\)"):
        replica_mismatch.read_nominal(log)
    with pytest.raises(TableError, match="no blocks bench log"):
        replica_mismatch.read_nominal(tmp_path / "missing.log")


RECORD = {"date": "2027-01-04 09:00 UTC", "commit": "abc1234", "cores": 8, "elapsed_s": 2460, "exit": 0}


def run_folder(tmp_path, log, record=RECORD):
    out = tmp_path / "out"
    replica_mismatch.log_path(out).parent.mkdir(parents=True)
    replica_mismatch.log_path(out).write_text(log)
    (out / "run.json").write_text(json.dumps(record))
    doc = tmp_path / "replica_mismatch.rst"
    doc.write_text(f"Replica rail mismatch\n\nIntroduction.\n\n{replica_mismatch.BEGIN}\n\nold\n\n"
                   f"{replica_mismatch.END}\n\nAfter.\n")
    return out, doc


def table_rows(text):
    """The list table's rows, each as its cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_table_of_every_seed_without_nominal(tmp_path):
    out, doc = run_folder(tmp_path, full_log())
    replica_mismatch.table(out, doc)
    text = doc.read_text()
    assert text.startswith("Replica rail mismatch\n\nIntroduction.") and text.endswith("After.\n")
    assert "old" not in text
    assert "generated by bench/replica_mismatch.py" in text and "``make replica_mismatch``" in text
    assert "on commit abc1234, which took 41 minutes on 8 cores" in text
    assert "schematic with estimated wire loads" in text
    rows = table_rows(text)
    assert rows[0][:3] == ["Seed", "DAC code", "Ring rail (V)"]
    assert rows[1] == ["11", "430", "0.4344", "0.576", "0.038", "0.423", "1.210", "0.0286", "0.0576"]
    assert [row[0] for row in rows[1:]] == ["11", "12", "13", "14"]
    assert "spreads over 0.030 UI across the 4 seeds" in text
    assert "No nominal row is given" in text
    assert "exit status" not in text


def test_table_with_a_failed_seed_and_the_nominal_row(tmp_path):
    log = (seed_lines(11) + seed_lines(13) + seed_lines(14)
           + "replica_mismatch: mismatch seed 12: deck gating failed in x: Error: timestep too small\n")
    out, doc = run_folder(tmp_path, log, {**RECORD, "exit": 1})
    blocks = tmp_path / "blocks.log"
    blocks.write_text(BLOCKS_LOG)
    assert replica_mismatch.main(["table", "--out", str(out), "--doc", str(doc), "--nominal", str(blocks)]) == 0
    text = doc.read_text()
    rows = table_rows(text)
    assert rows[2] == ["12"] + ["failed"] * 8
    assert rows[-1][:2] == ["nominal", "430"]
    assert "- seed 12: ``deck gating failed in x: Error: timestep too small``" in text
    assert "No spread of the far-window boundary" in text
    assert "exit status 1" in text
    assert f"read from ``{blocks}``" in text


def test_table_without_record_log_or_markers_fails(tmp_path, capsys):
    out, doc = run_folder(tmp_path, full_log())
    with pytest.raises(TableError, match="no record"):
        replica_mismatch.table(tmp_path / "empty", doc)
    replica_mismatch.log_path(out).unlink()
    with pytest.raises(TableError, match="no bench log"):
        replica_mismatch.table(out, doc)
    out, doc = run_folder(tmp_path / "again", full_log())
    doc.write_text("Replica rail mismatch\n")
    assert replica_mismatch.main(["table", "--out", str(out), "--doc", str(doc)]) == 1
    assert "needs exactly one line" in capsys.readouterr().err


def test_run_records_the_sim_at_tt(monkeypatch, tmp_path):
    lines = []

    def sim(line, cwd):
        lines.append(line)
        replica_mismatch.log_path(tmp_path).parent.mkdir(parents=True)
        replica_mismatch.log_path(tmp_path).write_text(full_log())
        return subprocess.CompletedProcess(line, 1)

    monkeypatch.setattr(replica_mismatch.subprocess, "run", sim)
    monkeypatch.setattr(replica_mismatch, "commit", lambda: "abc1234")
    assert replica_mismatch.run(tmp_path) == 1
    assert lines[0][:6] == ["signoff", "sim", "bench/replica_mismatch.toml", "replica_mismatch", "--corner", "tt"]
    record = json.loads((tmp_path / "run.json").read_text())
    assert record["commit"] == "abc1234" and record["exit"] == 1 and "elapsed_s" in record


def test_run_without_a_log_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(replica_mismatch.subprocess, "run", lambda line, cwd: subprocess.CompletedProcess(line, 0))
    monkeypatch.setattr(replica_mismatch, "commit", lambda: "abc1234")
    assert replica_mismatch.run(tmp_path) == 1
    assert "left no log" in capsys.readouterr().err


def test_an_unknown_step_is_refused():
    with pytest.raises(SystemExit) as stopped:
        replica_mismatch.main(["seeds"])
    assert stopped.value.code == 2
