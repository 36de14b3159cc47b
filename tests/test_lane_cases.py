import numpy as np
import pytest

from bench import lane, lane_cases
from model import prbs
from model.schedule import UI, schedule, single_burst


def test_intervals_of_a_steady_clock():
    instants = UI * np.arange(20)
    assert lane.clock_intervals(instants, 0.0, 19 * UI) == pytest.approx((1.0, 1.0, 0))


@pytest.mark.parametrize("place", [3, 15])
def test_the_worst_intervals_wherever_they_fall(place):
    steps = np.ones(20)
    steps[place] = 0.5
    steps[19 - place] = 1.5
    instants = UI * np.concatenate([[0.0], np.cumsum(steps)])
    shortest, longest, outside = lane.clock_intervals(instants, 0.0, instants[-1])
    assert shortest == pytest.approx(0.5) and longest == pytest.approx(1.5) and outside == 2


def test_only_intervals_inside_the_window_count():
    instants = UI * np.array([0.0, 0.3, 1.3, 2.3, 3.3, 5.8])
    shortest, longest, outside = lane.clock_intervals(instants, 1.0 * UI, 4.0 * UI)
    assert (shortest, longest, outside) == (pytest.approx(1.0), pytest.approx(1.0), 0)


def test_the_band_is_0p8_to_1p2_ui():
    instants = UI * np.array([0.0, 0.81, 2.0, 3.0])
    assert lane.clock_intervals(instants, 0.0, 3.0 * UI)[2] == 0
    instants = UI * np.array([0.0, 0.79, 1.79, 2.79])
    assert lane.clock_intervals(instants, 0.0, 4.0 * UI)[2] == 1
    instants = UI * np.array([0.0, 1.0, 2.21, 3.21])
    assert lane.clock_intervals(instants, 0.0, 4.0 * UI)[2] == 1


@pytest.mark.parametrize("instants", [[0.0, np.nan, 2 * UI], [2 * UI, 1 * UI, 3 * UI], [[0.0, UI]], [0.0]])
def test_garbled_instants_raise(instants):
    with pytest.raises(lane.LaneError):
        lane.clock_intervals(instants, 0.0, 4 * UI)


def test_an_empty_window_raises():
    with pytest.raises(lane.LaneError):
        lane.clock_intervals(UI * np.arange(5), 3 * UI, 3 * UI)


def square(time, period, high, delay=0.0):
    return np.where(((time - delay) % period) < high, 0.7, 0.0)


def test_the_shortest_clock_pulse_in_the_window():
    time = np.arange(0, 40 * UI, UI / 200)
    steady = square(time, 4 * UI, 2 * UI)
    runt = steady.copy()
    runt[(time > 22.5 * UI) & (time < 22.8 * UI)] = 0.7
    assert lane.shortest_clock_pulse(time, [steady], 0.35, 2 * UI, 30 * UI) == pytest.approx(2.0, abs=0.01)
    assert lane.shortest_clock_pulse(time, [steady, runt], 0.35, 2 * UI, 30 * UI) == pytest.approx(0.3, abs=0.01)
    assert lane.shortest_clock_pulse(time, [runt, steady], 0.35, 23 * UI, 30 * UI) == pytest.approx(2.0, abs=0.01)


def test_a_window_without_a_clock_pulse_raises():
    time = np.arange(0, 40 * UI, UI / 200)
    with pytest.raises(lane.LaneError):
        lane.shortest_clock_pulse(time, [np.zeros_like(time)], 0.35, 0.0, 30 * UI)


def test_the_default_schedule_is_unchanged():
    plan = schedule()
    start_b, sent_b = plan["burst_b"]
    assert start_b == pytest.approx((30 + 40 + 24 + 0.37) * UI)
    assert plan["stop"] == pytest.approx((30 + 40 + 24 + 0.37 + 135 + 16) * UI)
    assert list(sent_b) == list(prbs.burst(prbs.prbs7(seed=0x7F)))
    assert [start for start, _ in plan["pieces"]] == pytest.approx([0, 30, 70, 94.37, 229.37])
    a_only = schedule(with_burst_b=False)
    assert a_only["stop"] == pytest.approx(78 * UI) and len(a_only["pieces"]) == 3


def test_a_case_moves_and_reseeds_burst_b_alone():
    base = schedule()
    case = schedule(phase=0.75, seed=0x2D)
    assert case["burst_b"][0] - base["burst_b"][0] == pytest.approx(0.38 * UI)
    assert list(case["burst_b"][1][8:]) == list(prbs.prbs7(seed=0x2D))
    assert list(case["burst_b"][1][8:]) != list(base["burst_b"][1][8:])
    assert list(case["burst_a"][1]) == list(base["burst_a"][1])


@pytest.mark.parametrize("phase", [-0.1, 1.0])
def test_a_phase_outside_the_ui_raises(phase):
    with pytest.raises(ValueError):
        schedule(phase=phase)
    with pytest.raises(ValueError):
        single_burst(phase=phase)


def test_the_single_burst_follows_idle_alone():
    plan = single_burst(phase=0.62)
    start_b, sent_b = plan["burst_b"]
    assert "burst_a" not in plan
    assert start_b == pytest.approx((30 + 0.62) * UI)
    assert plan["stop"] == pytest.approx((30 + 0.62 + 135 + 16) * UI)
    assert list(sent_b) == list(schedule()["burst_b"][1])
    assert plan["pieces"][0] == (0.0, [1] * 30) and plan["pieces"][-1][1] == [1] * 16


