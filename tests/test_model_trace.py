import numpy as np
import pytest

from bench import lane as transistor_lane
from model import pad, trace
from model.waveform import Waveform, WaveformError

UI = 1 / 14e9
VDD = 0.7
LATENCY = 300e-12


def grid(bits):
    return np.arange(len(bits) + 1) * UI


def test_phase_against_the_eye_centre(nrz):
    bits = [1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1]
    time, v = nrz(bits, 0.0)
    instants = (np.arange(len(bits)) + 0.6) * UI
    when, phase = trace.phase_series(time, v, instants, grid(bits), 0.0)
    assert when.tolist() == pytest.approx([2, 3, 6, 8, 9, 10])
    assert np.allclose(phase, 0.1, atol=1e-9)


def test_phase_of_a_late_clock_is_positive(nrz):
    bits = [1, 0, 1, 0, 0, 1, 1, 0]
    time, v = nrz(bits, 0.0)
    _, early = trace.phase_series(time, v, (np.arange(len(bits)) + 0.3) * UI, grid(bits), 0.0)
    _, late = trace.phase_series(time, v, (np.arange(len(bits)) + 0.75) * UI, grid(bits), 0.0)
    assert np.allclose(early, -0.2, atol=1e-9)
    assert np.allclose(late, 0.25, atol=1e-9)


def test_latency_and_a_shifted_eye_cancel(nrz):
    bits = [1, 0, 1, 0, 0, 1, 1, 0, 1, 1]
    time, v = nrz(bits, 0.0)
    # crossings 0.2 UI after the grid's own, as if the eye sat off the latency estimate
    _, phase = trace.phase_series(time + 0.2 * UI, v, (np.arange(len(bits)) + 0.7) * UI, grid(bits), 0.0)
    assert np.allclose(phase, 0.0, atol=1e-9)


def test_no_sampling_instant_fails(nrz):
    bits = [1, 0, 1, 1]
    time, v = nrz(bits, 0.0)
    with pytest.raises(WaveformError, match="no burst transition"):
        trace.phase_series(time, v, [0.5 * UI], grid(bits), 0.0)


def lane_wave(offset):
    """Transistor-lane probes with the slicer LATENCY after the source and clocks offset UI late."""
    schedule = transistor_lane.schedule()
    edges, levels = pad.transitions(schedule["pieces"])
    time = np.arange(0, schedule["stop"] + 2 * UI, 1e-12)
    slicer = np.full(time.size, 0.3)
    ramp = 0.3 * UI
    for edge, level in zip(edges * UI + LATENCY, levels):
        target = 0.3 if level else -0.3
        after = time >= edge - ramp / 2
        blend = np.clip((time[after] - edge + ramp / 2) / ramp, 0, 1)
        slicer[after] = slicer[after] * (1 - blend) + target * blend

    start_b = schedule["burst_b"][0] + LATENCY
    columns = [time, slicer / 2 + 0.35, -slicer / 2 + 0.35]
    for k in range(4):
        cycle = ((time - start_b) / UI - offset - k) % 4
        columns.append(np.where(cycle < 2, VDD, 0.0))
    names = ["time", "v(xrx.outp)", "v(xrx.outn)"] + [f"v(xrx.clk{k})" for k in range(4)]
    return Waveform("synthetic", names, columns)


def test_lane_series_from_the_transistor_probes():
    when, phase = trace.lane_series(lane_wave(0.6), VDD)
    assert when.size > 60
    assert np.allclose(phase, 0.1, atol=0.01)


def test_plot_writes_a_png(tmp_path, nrz):
    bits = [1, 0, 1, 1, 0, 0, 1]
    time, v = nrz(bits, 0.0)
    series = trace.phase_series(time, v, (np.arange(7) + 0.5) * UI, grid(bits), 0.0)
    target = tmp_path / "trace.png"
    trace.plot(target, [("model", series), ("transistors", series)])
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
