import numpy as np
import pytest

from bench.edge_pulses import pair_pulses, pulse_figures, schedule, slicer_bits
from bench.lane import UI, LaneError
from model import prbs
from model.waveform import WaveformError, read_wrdata

VDD = 0.7


def test_pairs_every_transition_at_a_known_delay():
    transitions = np.array([0.0, 0.6, 3.0, 3.7, 5.0]) * UI
    pulses = transitions + 0.8 * UI
    at, pulse, missed, extra = pair_pulses(transitions, pulses)
    assert list(at) == [0, 1, 2, 3, 4]
    assert list(pulse) == [0, 1, 2, 3, 4]
    assert missed.size == 0 and extra.size == 0
    assert np.allclose(pulses[pulse] - transitions[at], 0.8 * UI)


def test_a_swallowed_short_bit_is_one_missed_pulse():
    transitions = np.array([0.0, 2.0, 2.6, 5.0, 7.0]) * UI
    pulses = np.delete(transitions + 1.3 * UI, 2)
    at, pulse, missed, extra = pair_pulses(transitions, pulses)
    assert list(missed) == [2]
    assert extra.size == 0
    assert list(at) == [0, 1, 3, 4]
    assert np.allclose(pulses[pulse] - transitions[at], 1.3 * UI)


def test_a_spurious_pulse_is_extra():
    transitions = np.array([0.0, 2.0, 4.0, 6.0]) * UI
    pulses = np.sort(np.append(transitions + 0.7 * UI, 3.2 * UI))
    at, pulse, missed, extra = pair_pulses(transitions, pulses)
    assert missed.size == 0
    assert list(pulses[extra] / UI) == pytest.approx([3.2])


def test_latency_longer_than_the_bits():
    transitions = np.cumsum([2.0, 1.0, 1.0, 0.7, 1.0, 2.0, 1.0, 1.0]) * UI
    pulses = transitions + 1.3 * UI
    at, pulse, missed, extra = pair_pulses(transitions, pulses)
    assert missed.size == 0 and extra.size == 0
    assert np.allclose(pulses[pulse] - transitions[at], 1.3 * UI)


def test_no_pulse_at_all_misses_every_transition():
    transitions = np.array([0.0, 1.0, 2.0]) * UI
    at, pulse, missed, extra = pair_pulses(transitions, np.array([]))
    assert at.size == 0 and list(missed) == [0, 1, 2]


def synthetic_wave(tmp_path, transitions, delay, width, late_delay, drop=(), late_width=None):
    """Slicer, pulse and late waveforms as the edge deck writes them, on a 0.05 ps grid.

    delay, width and late_width are lists taken in turn over the transitions."""
    width = np.atleast_1d(width)
    late_width = width if late_width is None else np.atleast_1d(late_width)
    time = np.arange(0.0, transitions[-1] + 6 * UI, 0.05e-12)
    slicer = np.full_like(time, 0.1)
    level = 0.1
    for edge in transitions:
        level = -level
        slicer[time >= edge] = level
    pulse = np.zeros_like(time)
    late = np.zeros_like(time)
    for index, edge in enumerate(transitions):
        if index in drop:
            continue
        start = edge + delay[index % len(delay)]
        high = width[index % width.size]
        late_high = late_width[index % late_width.size]
        pulse[(time >= start) & (time < start + high)] = VDD
        late[(time >= start + late_delay) & (time < start + late_delay + late_high)] = VDD
    columns = [time, slicer / 2, -slicer / 2, pulse, late, np.full_like(time, 0.44),
               np.full_like(time, -10e-6), np.full_like(time, 20e-6)]
    path = tmp_path / "edge.txt"
    header = "time v(outp) v(outn) v(pulse) v(late) v(replica) i(vedge) i(vreplica)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return read_wrdata(path)


LABELS = ["burst", "burst", "", "short_zero", "", "short_one", "", ""]


