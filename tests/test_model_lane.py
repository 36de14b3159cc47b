import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import bits, eye, gated_ring, input_stage, lane, pad, sampler
from model import schedule as lane_schedule
from model.parameters import LaneParameters, corner_like, read_figures
from model.prbs import prbs7

UI = 1 / 14e9


def test_pad_divides_between_driver_and_termination_at_dc():
    parameters = LaneParameters()
    # 0.8 ohm of ladder resistance in series with the driver
    assert abs(pad.transfer([0.0], parameters)[0]) == pytest.approx(60 / 100.8, rel=1e-6)
    doubled = replace(parameters, pad_term_ohm_mid=120.0)
    assert abs(pad.transfer([0.0], doubled)[0]) == pytest.approx(120 / 160.8, rel=1e-6)


def test_source_ramps_across_each_boundary():
    time = np.array([0.0, 9.5, 10.0, 10.5, 20.0]) * UI
    volts = pad.source(time, np.array([10.0]) * UI, np.array([0]), 0.7, 0.6 * UI)
    assert volts.tolist() == pytest.approx([0.7, 0.7, 0.35, 0.0, 0.0])


def test_transitions_of_a_schedule():
    edges, levels = pad.transitions([(0.0, [1, 1]), (2.0, [0, 0, 1]), (5.5, [1, 0])])
    assert edges.tolist() == [2.0, 4.0, 6.5]
    assert levels.tolist() == [0, 1, 0]


