import numpy as np
import pytest

from model.bits import (BitsError, align_payload, bit_of_instant, compare, decisions,
                        first_good_bit, latency_estimate, rxd_stream)
from model.prbs import burst, prbs7

UI = 1 / 14e9
VDD = 0.7


# word aligner

def test_align_after_idle():
    stream = [1] * 5 + list(burst(prbs7()))

    assert align_payload(stream) == 5 + 8


def test_align_with_lost_preamble_bits():
    stream = [1, 1, 1] + [1, 1, 0, 0, 0, 1, 1, 0] + [0, 1, 0, 1]

    assert align_payload(stream) == 3 + 8


def test_align_skips_rise_into_idle():
    stream = [0, 0, 1, 1, 1] + [0, 0, 0, 0, 0, 1, 1, 0] + [1, 0, 1]

    assert align_payload(stream) == 5 + 8


def test_align_from_start():
    first = [1, 1] + [0, 0, 0, 0, 0, 1, 1, 0] + [1, 0, 0, 1]
    second = [1] * 6 + [0, 0, 0, 0, 0, 1, 1, 0] + [0, 1]
    stream = first + second

    assert align_payload(stream) == 10
    assert align_payload(stream, start=len(first)) == len(first) + 14


def test_align_without_transition_raises():
    with pytest.raises(BitsError, match="no 0-to-1 transition"):
        align_payload([1, 1, 1, 0, 0, 0])
    with pytest.raises(BitsError, match="no idle level"):
        align_payload([0, 0, 0])


PREAMBLE = [0, 0, 0, 0, 0, 1, 1, 0]
HEADS = {"zero": [0, 1, 1, 0, 1, 0, 0, 1], "one": [1, 1, 0, 1, 1, 0, 0, 1]}

# preamble events that leave the payload in place, and the known misses of the rule: a 1 read
# inside the zeros, a 0 read in place of the second 1, and any slip of the closing 0
MISSES = {("misread", 1), ("misread", 2), ("misread", 3), ("misread", 6), ("double", 7), ("skip", 7)}


def _received(event, bit, head):
    preamble = list(PREAMBLE)
    if event == "double":
        preamble = preamble[:bit + 1] + preamble[bit:]
    elif event == "skip":
        preamble = preamble[:bit] + preamble[bit + 1:]
    else:
        preamble[bit] ^= 1
    return [1] * 4 + preamble + HEADS[head], 4 + len(preamble)


@pytest.mark.parametrize("head", sorted(HEADS))
@pytest.mark.parametrize("bit", range(8))
@pytest.mark.parametrize("event", ["double", "skip", "misread"])
def test_align_through_one_preamble_event(event, bit, head):
    if (event, bit) in MISSES or (event, bit, head) == ("misread", 7, "zero"):
        pytest.xfail("listed miss of the word aligner")
    stream, payload = _received(event, bit, head)

    assert align_payload(stream) == payload


def test_align_with_the_closing_zero_read_as_one_falls_back():
    stream = [1] * 4 + [0, 0, 0, 0, 0, 1, 1, 1] + [1, 1, 1, 1, 0, 1]

    assert align_payload(stream) == 4 + 8


# comparison

def test_compare_counts_mismatches():
    sent = prbs7()
    received = sent.copy()
    received[[3, 90]] ^= 1

    assert compare(sent, sent) == (0, 127)
    assert compare(received, sent) == (2, 127)


def test_compare_short_stream_fails():
    sent = prbs7()

    assert compare(sent[:120], sent) == (7, 120)
    assert compare([], sent) == (127, 0)


def test_compare_long_stream_uses_overlap():
    sent = prbs7()
    received = np.concatenate([sent, [1, 0, 1]])

    assert compare(received, sent) == (0, 127)


def test_compare_bad_input_raises():
    with pytest.raises(BitsError, match="no sent bits"):
        compare([1], [])
    with pytest.raises(BitsError, match="other than 0 or 1"):
        compare([0, 2], [0, 1])


# demultiplexer outputs

def demux_waveforms(words, nrz, resample):
    cycle = 8 * UI
    first_rise = 1 * UI
    grid = np.arange(0, (len(words) + 1) * cycle, UI / 40)

    # the outputs change 0.3 UI after each rising edge of clk_rx
    clk_rx = resample(grid, nrz([0, 1] * (len(words) + 1), first_rise - cycle / 2, cycle / 2,
                                edge=0.2 * UI, low=0.0, high=VDD))
    rxd = [
        resample(grid, nrz([word[j] for word in words], first_rise + 0.3 * UI, cycle,
                           edge=0.2 * UI, low=0.0, high=VDD))
        for j in range(8)
    ]
    return grid, rxd, clk_rx