def test_a_failed_case_keeps_its_reason(monkeypatch, tmp_path):
    def broken(folder, run_deck, plan, codes, vdd, rail):
        raise lane_cases.BenchError("deck lane failed: timestep too small")

    monkeypatch.setattr(lane, "simulate", broken)
    row = lane_cases.one_case(tmp_path, {}, 0.7, 0.44, 3.0, "phase_050", 0.5, 0x7F)
    assert row["status"] == "failed" and "timestep too small" in row["reason"]
    assert "errors" not in row
    text = lane_cases.table([row])
    assert "phase_050 failed: BenchError" in text and text.count("- failed") == 7


def test_the_table_keeps_a_miss():
    row = {"case": "phase_000", "phase_ui": 0.0, "seed": 0x7F, "status": "measured", "errors": 12,
           "bits_checked": 127, "first_good_bit": None, "phase_error_ui": 0.21, "eye_width_ui": 0.1,
           "interval_min_ui": 0.55, "interval_max_ui": 1.4, "intervals_outside": 3}
    text = lane_cases.table([row])
    assert "     - 12" in text and "     - none" in text and "0.55 to 1.40" in text and "0x7F" in text


def test_a_dac_bit_follows_the_dithered_code():
    period, edge = lane.CONTROL_PERIOD, lane.CONTROL_EDGE
    points = lane.dither_pwl([431, 432, 432, 431], 0, 3 * period, 0.7)
    assert points == [(0.0, 0.7), (period, 0.7), (period + edge, 0.0), (3 * period, 0.0),
                      (3 * period + edge, 0.7)]
    assert lane.dither_pwl([431, 432, 432, 431], 4, 3 * period, 0.7) == [(0.0, 0.0), (period, 0.0),
                                                                        (period + edge, 0.7),
                                                                        (3 * period, 0.7),
                                                                        (3 * period + edge, 0.0)]


def test_a_dither_shorter_than_the_deck_raises():
    with pytest.raises(lane.LaneError, match="dac_code values"):
        lane.dither_pwl([431, 432], 0, 3 * lane.CONTROL_PERIOD, 0.7)


def test_the_dac_pins_follow_the_dither_and_the_rest_stay_static():
    codes = {"vref_code": 33, "dac_code": 431, "trim": 4, "phase_sel": 0, "gate_en": 1, "odt_en": 1}
    cards = lane.control_cards(codes, [431, 432] * 8, 10e-9, 0.7)
    assert cards.count("pwl(") == 10 and "rc_dac_code0 dac_code0 dither0 1k" in cards
    assert "rc_vref_code0 vref_code0 high 1k" in cards and "rc_trim2 trim2 high 1k" in cards
    assert lane.control_cards(codes).count("pwl(") == 0


def test_the_first_correction_is_the_interval_farthest_from_one_ui():
    instants = UI * np.array([-0.6, 0.4, 1.4, 2.4, 3.4, 4.95, 5.95, 6.95, 7.95, 8.95])
    assert lane.first_correction(instants, 0.0) == (4, pytest.approx(1.55))
    early = UI * np.array([0.4, 1.4, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    assert lane.first_correction(early, 0.0) == (2, pytest.approx(0.6))


def test_a_burst_without_instants_has_no_first_correction():
    with pytest.raises(lane.LaneError):
        lane.first_correction(UI * np.array([20.0, 21.0]), 0.0)


def test_gate_en_rises_once_where_the_burst_sequencer_raises_it():
    codes = {"vref_code": 33, "dac_code": 431, "trim": 4, "phase_sel": 0, "odt_en": 1}
    cards = lane.control_cards(codes, stop=10e-9, vdd=0.7, gate_rise=6e-9)
    assert "rc_gate_en gate_en gate_drive 1k" in cards and "rc_odt_en odt_en high 1k" in cards
    gate = cards[cards.index("vgate gate_drive 0 pwl("):].split("\n+ )")[0]
    assert "+ 0.0000p 0.0000" in gate and "+ 6000.0000p 0.0000" in gate and "+ 6020.0000p 0.7000" in gate
    assert cards.count("pwl(") == 1
    held = lane.control_cards({**codes, "gate_en": 1})
    assert "rc_gate_en gate_en high 1k" in held and "gate_drive" not in held


@pytest.mark.parametrize("rise", [0.0, 10e-9, 12e-9])
def test_gate_en_rising_outside_the_deck_raises(rise):
    codes = {"vref_code": 33, "dac_code": 431, "trim": 4, "phase_sel": 0, "odt_en": 1}
    with pytest.raises(lane.LaneError, match="gate_en rises"):
        lane.control_cards(codes, stop=10e-9, vdd=0.7, gate_rise=rise)


@pytest.mark.parametrize("aligned_errors, free_errors", [(0, 64), (64, 0)])
def test_the_lane_reads_as_its_worse_burst(aligned_errors, free_errors):
    aligned = {"errors": aligned_errors, "bits_checked": 127 if aligned_errors else 120,
               "first_good_bit": 10 if aligned_errors else 5, "eye_width_ui": 0.4}
    free = {"free_errors": free_errors, "free_bits_checked": 120 if aligned_errors else 127,
            "free_first_good_bit": 5 if aligned_errors else 10, "free_eye_width_ui": 0.3}
    merged = lane.worst_burst(aligned, free)
    assert merged["errors"] == 64 and merged["bits_checked"] == 120 and merged["first_good_bit"] == 10
    assert merged["aligned_errors"] == aligned_errors and merged["free_errors"] == free_errors
    assert merged["free_eye_width_ui"] == 0.3 and "eye_width_ui" not in merged


def test_the_free_phase_lies_half_a_ui_from_burst_b_within_the_ui():
    assert lane.FREE_PHASE - lane.BURST_B_PHASE == pytest.approx(0.5) and 0 <= lane.FREE_PHASE < 1
