import json
import math

import pytest

from bench import demux_margins
from bench.demux_margins import MarginError, find_edges

SETUP_EDGE = 1.2345
HOLD_EDGE = -0.8765


def known_edges(setup=SETUP_EDGE, hold=HOLD_EDGE, log=None):
    def trial(offsets):
        if log is not None:
            log.append(dict(offsets))
        return {"setup": offsets["setup"] < setup, "hold": offsets["hold"] > hold}
    return trial


def test_bisection_finds_known_edges_on_their_failing_side():
    log = []
    found, trials = find_edges(known_edges(log=log), {"setup": (0.0, 4.0), "hold": (0.0, -4.0)})
    assert SETUP_EDGE <= found["setup"] <= SETUP_EDGE + 0.01
    assert HOLD_EDGE - 0.01 <= found["hold"] <= HOLD_EDGE
    assert trials == len(log) == 2 + math.ceil(math.log2(4.0 / 0.01))
    assert log[0] == {"setup": 0.0, "hold": 0.0}
    assert log[1] == {"setup": 4.0, "hold": -4.0}


def test_bisection_finds_edges_near_either_end_of_the_bracket():
    for setup, hold in ((0.004, -3.995), (3.995, -0.004), (2.0, -2.0)):
        found, _ = find_edges(known_edges(setup, hold), {"setup": (0.0, 4.0), "hold": (0.0, -4.0)})
        assert setup <= found["setup"] <= setup + 0.01
        assert hold - 0.01 <= found["hold"] <= hold


def test_bisection_stops_each_edge_at_its_own_resolution():
    found, trials = find_edges(known_edges(), {"setup": (0.0, 2.56), "hold": (0.0, -2.56)})
    assert trials == 2 + 8
    assert SETUP_EDGE <= found["setup"] <= SETUP_EDGE + 0.01
    assert HOLD_EDGE - 0.01 <= found["hold"] <= HOLD_EDGE


def test_bracket_without_a_failure_is_an_error():
    with pytest.raises(MarginError, match="hold: passes at -0.5000, so its start bracket"):
        find_edges(known_edges(), {"setup": (0.0, 4.0), "hold": (0.0, -0.5)})
    with pytest.raises(MarginError, match=r"setup: fails at the passing end \+1.5000"):
        find_edges(known_edges(), {"setup": (1.5, 4.0), "hold": (0.0, -4.0)})
    with pytest.raises(MarginError, match="empty"):
        find_edges(known_edges(), {"setup": (1.0, 1.0), "hold": (0.0, -4.0)})


def test_trial_that_cannot_be_judged_is_an_error():
    for answer in ({"setup": True}, {"setup": True, "hold": None}, {"setup": True, "hold": 1}, None):
        with pytest.raises(MarginError, match="cannot be judged"):
            find_edges(lambda offsets, answer=answer: answer, {"setup": (0.0, 4.0), "hold": (0.0, -4.0)})


def test_edge_that_fails_where_it_passed_before_is_an_error():
    log = []

    def trial(offsets):
        # the setup edge drops once its own search is over, as if the decks did not repeat
        verdicts = known_edges(log=log)(offsets)
        if len(log) > 10:
            verdicts["setup"] = offsets["setup"] < 0.1
        return verdicts
    with pytest.raises(MarginError, match=r"setup: failed at \+1.2[0-9]* after passing there"):
        find_edges(trial, {"setup": (0.0, 2.56), "hold": (0.0, -4.0)})


def synthetic_demux(edges):
    """run_deck for a demux whose edges fail beyond the given data offsets, on decks that carry
    their offsets as text."""
    def run_deck(text, folder, name):
        offsets = json.loads(text)
        figures = {"rail": 0.7}
        for read, _, _, level in demux_margins.reads(offsets):
            if "_at" in read:
                k, position = int(read[1]), int(read.split("_at")[1])
                edge = f"ret{k}_{'hold' if position in demux_margins.HOLD_POSITIONS else 'setup'}"
            else:
                edge = "bank_setup" if int(read.split("edge")[1]) < 8 else "bank_hold"
            offset, limit = offsets[edge], edges[edge]
            passed = offset < limit if edge.endswith("setup") else offset > limit
            figures[read] = 0.7 * (level if passed else 1 - level)
        return figures
    return run_deck