def test_figures_of_a_known_waveform(tmp_path):
    transitions = np.array([2.0, 2.7, 5.0, 8.0, 8.55, 11.0, 11.5, 14.0]) * UI
    # falling slicer transitions are the first, third, fifth and seventh; they come 1 ps later
    wave = synthetic_wave(tmp_path, transitions, delay=[0.6 * UI + 1e-12, 0.6 * UI],
                          width=[0.35 * UI, 0.25 * UI, 0.3 * UI], late_delay=0.5 * UI,
                          late_width=[0.2 * UI, 0.4 * UI])
    edges = transitions - 1.9 * UI
    figures = pulse_figures(wave, VDD, 1.0 * UI, edges, LABELS)
    assert figures["edge_transitions"] == 8
    assert figures["edge_missed_pulses"] == 0
    assert figures["edge_extra_pulses"] == 0
    assert figures["edge_shortest_bit_ui"] == pytest.approx(0.7, abs=0.01)
    assert figures["edge_short_zero_ui"] == pytest.approx(0.55, abs=0.01)
    assert figures["edge_short_one_ui"] == pytest.approx(0.5, abs=0.01)
    assert figures["edge_pulse_width_min_ui"] == pytest.approx(0.25, abs=0.01)
    assert figures["edge_pulse_width_max_ui"] == pytest.approx(0.35, abs=0.01)
    assert figures["edge_pulse_width_ui"] == pytest.approx(0.3, abs=0.01)
    assert figures["edge_late_width_min_ui"] == pytest.approx(0.2, abs=0.01)
    assert figures["edge_late_width_max_ui"] == pytest.approx(0.4, abs=0.01)
    assert figures["edge_late_width_ui"] == pytest.approx(0.3, abs=0.01)
    assert figures["edge_late_delay_ui"] == pytest.approx(0.5, abs=0.01)
    assert figures["edge_skew_ps"] == pytest.approx(-1.0, abs=0.1)
    assert figures["edge_latency_spread_ui"] == pytest.approx(1e-12 / UI, abs=0.01)
    assert figures["edge_power_mw"] == pytest.approx(VDD * 30e-6 * 1e3, rel=1e-3)


def test_slicer_bits_follow_the_source_through_a_long_delay():
    edges = np.array([0.0, 1.0, 1.55, 3.0, 4.0, 4.6, 6.0]) * UI
    # the slicer lags by 2.3 UI, more than any bit, and shortens the two short bits
    transitions = edges + 2.3 * UI + np.array([0.0, 0.05, -0.05, 0.0, 0.1, 0.0, 0.0]) * UI
    widths, labels = slicer_bits(transitions, edges, ["", "burst", "short_zero", "burst", "short_one", "burst", ""])
    assert widths / UI == pytest.approx([1.05, 0.45, 1.5, 1.1, 0.5, 1.4], abs=1e-9)
    assert labels == ["", "burst", "short_zero", "burst", "short_one", "burst"]


def test_a_late_first_transition_does_not_move_the_others():
    edges = np.array([0.0, 3.0, 3.55, 6.0, 7.0, 9.0]) * UI
    # the first transition comes 0.3 UI later than the rest, the short bit's end 0.25 UI early
    transitions = edges + 2.3 * UI + np.array([0.3, 0.0, -0.25, 0.0, 0.0, 0.0]) * UI
    widths, labels = slicer_bits(transitions, edges, ["", "burst", "short_zero", "burst", "burst", ""])
    assert widths / UI == pytest.approx([2.7, 0.3, 2.7, 1.0, 2.0], abs=1e-9)


def test_a_swallowed_short_bit_has_no_width():
    edges = np.array([0.0, 1.0, 1.55, 3.0, 4.0]) * UI
    transitions = (np.array([0.0, 1.0, 3.0, 4.0]) + 2.3) * UI
    widths, labels = slicer_bits(transitions, edges, ["", "burst", "short_zero", "burst", ""])
    assert widths[2] == 0.0
    assert widths[0] / UI == pytest.approx(1.0)