def test_input_stage_bandwidth_and_limit():
    parameters = LaneParameters()
    response = input_stage.response([0.0, 8e9], parameters)
    assert abs(response[0]) == pytest.approx(1.0)
    assert abs(response[1]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    one_pole = input_stage.response([8e9], parameters, poles=1)
    assert abs(one_pole[0]) == pytest.approx(1 / math.sqrt(2), rel=1e-9)

    v = input_stage.slicer(np.array([0.50, 0.48, 0.9]), 0.49, parameters)
    assert v[0] == pytest.approx(0.4 * math.tanh(3 * 0.01 / 0.4))
    assert v[1] == pytest.approx(-v[0])
    assert 0.39 < v[2] < 0.4


def test_vref_ladder():
    assert input_stage.vref(32, 0.7) == pytest.approx(0.49)
    assert input_stage.vref(0, 0.7) == pytest.approx(0.35)
    assert input_stage.vref(63, 0.7) == pytest.approx(0.7 * (0.5 + 0.00625 * 63))
    with pytest.raises(ValueError):
        input_stage.vref(64, 0.7)


def test_sampler_aperture_and_offset():
    time = np.linspace(0, 100e-12, 101)
    v = (time - 50e-12) * 1e9
    plain = LaneParameters()
    assert sampler.decide(time, v, [49e-12, 51e-12], [0, 1], plain).tolist() == [0, 1]
    late = LaneParameters(sampler_aperture_ps=2.0)
    assert sampler.decide(time, v, [49e-12, 47e-12], [0, 1], late).tolist() == [1, 0]
    offset = LaneParameters(sampler_offset_mv=(0.0, 5.0, 0.0, 0.0))
    assert sampler.decide(time, v, [54e-12, 54e-12], [0, 1], offset).tolist() == [1, 0]


CLEAN = LaneParameters(input_stage_data_delay_ps=0.0, edge_detector_delay_ps=1e12 * UI / 2,
                       edge_detector_width_ui=0.5, gating_lock_ui=0.5, gating_dense_residual_max_ui=0.0,
                       fll_error_ppm=0.0)


def clean_run(nrz, place):
    sent = [1] * 6 + prbs7()[:100].tolist() + [1] * 6
    time, v = nrz(sent, 0.0)
    grid = np.arange(0, time[-1], 0.25e-12)
    v = np.interp(grid, time, v)
    found, passed, instants, samplers, bits = lane.recover(grid, v, CLEAN, place, grid[-1] - UI)
    return grid, v, sent, found, passed, instants, samplers, bits


@pytest.mark.parametrize("place, phase_error", [(0, 0.0), (8, 0.25), (28, -0.125)])
def test_clean_channel_samples_at_the_known_phase(nrz, place, phase_error):
    grid, v, sent, found, passed, instants, samplers, bits = clean_run(nrz, place)
    assert passed.size == found.size

    after = instants > found[0] + 2 * UI
    index = np.floor(instants[after] / UI).astype(int)
    assert np.all(bits[after] == np.array(sent)[index])
    offsets = (instants[after] / UI) % 1 - 0.5
    assert np.allclose(offsets, phase_error, atol=1e-6)

    report = eye.measure_eye(grid, v, instants[after], samplers[after])
    assert report.overall.phase_error_ui == pytest.approx(phase_error, abs=1e-3)


def test_worst_picks_in_either_order():
    assert lane.worst([3, 7]) == 7
    assert lane.worst([7, 3]) == 7
    assert lane.worst([0.05, -0.09], key=abs) == -0.09
    assert lane.worst([-0.09, 0.05], key=abs) == -0.09
    with pytest.raises(lane.LaneModelError):
        lane.worst([])


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_phase(order):
    rows = [{"errors": 0, "bits_checked": 127, "first_good_bit": 3, "phase_error_ui": 0.04,
             "eye_width_ui": 0.41, "swallowed": 0},
            {"errors": 2, "bits_checked": 120, "first_good_bit": 9, "phase_error_ui": -0.07,
             "eye_width_ui": 0.35, "swallowed": 5}][::order]
    figures = lane.summary(rows)
    assert figures == {"model_errors_max": 2, "model_bits_checked": 120, "model_first_good_bit_max": 9,
                       "model_phase_error_ui": -0.07, "model_eye_width_ui": 0.35, "model_swallowed_max": 5}


def test_arrival_phase_moves_burst_b_only():
    early, late = lane.plan(0.0), lane.plan(0.5)
    assert late["burst_b"][0] - early["burst_b"][0] == pytest.approx(0.5 * UI)
    assert late["stop"] - early["stop"] == pytest.approx(0.5 * UI)
    assert late["burst_a"][0] == early["burst_a"][0]
    assert late["pieces"][:3] == early["pieces"][:3]


@pytest.fixture(scope="module")
def trained():
    return lane.train(LaneParameters())


def test_trained_lane_reads_burst_b_at_other_phases(trained):
    parameters = LaneParameters()
    assert sum(trained.places) >= 8
    assert trained.places[trained.place]
    for phase in (0.0, 0.8125):
        row = lane.measure(lane.simulate(parameters, phase, trained.place, trained.vref_code))
        assert row["errors"] == 0
        assert row["bits_checked"] == 127
        assert row["first_good_bit"] <= 8
        assert abs(row["phase_error_ui"]) < 0.12

    # half a UI away from the trained place sits on the eye's edge
    opposite = lane.simulate(parameters, 0.37, (trained.place + 16) % 32, trained.vref_code)
    assert lane.burst_b_errors(opposite).errors > 10


def test_burst_b_alone_is_read_from_its_own_preamble(trained):
    parameters = LaneParameters()
    run = lane.simulate(parameters, 0.37, trained.place, trained.vref_code, single=True)
    assert "burst_a" not in run.plan
    assert run.plan["burst_b"][0] == pytest.approx((lane_schedule.SETTLE + 0.37) * UI)
    row = lane.measure(run)
    assert row["errors"] == 0 and row["bits_checked"] == 127 and row["first_good_bit"] <= 8

    # with the aligner looking for burst A first, burst B alone is lost
    shifted = replace(run, plan={**run.plan, "burst_a": (0.0, [])})
    assert lane.burst_b_errors(shifted).errors > 10


def test_old_edge_detector_swallows_isolated_bits(trained):
    old = replace(LaneParameters(), edge_detector_shortest_bit_ui=1.2)
    row = lane.measure(lane.simulate(old, 0.37, trained.place, trained.vref_code))
    assert row["transitions"] == 66
    assert row["swallowed"] >= 40
    repaired = lane.measure(lane.simulate(LaneParameters(), 0.37, trained.place, trained.vref_code))
    assert repaired["swallowed"] == 0


def test_command_fails_clearly(tmp_path, capsys):
    assert lane.main(["--figures", str(tmp_path / "absent.json")]) == 1
    assert "no such parameter file" in capsys.readouterr().err
    assert lane.main(["--set", "ring_speed=3"]) == 1
    assert "no scalar parameter ring_speed" in capsys.readouterr().err
    assert lane.main(["--set", "gating_lock_ui=late"]) == 1
    assert "not a number" in capsys.readouterr().err
    assert lane.main(["--corner", "sf"]) == 1
    assert "no corner-like set" in capsys.readouterr().err
    assert lane.main(["--position", "32"]) == 1
    assert "outside 0 to 31" in capsys.readouterr().err
    garbled = tmp_path / "lane.txt"
    garbled.write_text("time v(pad)\n0 0.7\n1e-12 oops\n")
    assert lane.main(["--position", "12", "--vref-code", "33", "--table", str(tmp_path / "table.txt"),
                      "--trace", str(tmp_path / "trace.png"), "--lane-wave", str(garbled)]) == 1
    assert "'oops' is not a number" in capsys.readouterr().err


def test_no_passing_setting_fails_training():
    closed = replace(LaneParameters(), sampler_offset_mv=(1000.0,) * 4)
    with pytest.raises(lane.clock_trim.TrainingError, match="no passing setting"):
        lane.train(closed)


SS_B76FBF6 = Path(__file__).parent / "cases" / "model" / "ss_b76fbf6_blocks.json"

# the trained setting of the model in that run (model_trained_position, model_vref_code)
SS_PLACE, SS_VREF_CODE = 30, 28


@pytest.fixture(scope="module")
def ss_b76fbf6():
    return read_figures(SS_B76FBF6, corner_like("ss"))


def test_ss_figures_of_b76fbf6_carry_the_gating_law(ss_b76fbf6):
    rule = gated_ring.law(replace(ss_b76fbf6, gating_event_advance=0), SS_PLACE)
    # the isolated 1 of 0.80 UI gives pulses 0.74 UI apart, inside the event (0.53 to 0.90 UI)
    assert rule.late / UI == pytest.approx(0.53, abs=0.01)
    assert 0.70 < (rule.late + rule.event) / UI < 1.0
    # a capture of the held ring takes the window two on, where the free ring takes the next
    assert math.ceil(rule.held_landing / ss_b76fbf6.sampling_interval - rule.far_ui) == 2
    assert math.ceil(0.74 * UI / ss_b76fbf6.sampling_interval - rule.far_ui) == 1


def test_ss_figures_of_b76fbf6_slip_when_the_ring_reads_its_held_state(ss_b76fbf6):
    old = replace(ss_b76fbf6, gating_event_advance=0)
    row = lane.measure(lane.simulate(old, lane_schedule.BURST_B_PHASE, SS_PLACE, SS_VREF_CODE))
    assert row["errors"] > 20
    assert row["first_good_bit"] > 8
    assert row["swallowed"] == 0
    run = lane.simulate(old, lane_schedule.BURST_B_PHASE, SS_PLACE, SS_VREF_CODE)
    start_b, sent_b = run.plan["burst_b"]
    bounds = lane_schedule.boundaries(start_b, len(sent_b))
    index = bits.bit_of_instant(run.instants, bounds, bits.latency_estimate(run.time, run.v, bounds, sent_b))
    decided, count = np.unique(index[index >= 0], return_counts=True)
    assert np.any(count > 1)

    with pytest.raises(lane.clock_trim.TrainingError, match="no passing setting"):
        lane.train(old)


def test_ss_figures_of_b76fbf6_read_clean_when_the_ring_takes_the_next_window(ss_b76fbf6):
    assert ss_b76fbf6.gating_event_advance == 1
    row = lane.measure(lane.simulate(ss_b76fbf6, lane_schedule.BURST_B_PHASE, SS_PLACE, SS_VREF_CODE))
    assert row["errors"] == 0
    assert row["first_good_bit"] <= 8

    found = lane.train(ss_b76fbf6)
    rows = lane.sweep(ss_b76fbf6, found.place, found.vref_code)
    assert lane.summary(rows)["model_errors_max"] == 0


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_corner_like_plan_values_read_clean(corner):
    parameters = corner_like(corner)
    found = lane.train(parameters)
    assert lane.summary(lane.sweep(parameters, found.place, found.vref_code, phases=8))["model_errors_max"] == 0


@pytest.mark.parametrize("corner, clean", [("tt", True), ("ss", False), ("ff", True)])
def test_plan_values_read_the_held_ring_wrong_only_at_ss(corner, clean):
    # the gates at vdd put the held ring's window 1.85 UI after the pulse at ss, past 1.5
    old = replace(corner_like(corner), gating_event_advance=0)
    if clean:
        found = lane.train(old)
        assert lane.summary(lane.sweep(old, found.place, found.vref_code, phases=8))["model_errors_max"] == 0
    else:
        with pytest.raises(lane.clock_trim.TrainingError):
            lane.train(old)


@pytest.mark.parametrize("offset", [0.1, -0.2, 0.45])
def test_the_latency_match_moves_burst_a_onto_the_measured_phase(offset):
    parameters = corner_like("tt")
    composed = lane.burst_a_phase(parameters)
    target = (composed + offset) % 1.0
    matched, shift_ps = lane.latency_matched(parameters, target)
    assert abs((lane.burst_a_phase(matched) - target + 0.5) % 1.0 - 0.5) < 0.005
    assert shift_ps == pytest.approx(offset * 1e12 / 14e9, abs=0.5)
    assert matched.input_stage_data_delay_ps == pytest.approx(parameters.input_stage_data_delay_ps + shift_ps)


def test_the_latency_match_takes_the_short_way_round_the_circle():
    parameters = corner_like("tt")
    composed = lane.burst_a_phase(parameters)
    _, shift_ps = lane.latency_matched(parameters, (composed + 0.9) % 1.0)
    assert shift_ps == pytest.approx(-0.1 * 1e12 / 14e9, abs=0.5)


def test_edge_path_held_at_the_trained_vref():
    # at ff, Vref code 27 leaves 18 of burst B's slicer transitions too short for a pulse when the
    # edge path shares it; held at the trained code 35 every transition pulses and the burst reads
    parameters = corner_like("ff")
    shared = lane.measure(lane.simulate(parameters, lane_schedule.BURST_B_PHASE, 12, 27))
    held = lane.measure(lane.simulate(parameters, lane_schedule.BURST_B_PHASE, 12, 27, 35))
    assert shared["swallowed"] > 10 and shared["errors"] > 0
    assert (held["swallowed"], held["errors"]) == (0, 0)
    assert held["transitions"] == shared["transitions"]

    # an edge code equal to the samplers' is the shared threshold
    same = lane.simulate(parameters, lane_schedule.BURST_B_PHASE, 12, 27, 27)
    alone = lane.simulate(parameters, lane_schedule.BURST_B_PHASE, 12, 27)
    assert np.array_equal(same.bits, alone.bits) and np.array_equal(same.instants, alone.instants)

    # the samplers still decide on their own threshold: at code 45 the held edge path reads errors
    # that come from the samplers' level, not from missed pulses
    high = lane.measure(lane.simulate(parameters, lane_schedule.BURST_B_PHASE, 12, 45, 35))
    assert high["swallowed"] == 0 and high["errors"] > 0
