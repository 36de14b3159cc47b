import numpy as np
import pytest

from bench import lane
from model.schedule import UI, schedule, single_burst
from model.waveform import Waveform

LATENCY = 3.3 * UI
VDD = 0.7


def _wave(plan, stream, flipped=()):
    """A lane record of plan: samplers that decide every sent bit at its middle (flipped ones
    wrong), and rxd and clk_rx that carry stream, eight bits a clk_rx cycle from time 0."""
    time = np.arange(0.0, plan["stop"] + 10 * UI, UI / 20)
    start, sent = plan["burst_b"]
    decided = np.array(sent)
    decided[list(flipped)] ^= 1

    # each sampler holds the bit of its last rising edge
    columns, names = [time], ["time"]
    for k in range(4):
        rise = start + LATENCY + (k + 0.5) * UI
        names.append(f"v(xrx.clk{k})")
        columns.append(np.where(((time - rise) % (4 * UI)) < 2 * UI, VDD, 0.0))
        last = np.floor((time - rise) / (4 * UI)).astype(int)
        index = 4 * last + k
        held = np.where((last >= 0) & (index < len(sent)), decided[np.clip(index, 0, len(sent) - 1)], 1)
        names.append(f"v(xrx.q{k})")
        columns.append(VDD * held)

    # the slicer crosses at every boundary of the sent bits
    bit = np.floor((time - start - LATENCY) / UI).astype(int)
    level = np.where((bit >= 0) & (bit < len(sent)), np.asarray(sent)[np.clip(bit, 0, len(sent) - 1)], 1)
    names += ["v(xrx.outp)", "v(xrx.outn)"]
    columns += [level - 0.5, 0.5 - level]

    cycle = np.floor(time / (8 * UI)).astype(int)
    names.append("v(clk_rx)")
    columns.append(np.where((time % (8 * UI)) < 4 * UI, VDD, 0.0))
    for k in range(8):
        index = np.clip(8 * cycle + k, 0, len(stream) - 1)
        names.append(f"v(rxd{k})")
        columns.append(VDD * np.asarray(stream)[index])
    return Waveform("synthetic", names, columns)


def _stream(*bursts, idle=24):
    stream = [1] * idle
    for burst in bursts:
        stream += list(burst) + [1] * 12
    return stream + [1] * 40


def test_a_single_burst_is_read_from_its_own_preamble():
    plan = single_burst()
    sent = plan["burst_b"][1]
    result, good = lane.burst_reading(_wave(plan, _stream(sent)), plan, VDD, LATENCY)
    assert (result.errors, result.bits_checked, good) == (0, 127, 0)


def test_a_wrong_payload_bit_and_a_late_wrong_decision_count():
    plan = single_burst()
    sent = np.array(plan["burst_b"][1])
    stream = sent.copy()
    stream[8 + 40] ^= 1
    result, good = lane.burst_reading(_wave(plan, _stream(stream), flipped=[8 + 40]), plan, VDD, LATENCY)
    assert (result.errors, good) == (1, 8 + 41)


def test_a_preamble_whose_closing_zero_reads_one_shifts_the_payload():
    plan = single_burst()
    sent = np.array(plan["burst_b"][1])
    stream = sent.copy()
    stream[7] = 1
    result, _ = lane.burst_reading(_wave(plan, _stream(stream)), plan, VDD, LATENCY)
    shifted = np.count_nonzero(sent[8:] != sent[7:-1])
    assert result.errors == shifted > 40


def test_with_burst_a_the_second_burst_is_read():
    plan = schedule()
    sent_a, sent_b = plan["burst_a"][1], plan["burst_b"][1]
    result, good = lane.burst_reading(_wave(plan, _stream(sent_a, sent_b)), plan, VDD, LATENCY)
    assert (result.errors, result.bits_checked, good) == (0, 127, 0)
    # burst B alone is taken for burst A, and the aligner goes on into its payload
    alone, _ = lane.burst_reading(_wave(plan, _stream(sent_b)), plan, VDD, LATENCY)
    assert alone.errors > 40


def test_a_lost_single_burst_counts_every_payload_bit(monkeypatch, capsys):
    plan = single_burst()
    sent = plan["burst_b"][1]
    idle = _wave(plan, [1] * 400)
    monkeypatch.setattr(lane, "simulate", lambda *args: idle)
    monkeypatch.setattr(lane, "burst_eye", lambda wave, start, sent, vdd, aperture:
                        (type("Report", (), {"worst_phase_error_ui": 0.1,
                                             "overall": type("Eye", (), {"width_ui": 0.6})})(), LATENCY, None))
    found = lane.free_burst(None, None, {}, VDD, 0.44, 3.0)
    assert found["free_errors"] == 127 and found["free_bits_checked"] == 0
    assert found["free_first_good_bit"] == len(sent) == 135
    assert "not read" in capsys.readouterr().out