def test_swallowed_short_bit_is_its_figure(tmp_path):
    transitions = np.array([2.0, 2.7, 5.0, 8.0, 11.0, 11.5, 14.0]) * UI
    edges = np.array([2.0, 2.7, 5.0, 8.0, 8.4, 11.0, 11.5, 14.0]) * UI - 1.9 * UI
    wave = synthetic_wave(tmp_path, transitions, delay=[0.6 * UI], width=0.3 * UI, late_delay=0.5 * UI)
    figures = pulse_figures(wave, VDD, 1.0 * UI, edges, LABELS)
    assert figures["edge_short_zero_ui"] == 0.0
    assert figures["edge_short_one_ui"] == pytest.approx(0.5, abs=0.01)
    assert figures["edge_shortest_bit_ui"] == pytest.approx(0.7, abs=0.01)


def test_slicer_bits_refuse_bad_input():
    edges = np.array([0.0, 1.0, 2.0]) * UI
    with pytest.raises(LaneError, match="labels"):
        slicer_bits(edges, edges, ["burst"])
    with pytest.raises(LaneError, match="no bit"):
        slicer_bits(np.array([]), edges, ["", "", ""])


def test_a_pattern_without_its_short_bits_fails(tmp_path):
    transitions = np.array([2.0, 2.7, 5.0, 8.0]) * UI
    wave = synthetic_wave(tmp_path, transitions, delay=[0.6 * UI], width=0.3 * UI, late_delay=0.5 * UI)
    with pytest.raises(LaneError, match="short_zero"):
        pulse_figures(wave, VDD, 1.0 * UI, transitions - 1.9 * UI, ["burst", "burst", "", ""])


def test_schedule_labels_the_burst_and_one_short_bit_of_each_level():
    plan = schedule()
    labels = plan["labels"]
    assert labels.count("short_zero") == 1 and labels.count("short_one") == 1
    zero, one = labels.index("short_zero"), labels.index("short_one")
    assert (plan["edges"][zero + 1] - plan["edges"][zero]) / UI == pytest.approx(0.9)
    assert (plan["edges"][one + 1] - plan["edges"][one]) / UI == pytest.approx(0.7)
    burst = [edge for edge, label in zip(plan["edges"], labels) if label == "burst"]
    # every transition of the preamble and the 127 payload bits, which follow a run of zeros
    sent = np.concatenate([[0], prbs.burst(prbs.prbs7())])
    assert len(burst) == np.count_nonzero(np.diff(sent))
    assert max(burst) < plan["edges"][zero]


def test_figures_count_a_dropped_pulse(tmp_path):
    transitions = np.array([2.0, 2.6, 5.0, 8.0]) * UI
    wave = synthetic_wave(tmp_path, transitions, delay=[0.9 * UI], width=0.3 * UI, late_delay=0.5 * UI, drop=(1,))
    figures = pulse_figures(wave, VDD, 1.0 * UI, transitions - 0.5 * UI, ["burst", "short_zero", "short_one", ""])
    assert figures["edge_missed_pulses"] == 1
    assert figures["edge_latency_ui"] == pytest.approx(0.9, abs=0.01)


def test_missing_waveform_fails_clearly(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read_wrdata(tmp_path / "edge.txt")


def test_garbled_waveform_fails_clearly(tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text("time v(outp) v(outn)\n0 0.1 0.2\n1e-12 0.1 oops\n")
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(path)


def test_a_waveform_without_pulse_vector_fails_clearly(tmp_path):
    path = tmp_path / "edge.txt"
    rows = "\n".join(f"{k * 1e-12} {0.1 if (k // 100) % 2 else -0.1} 0" for k in range(400))
    path.write_text("time v(outp) v(outn)\n" + rows + "\n")
    with pytest.raises(WaveformError, match="no vector 'v\\(pulse\\)'"):
        pulse_figures(read_wrdata(path), VDD, 0.0, np.array([0.0, 1.0]) * UI, ["burst", ""])


def test_a_record_that_ends_before_the_pattern_fails(tmp_path):
    wave = synthetic_wave(tmp_path, np.array([2.0, 3.0]) * UI, delay=[0.5 * UI], width=0.3 * UI, late_delay=0.5 * UI)
    with pytest.raises(LaneError, match="before the pattern"):
        pulse_figures(wave, VDD, 1.0, np.array([2.0, 3.0]) * UI, ["burst", ""])
