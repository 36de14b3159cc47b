import threading

import pytest

from bench import deck_store


class DeckFault(RuntimeError):
    pass


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / ".signoff").write_text("")
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=0.7\n")
    (tmp_path / "cells.spice").write_text(".subckt cell a b\n.ends\n")
    monkeypatch.delenv("MACGATE_DECK_STORE", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "lane" / "tt"))
    return tmp_path


def shared(run_folder, folder, run, text="deck text"):
    return deck_store.shared_run(run, folder, "ring", text, {"stimulus.txt": "0 0"},
                                 run_folder / "header.spice", run_folder / "cells.spice", DeckFault)


def writer(folder, calls, figures):
    def run():
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ring.log").write_text("figures\n")
        (folder / "wave" / "ring.txt").parent.mkdir(exist_ok=True)
        (folder / "wave" / "ring.txt").write_text("1 2\n")
        return figures
    return run


def test_second_bench_takes_the_first_run(run_folder):
    calls = []
    first = run_folder / "spec" / "lane" / "tt" / "ring"
    second = run_folder / "spec" / "training" / "tt" / "ring"
    assert shared(run_folder, first, writer(first, calls, {"code": 430.0})) == {"code": 430.0}
    assert shared(run_folder, second, writer(second, calls, {"code": -1.0})) == {"code": 430.0}
    assert calls == [first]
    assert (second / "wave" / "ring.txt").read_text() == "1 2\n"
    assert str(first) in (second / "ring.stored").read_text()


def test_other_text_runs_again(run_folder):
    calls = []
    first = run_folder / "a"
    second = run_folder / "b"
    shared(run_folder, first, writer(first, calls, {"code": 1.0}))
    shared(run_folder, second, writer(second, calls, {"code": 2.0}), text="other deck text")
    assert calls == [first, second]


def test_benches_asking_at_once_run_it_once(run_folder):
    calls = []
    gate = threading.Barrier(4)
    results = []

    def bench(index):
        folder = run_folder / f"bench{index}"
        gate.wait()
        results.append(shared(run_folder, folder, writer(folder, calls, {"code": float(index)})))

    threads = [threading.Thread(target=bench, args=(index,)) for index in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    assert len(set(value["code"] for value in results)) == 1


def test_a_fault_is_raised_again_without_a_second_run(run_folder):
    calls = []

    def failing(folder):
        def run():
            calls.append(folder)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "ring.log").write_text("Error: timestep too small\n")
            raise DeckFault("deck ring failed: timestep too small")
        return run

    for name in ("a", "b"):
        with pytest.raises(DeckFault, match="timestep too small"):
            shared(run_folder, run_folder / name, failing(run_folder / name))
    assert len(calls) == 1
    assert "timestep" in (run_folder / "b" / "ring.log").read_text()


def test_an_unexpected_error_leaves_no_record(run_folder):
    def broken():
        raise KeyError("figure")

    with pytest.raises(KeyError):
        shared(run_folder, run_folder / "a", broken)
    calls = []
    assert shared(run_folder, run_folder / "b", writer(run_folder / "b", calls, {"code": 3.0})) == {"code": 3.0}
    assert calls == [run_folder / "b"]


def test_outside_a_signoff_folder_every_call_runs(tmp_path, monkeypatch):
    monkeypatch.delenv("MACGATE_DECK_STORE", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "loose"))
    (tmp_path / "header.spice").write_text("")
    (tmp_path / "cells.spice").write_text("")
    calls = []
    for name in ("a", "b"):
        folder = tmp_path / name
        deck_store.shared_run(writer(folder, calls, {}), folder, "ring", "text", None,
                              tmp_path / "header.spice", tmp_path / "cells.spice", DeckFault)
    assert len(calls) == 2


def test_netlists_that_differ_only_in_comments_share_a_run(run_folder):
    calls = []
    other = run_folder / "other_cells.spice"
    other.write_text("* The cells of bench training\n" + (run_folder / "cells.spice").read_text())
    (run_folder / "cells.spice").write_text("* The cells of bench lane\n" + (run_folder / "cells.spice").read_text())
    for folder, netlist in ((run_folder / "a", run_folder / "cells.spice"), (run_folder / "b", other)):
        deck_store.shared_run(writer(folder, calls, {}), folder, "ring", "text", None, run_folder / "header.spice",
                              netlist, DeckFault)
    assert calls == [run_folder / "a"]


def test_each_call_says_whether_it_ran_or_took_the_deck(run_folder):
    told = []

    def spent(how, seconds):
        assert seconds >= 0
        told.append(how)

    for name in ("a", "b"):
        folder = run_folder / name
        deck_store.shared_run(writer(folder, [], {}), folder, "ring", "text", None, run_folder / "header.spice",
                              run_folder / "cells.spice", DeckFault, spent)
    assert told == ["waited", "ran", "taken"]