def test_rxd_stream_order_and_edge(nrz, resample):
    words = [[1, 1, 0, 1, 0, 0, 0, 0], [0, 0, 1, 0, 1, 1, 1, 0], [1, 0, 0, 0, 0, 0, 1, 1]]
    time, rxd, clk_rx = demux_waveforms(words, nrz, resample)

    stream = rxd_stream(time, rxd, clk_rx, VDD)

    assert stream[:24].tolist() == words[0] + words[1] + words[2]


def test_rxd_stream_from_a_start_time_drops_the_earlier_words(nrz, resample):
    words = [[0, 0, 0, 0, 0, 1, 1, 0], [1, 1, 1, 1, 1, 1, 1, 1], [0, 1, 0, 0, 1, 1, 0, 1]]
    time, rxd, clk_rx = demux_waveforms(words, nrz, resample)
    cycle = 8 / 14e9

    # the first falling edge of clk_rx is half a cycle after its first rise at 1 UI
    stream = rxd_stream(time, rxd, clk_rx, VDD, start=1 * UI + cycle)

    assert stream[:16].tolist() == words[1] + words[2]
    with pytest.raises(BitsError, match="no falling edge after"):
        rxd_stream(time, rxd, clk_rx, VDD, start=time[-1] + UI)


def test_rxd_stream_needs_eight_outputs(nrz, resample):
    time, rxd, clk_rx = demux_waveforms([[0] * 8, [1] * 8], nrz, resample)

    with pytest.raises(BitsError, match="8"):
        rxd_stream(time, rxd[:7], clk_rx, VDD)
    with pytest.raises(BitsError, match="no falling edge"):
        rxd_stream(time, rxd, np.zeros_like(time), VDD)


# sampler decisions

def sampler_waveforms(data, nrz, resample):
    cycles = len(data) // 4
    grid = np.arange(-2 * UI, (4 * cycles + 2) * UI, UI / 40)
    clocks = []
    outputs = []
    for k in range(4):
        clock = nrz([0, 0, 1, 1] * cycles, k * UI - 2 * UI, UI,
                    edge=0.2 * UI, low=0.0, high=VDD)
        clocks.append(resample(grid, clock))

        # q settles 0.4 UI after its clock, so a read at the edge gives the previous bit
        held = [0] + list(data[k::4])
        output = nrz(held, k * UI + 0.4 * UI - 4 * UI, 4 * UI,
                     edge=0.1 * UI, low=0.0, high=VDD)
        outputs.append(resample(grid, output))
    return grid, clocks, outputs


