import numpy as np
import pytest

from bench.lane import UI, LaneError, boundaries, centring_position, position_scan

LATENCY = 3.3 * UI


def _slicer(sent, start=0.0, latency=LATENCY):
    """A slicer input that is +1 or -1 over each bit, its bits delayed by latency."""
    time = np.linspace(start - 2 * UI, start + (len(sent) + 8) * UI, 40 * (len(sent) + 10))
    index = np.floor((time - start - latency) / UI).astype(int)
    level = np.where((index >= 0) & (index < len(sent)), np.asarray(sent)[np.clip(index, 0, len(sent) - 1)], 1)
    return time, 2.0 * level - 1.0


def _instants(count, phase, start=0.0, latency=LATENCY):
    """One sampling instant per bit, at the given place within the bit (0 start, 1 end)."""
    return start + latency + (np.arange(count) + phase) * UI


def test_centring_moves_late_instants_earlier_by_the_circle():
    bounds = boundaries(0.0, 40)
    # instants 0.75 UI into every bit need 0.75 UI more delay to sit at the middle of the next
    assert centring_position(_instants(40, 0.75), bounds, LATENCY) == 24
    # instants 0.25 UI into the bit need a quarter UI of delay
    assert centring_position(_instants(40, 0.25), bounds, LATENCY) == 8
    assert centring_position(_instants(40, 0.5), bounds, LATENCY) == 0


def test_centring_averages_across_the_bit_boundary_on_the_circle():
    bounds = boundaries(0.0, 40)
    # instants at 0.95 and 0.05 of their bits straddle a boundary: their mean phase is 0, not 0.5
    phases = np.where(np.arange(40) % 2, 0.95, 0.05)
    instants = LATENCY + (np.arange(40) + phases) * UI
    assert centring_position(instants, bounds, LATENCY) == 16


def test_centring_without_an_instant_in_the_payload_fails():
    bounds = boundaries(0.0, 40)
    with pytest.raises(LaneError, match="no sampling instant"):
        centring_position(np.array([-5 * UI]), bounds, LATENCY)


def test_scan_passes_the_positions_that_keep_every_bit_decided_once():
    sent = [1, 0] * 4 + [1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1]
    time, v = _slicer(sent)
    bounds = boundaries(0.0, len(sent))
    # instants alternate between 0.2 and 0.6 of their bits: a delay below 0.4 UI keeps both in
    # their bit, one of 0.8 UI or more moves both into the next, and between those the 0.6
    # instants join the next bit's 0.2 instant
    phases = np.where(np.arange(len(sent)) % 2, 0.6, 0.2)
    instants = LATENCY + (np.arange(len(sent)) + phases) * UI
    rows = position_scan(time, v, instants, bounds, LATENCY, sent)
    assert len(rows) == 32
    passing = [k for k, row in enumerate(rows) if row == (0, 0, 0)]
    assert passing == list(range(0, 13)) + list(range(26, 32))
    wrong, doubled, missing = rows[20]
    assert doubled > 0 and missing > 0
    # a doubled bit reads the right level twice, and a skipped one is not read at all
    assert wrong == 0


def test_scan_counts_a_wrong_decision_where_the_slicer_disagrees():
    sent = [1, 0] * 4 + [1, 0, 0, 1, 1, 0, 1, 0]
    time, v = _slicer(sent)
    v = v.copy()
    bit12 = (time > LATENCY + 12.4 * UI) & (time < LATENCY + 12.6 * UI)
    v[bit12] = -v[bit12]
    bounds = boundaries(0.0, len(sent))
    rows = position_scan(time, v, _instants(len(sent), 0.5), bounds, LATENCY, sent)
    assert rows[0] == (1, 0, 0)
    # 0.125 UI later the instant has left the flipped stretch
    assert rows[4] == (0, 0, 0)


def test_scan_counts_a_doubled_bit_and_a_skipped_bit():
    sent = [1, 0] * 4 + [1, 0, 0, 1, 1, 0, 1, 0]
    time, v = _slicer(sent)
    bounds = boundaries(0.0, len(sent))
    instants = _instants(len(sent), 0.5)
    instants[11] = instants[10] + 0.3 * UI   # bit 10 decided twice, bit 11 never
    wrong, doubled, missing = position_scan(time, v, instants, bounds, LATENCY, sent)[0]
    assert (wrong, doubled, missing) == (0, 1, 1)


def _lane_wave(sent, phase):
    """Slicer input of a burst and four quarter-rate clocks that rise phase UI into every bit."""
    from model.waveform import Waveform

    time, v = _slicer(sent)
    clocks = []
    for k in range(4):
        rise = LATENCY + (k + phase) * UI
        clocks.append(np.where(((time - rise) % (4 * UI)) < 2 * UI, 0.7, 0.0))
    names = ["time", "v(xrx.outp)", "v(xrx.outn)"] + [f"v(xrx.clk{k})" for k in range(4)]
    return Waveform("synthetic", names, [time, v / 2, -v / 2] + clocks)


def test_the_eye_is_folded_on_the_decision_instants():
    from bench.lane import burst_eye

    sent = [1, 0] * 4 + [1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1] * 3
    wave = _lane_wave(sent, 0.3)
    at_clock = burst_eye(wave, 0.0, sent, 0.7)[0].worst_phase_error_ui
    at_decision = burst_eye(wave, 0.0, sent, 0.7, aperture_ps=0.1 * UI * 1e12)[0].worst_phase_error_ui
    assert at_decision - at_clock == pytest.approx(0.1, abs=0.01)
    assert abs(at_clock + 0.2) < 0.03
