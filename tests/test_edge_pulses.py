import numpy as np
import pytest

from bench.edge_pulses import pair_pulses, pulse_figures
from bench.lane import UI, LaneError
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


def synthetic_wave(tmp_path, transitions, delay, width, late_delay, drop=()):
    """Slicer, pulse and late waveforms as the edge deck writes them, on a 0.05 ps grid."""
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
        pulse[(time >= start) & (time < start + width)] = VDD
        late[(time >= start + late_delay) & (time < start + late_delay + width)] = VDD
    columns = [time, slicer / 2, -slicer / 2, pulse, late, np.full_like(time, 0.44),
               np.full_like(time, -10e-6), np.full_like(time, 20e-6)]
    path = tmp_path / "edge.txt"
    header = "time v(outp) v(outn) v(pulse) v(late) v(replica) i(vedge) i(vreplica)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")
    return read_wrdata(path)


def test_figures_of_a_known_waveform(tmp_path):
    transitions = np.array([2.0, 2.6, 5.0, 8.0, 8.75]) * UI
    # falling slicer transitions are the first, third and fifth; they come 1 ps later
    wave = synthetic_wave(tmp_path, transitions, delay=[0.6 * UI + 1e-12, 0.6 * UI], width=0.35 * UI,
                          late_delay=0.5 * UI)
    figures = pulse_figures(wave, VDD, start=1.0 * UI)
    assert figures["edge_transitions"] == 5
    assert figures["edge_missed_pulses"] == 0
    assert figures["edge_extra_pulses"] == 0
    assert figures["edge_shortest_bit_ui"] == pytest.approx(0.6, abs=0.01)
    assert figures["edge_pulse_width_min_ui"] == pytest.approx(0.35, abs=0.01)
    assert figures["edge_late_delay_ui"] == pytest.approx(0.5, abs=0.01)
    assert figures["edge_skew_ps"] == pytest.approx(-1.0, abs=0.1)
    assert figures["edge_latency_spread_ui"] == pytest.approx(1e-12 / UI, abs=0.01)
    assert figures["edge_power_mw"] == pytest.approx(VDD * 30e-6 * 1e3, rel=1e-3)


def test_figures_count_a_dropped_pulse(tmp_path):
    transitions = np.array([2.0, 2.6, 5.0, 8.0]) * UI
    wave = synthetic_wave(tmp_path, transitions, delay=[0.9 * UI], width=0.3 * UI, late_delay=0.5 * UI, drop=(1,))
    figures = pulse_figures(wave, VDD, start=1.0 * UI)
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
        pulse_figures(read_wrdata(path), VDD, start=0.0)


def test_a_record_that_ends_before_the_pattern_fails(tmp_path):
    wave = synthetic_wave(tmp_path, np.array([2.0, 3.0]) * UI, delay=[0.5 * UI], width=0.3 * UI, late_delay=0.5 * UI)
    with pytest.raises(LaneError, match="before the pattern"):
        pulse_figures(wave, VDD, start=1.0)