def test_decisions_known_bits(nrz, resample):
    data = [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, clocks, outputs = sampler_waveforms(data, nrz, resample)

    result = decisions(time, clocks, outputs, VDD)

    assert [decision.sampler for decision in result] == [0, 1, 2, 3] * 4
    assert [decision.bit for decision in result] == data
    assert [decision.time for decision in result] == pytest.approx(
        [k * UI for k in range(16)], abs=0.01 * UI)


def test_decisions_drop_unsettled_edge(nrz, resample):
    data = [1, 0, 1, 1, 0, 0, 1, 0]
    time, clocks, outputs = sampler_waveforms(data, nrz, resample)

    result = decisions(time, clocks[:1], outputs[:1], VDD, settle=6.5 * UI)

    assert [decision.time for decision in result] == pytest.approx([0.0], abs=0.01 * UI)


def test_decisions_mismatched_inputs_raise(nrz, resample):
    time, clocks, outputs = sampler_waveforms([0, 1, 0, 1], nrz, resample)

    with pytest.raises(BitsError, match="4 clocks but 3"):
        decisions(time, clocks, outputs[:3], VDD)
    with pytest.raises(BitsError, match="clock 1 never rises"):
        decisions(time, [clocks[0], np.zeros_like(time)], outputs[:2], VDD)
    with pytest.raises(BitsError, match="no clock edge settles"):
        decisions(time, clocks[:1], outputs[:1], VDD, settle=20 * UI)


# bit index and latency

def test_bit_of_instant_adds_latency():
    start = 100 * UI
    boundaries = start + UI * np.arange(11)
    latency = 2.4 * UI
    instants = start + latency + UI * np.array([0.5, 3.2, 9.9, 10.1, -0.3, 0.0])

    index = bit_of_instant(instants, boundaries, latency)

    assert index.tolist() == [0, 3, 9, -1, -1, 0]


def test_bit_of_instant_outside_burst_raises():
    with pytest.raises(BitsError, match="no sampling instant"):
        bit_of_instant([0.0], UI * np.arange(1, 5), 0.0)
    with pytest.raises(BitsError, match="strictly increasing"):
        bit_of_instant([0.0], [0.0, 2 * UI, UI], 0.0)


@pytest.mark.parametrize("latency_ui", [0.2, 3.3])
def test_latency_of_delayed_burst(nrz, latency_ui):
    sent = burst(prbs7())
    idle = 10
    source_start = 50 * UI
    time, v = nrz([1] * idle + list(sent) + [1] * 6, source_start + latency_ui * UI - idle * UI)
    boundaries = source_start + UI * np.arange(len(sent) + 1)

    latency = latency_estimate(time, v, boundaries, sent)

    assert latency == pytest.approx(latency_ui * UI, abs=1e-3 * UI)


def test_latency_median_ignores_outliers(nrz):
    sent = burst(prbs7())
    source_start = 50 * UI
    bits = [1] * 10 + list(sent) + [1] * 6
    shifts = np.zeros(len(bits) + 1)
    shifts[40:60] = 0.2 * UI
    time, v = nrz(bits, source_start + 1.5 * UI - 10 * UI, shifts=shifts)
    boundaries = source_start + UI * np.arange(len(sent) + 1)

    latency = latency_estimate(time, v, boundaries, sent)

    assert latency == pytest.approx(1.5 * UI, abs=1e-3 * UI)


def test_latency_without_transitions_raises(nrz):
    time, v = nrz([1] * 20, 0.0)

    with pytest.raises(BitsError, match="never changes"):
        latency_estimate(time, v, UI * np.arange(5), [1, 1, 1, 1])
    with pytest.raises(BitsError, match="never crosses"):
        latency_estimate(time, v, UI * np.arange(5), [0, 1, 0, 1])


# first correct bit

def test_first_good_bit_all_correct():
    sent = np.array([0, 0, 0, 0, 0, 1, 1, 0, 1, 0])
    indices = np.arange(2, 10)

    assert first_good_bit(indices, sent[indices], sent) == 2


def test_first_good_bit_after_last_error():
    sent = np.array([0, 0, 0, 0, 0, 1, 1, 0, 1, 0])
    indices = np.arange(0, 10)
    bits = sent.copy()
    bits[[1, 4]] ^= 1

    assert first_good_bit(indices, bits, sent) == 5


def test_first_good_bit_last_wrong_is_none():
    sent = np.array([0, 0, 0, 0, 0, 1, 1, 0, 1, 0])
    indices = np.arange(0, 10)
    bits = sent.copy()
    bits[9] ^= 1

    assert first_good_bit(indices, bits, sent) is None


def test_first_good_bit_counts_slips():
    sent = np.array([0, 0, 0, 0, 0, 1, 1, 0, 1, 0])

    skipped = np.array([0, 1, 2, 3, 5, 6, 7, 8, 9])
    assert first_good_bit(skipped, sent[skipped], sent) == 5

    doubled = np.array([0, 1, 2, 3, 3, 4, 5, 6, 7, 8, 9])
    assert first_good_bit(doubled, sent[doubled], sent) == 4


def test_first_good_bit_ignores_outside_burst():
    sent = np.array([0, 0, 0, 0, 0, 1, 1, 0])
    indices = np.array([-1, -1, 3, 4, 5, 6, 7, -1])
    bits = np.array([1, 0, 0, 0, 1, 1, 0, 1])

    assert first_good_bit(indices, bits, sent) == 3


def test_first_good_bit_bad_input_raises():
    with pytest.raises(BitsError, match="no decision"):
        first_good_bit([-1, -1], [0, 1], [0, 1, 1])
    with pytest.raises(BitsError, match="beyond"):
        first_good_bit([0, 3], [0, 1], [0, 1, 1])


def test_first_good_bit_of_delayed_burst(nrz):
    sent = burst(prbs7())
    source_start = 50 * UI
    time, v = nrz([1] * 10 + list(sent) + [1] * 6, source_start + 2.3 * UI - 10 * UI)
    boundaries = source_start + UI * np.arange(len(sent) + 1)

    latency = latency_estimate(time, v, boundaries, sent)
    instants = source_start + latency + (np.arange(2, len(sent)) + 0.5) * UI
    decided = sent[2:].copy()
    decided[[0, 3]] ^= 1

    index = bit_of_instant(instants, boundaries, latency)

    assert index[:3].tolist() == [2, 3, 4]
    assert first_good_bit(index, decided, sent) == 6