def test_margins_are_distances_to_the_failing_points(monkeypatch, tmp_path):
    edges = {"ret0_setup": 1.81, "ret0_hold": -2.17, "ret1_setup": 1.79, "ret1_hold": -2.2,
             "ret2_setup": 2.77, "ret2_hold": -1.19, "ret3_setup": 1.83, "ret3_hold": -2.15,
             "bank_setup": 0.97, "bank_hold": -0.84}
    monkeypatch.setattr(demux_margins, "trial_deck", json.dumps)
    figures = demux_margins.demux_margins(tmp_path, synthetic_demux(edges))
    for k in range(4):
        for side in ("setup", "hold"):
            assert figures[f"demux_retime{k}_{side}_ui"] == pytest.approx(abs(edges[f"ret{k}_{side}"]), abs=0.011)
    assert figures["demux_bank_setup_ui"] == pytest.approx(0.97, abs=0.011)
    assert figures["demux_bank_hold_ui"] == pytest.approx(0.84, abs=0.011)
    assert figures["demux_retime_hold_ui"] == pytest.approx(1.19, abs=0.011)
    assert figures["demux_setup_margin_ui"] == pytest.approx(0.97, abs=0.011)
    assert figures["demux_hold_margin_ui"] == pytest.approx(0.84, abs=0.011)
    assert figures["demux_margin_trials"] == 11


def test_missing_or_garbled_deck_output_raises(monkeypatch, tmp_path):
    offsets = {edge: 0.0 for edge in demux_margins.EDGES}
    good = synthetic_demux({edge: 9.0 if edge.endswith("setup") else -9.0 for edge in demux_margins.EDGES})
    figures = good(json.dumps(offsets), tmp_path, "trial")
    assert all(demux_margins.verdicts(figures, offsets).values())
    for broken in ({key: value for key, value in figures.items() if key != "rxd5_edge8"},
                   dict(figures, r2_at13=float("nan")),
                   {key: value for key, value in figures.items() if key != "rail"}):
        with pytest.raises(MarginError, match="printed no"):
            demux_margins.verdicts(broken, offsets)
    monkeypatch.setattr(demux_margins, "trial_deck", json.dumps)
    with pytest.raises(MarginError, match="printed no"):
        demux_margins.demux_margins(tmp_path, lambda text, folder, name: {})


def test_a_half_level_counts_as_a_failure():
    offsets = {edge: 0.0 for edge in demux_margins.EDGES}
    figures = {name: 0.7 * level for name, _, _, level in demux_margins.reads(offsets)}
    figures["rail"] = 0.7
    figures["r1_at0"] = 0.4
    found = demux_margins.verdicts(figures, offsets)
    assert not found["ret1_hold"] and sum(not passed for passed in found.values()) == 1


def test_every_flip_flop_sees_both_bits_in_each_part():
    for pattern in demux_margins.PATTERNS.values():
        bits = [int(bit) for bit in pattern]
        assert {bits[p] for p in demux_margins.HOLD_POSITIONS if bits[p + 1] != bits[p]} == {0, 1}
        assert {bits[p] for p in demux_margins.SETUP_POSITIONS if bits[p - 1] != bits[p]} == {0, 1}
        for bank in (0, 1):
            setup = [m for m in demux_margins.BANK_SETUP_EDGES if m % 2 == bank and bits[m - 2] != bits[m - 1]]
            hold = [m for m in demux_margins.BANK_HOLD_EDGES if m % 2 == bank and bits[m] != bits[m - 1]]
            assert {bits[m - 1] for m in setup} == {0, 1} and {bits[m - 1] for m in hold} == {0, 1}


def test_sources_stay_ordered_at_the_far_ends_of_the_brackets():
    far = {edge: (4.0 if edge.startswith("ret") else 2.56) * (1 if edge.endswith("setup") else -1)
           for edge in demux_margins.EDGES}
    deck = demux_margins.trial_deck(far)
    assert deck.count("pwl(") == 5 and deck.rstrip().endswith(".end")
    earliest = min(time for time, _ in demux_margins.q_points(2, far)[1:])
    assert earliest > 0.02e-9
    stop = demux_margins.T0 + demux_margins.STOP * demux_margins.UI
    assert max(time for _, _, time, _ in demux_margins.reads(far)) < stop


def test_offsets_move_data_late_for_setup_and_the_bank_clock_the_other_way():
    zero = {edge: 0.0 for edge in demux_margins.EDGES}
    moved = dict(zero, ret0_setup=1.0, ret0_hold=-0.5, bank_setup=0.25, bank_hold=-0.75)
    ui = demux_margins.UI
    shifts = [(after - before) / ui for (before, _), (after, _) in
              zip(demux_margins.q_points(0, zero), demux_margins.q_points(0, moved))]
    transitions = [position for position in range(1, 15)
                   if demux_margins.PATTERNS[0][position] != demux_margins.PATTERNS[0][position - 1]]
    expected = [0.0] + [shift for position in transitions
                        for shift in [-0.5 if position in (1, 2) else 1.0 if position in (13, 14) else 0.0] * 2]
    assert shifts == pytest.approx(expected)
    rises = [(after - before) / ui for (before, _), (after, _) in
             zip(demux_margins.clkdiv_points(zero), demux_margins.clkdiv_points(moved))][1::4]
    assert rises == pytest.approx([-0.25] * 6 + [0.75] * 7)
