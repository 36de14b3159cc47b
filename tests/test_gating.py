import numpy as np
import pytest

from bench.gating import (BUSY, EVENTS, PAIR_GAP, PAIR_LATENESS, PAIR_SPACING, SAMPLING, far_window_arrival, gating_figures,
                          gating_plan, interval_range, landing_delay, mean_over, order_kept, own_edges, pair_figures,
                          pair_plan, phase_after, pulse_widths, ring_frequency, ring_shift,
                          RUN_LATENESS, RUN_SPACING, busy_dips, busy_spans, expected_shift, run_law, sampling_rises, stage_events,
                          window_steps, within, wrap)
from bench.lane import UI, LaneError
from model.waveform import Waveform

VDD = 0.7
STEP = 0.25e-12
RAMP = 4e-12
LOCK = 0.2
ACTS = 2.7


def square(time, edges, start_high=False):
    """A 0 to VDD waveform toggling at the given instants with linear ramps."""
    values = np.full(time.shape, VDD if start_high else 0.0)
    level = start_high
    for edge in edges:
        target = 0.0 if level else VDD
        ramp = np.clip((time - (edge - RAMP / 2)) / RAMP, 0.0, 1.0)
        values = np.where(time >= edge - RAMP / 2, values + (target - values) * ramp, values)
        level = not level
    return values


def clock_edges(rises):
    """Rise and fall instants of a 4 UI clock from its rises, falling half way to the next rise."""
    edges = []
    for n, rise in enumerate(rises):
        edges.append(rise)
        following = rises[n + 1] if n + 1 < len(rises) else rise + 4 * UI
        edges.append((rise + following) / 2)
    return edges


def synthetic(plan, shifts=None, periods=None, swap=None, released_ppm=0.0, rising_skew=0.0, acts=ACTS):
    """Ideal gating law: from acts UI after each transition the clocks sit at LOCK UI after it.

    shifts moves the clocks that follow one transition and periods scales their spacing, both
    keyed by the transition's index in sweep + dense; swap exchanges the clocks of two
    successive rises; the ring runs released_ppm fast after the last transition.
    """
    shifts = shifts or {}
    periods = periods or {}
    arrivals = np.array(plan["sweep"] + plan["dense"])
    stop = plan["stop"]
    time = np.arange(0.0, stop, STEP)

    switches = list(arrivals + acts * UI) + [stop]
    rises = list(np.arange(0.37 * UI, switches[0], UI))
    for k, arrival in enumerate(arrivals):
        anchor = arrival + (LOCK + shifts.get(k, 0.0)) * UI
        period = UI / (1 + released_ppm * 1e-6) if k == len(arrivals) - 1 else UI * periods.get(k, 1.0)
        grid = anchor + period * np.arange(0, 200) - 4 * UI
        rises += list(grid[(grid >= switches[k]) & (grid < switches[k + 1])])
    rises = np.array(rises)
    owner = np.arange(rises.size) % 4
    if swap is not None:
        owner[swap], owner[swap + 1] = owner[swap + 1], owner[swap]

    columns = [time, square(time, arrivals, start_high=True)]
    delays = np.where(np.arange(arrivals.size) % 2 == 0, 90e-12, 90e-12 + rising_skew)
    sweep = arrivals[:len(plan["sweep"])]
    pulse_edges = np.ravel(np.column_stack([sweep + delays[:sweep.size], sweep + delays[:sweep.size] + 0.5 * UI]))
    columns.append(square(time, pulse_edges))
    for k in range(4):
        columns.append(square(time, clock_edges(list(rises[owner == k]))))
    columns.append(np.full(time.shape, 0.44))
    columns.append(np.full(time.shape, 100e-6))
    columns.append(np.where(time > plan["dense"][0], -1.2e-3, -1e-3))
    names = ["time", "v(data)", "v(pulse)"] + list(SAMPLING) + ["v(rail)", "i(vringrail)", "i(vringvdd)"]
    return Waveform("synthetic", names, columns)


@pytest.fixture(scope="module")
def plan():
    return gating_plan()


@pytest.fixture(scope="module")
def ideal(plan):
    return gating_figures(synthetic(plan), VDD, plan)


def test_ideal_law(ideal, plan):
    assert ideal["gating_edges"] == len(plan["sweep"]) - 1
    assert ideal["gating_lock_ui"] == pytest.approx(LOCK, abs=1e-3)
    assert ideal["gating_residual_max_ui"] < 1e-3
    assert ideal["gating_interval_min_ui"] == pytest.approx(1.0, abs=1e-3)
    assert ideal["gating_interval_max_ui"] == pytest.approx(1.0, abs=1e-3)
    assert ideal["gating_order_ok"] == 1
    assert ideal["gating_dense_order_ok"] == 1
    assert ideal["ring_gated_ppm"] == pytest.approx(0.0, abs=5)


@pytest.mark.parametrize("acts, far", [(ACTS, 0.5), (2.6, 0.625)])
def test_landing_and_far_window_from_the_sweep(plan, acts, far):
    # the clocks move to the locked phase acts UI after the transition, so the first one on it
    # comes 3.2 UI after, and arrivals up to 3.2 - acts UI after the locked phase are held
    figures = gating_figures(synthetic(plan, acts=acts), VDD, plan)
    assert figures["gating_landing_ui"] == pytest.approx(3 + LOCK, abs=1e-3)
    assert figures["gating_far_window_ui"] == pytest.approx(far, abs=1e-3)
    assert figures["gating_lock_ui"] == pytest.approx(LOCK, abs=1e-3)


def test_a_ring_that_never_holds_has_no_window_boundary():
    grid = (0.3 + np.arange(80)) * UI
    arrivals = np.array([5.0, 15.1, 25.2, 35.3]) * UI
    pre = np.array([0.2, 0.1, 0.0])
    with pytest.raises(LaneError, match="0 holds and 0 forces"):
        far_window_arrival(grid, arrivals, list(arrivals[2:]) + [45 * UI], pre, 0.3)
    with pytest.raises(LaneError, match="landed on the locked phase"):
        landing_delay(grid, arrivals, list(arrivals[2:]) + [45 * UI], pre, 0.8)


def test_a_ring_that_is_not_moved_leaves_out_the_model_figures(plan, capsys):
    # every clock keeps the free-running grid, so no transition holds or forces the ring
    still = synthetic(plan, acts=plan["stop"] / UI)
    figures = gating_figures(still, VDD, plan)
    assert "gating_landing_ui" not in figures and "gating_far_window_ui" not in figures
    assert "gating_lock_ui" in figures
    assert "not measured" in capsys.readouterr().err


def test_ring_power(ideal):
    # 0.44 V at 100 uA from the rail, 1 mA and then 1.2 mA at 0.7 V
    assert ideal["ring_power_free_mw"] == pytest.approx(0.744, abs=1e-6)
    assert ideal["ring_power_gated_mw"] == pytest.approx(0.884, abs=1e-3)


def test_edge_detector_pulse(plan):
    figures = gating_figures(synthetic(plan, rising_skew=2e-12), VDD, plan)

    assert figures["edge_detector_width_ui"] == pytest.approx(0.5, abs=1e-3)
    assert figures["edge_detector_delay_ps"] == pytest.approx(91.0, abs=0.05)
    assert figures["edge_detector_skew_ps"] == pytest.approx(2.0, abs=0.05)


def test_sweep_takes_every_offset_in_both_directions(plan):
    sweep = np.array(plan["sweep"])
    sixteenths = np.rint((np.diff(sweep) / UI - 3) * 16).astype(int)
    rising = np.arange(1, sweep.size) % 2
    assert sorted(zip(sixteenths, rising)) == sorted((2 * k + 1, r) for k in range(8) for r in (0, 1))


def test_corrections_follow_the_arrival_phase(ideal):
    # sweep arrival offsets are 1/16 to 15/16 UI, so the largest correction is 7/16 UI
    assert ideal["gating_correction_max_ui"] == pytest.approx(7 / 16, abs=0.01)


@pytest.mark.parametrize("sweep_shift, dense_shift", [(0.03, -0.04), (0.04, -0.03)])
def test_residual_is_the_worst_of_sweep_and_dense(plan, sweep_shift, dense_shift):
    dense_index = len(plan["sweep"]) + 40
    figures = gating_figures(synthetic(plan, shifts={6: sweep_shift, dense_index: dense_shift}), VDD, plan)

    assert figures["gating_sweep_residual_max_ui"] == pytest.approx(abs(sweep_shift), abs=1e-3)
    assert figures["gating_dense_residual_max_ui"] == pytest.approx(abs(dense_shift), abs=1e-3)
    assert figures["gating_residual_max_ui"] == pytest.approx(0.04, abs=1e-3)


@pytest.mark.parametrize("sweep_period, dense_period", [(1.03, 0.96), (0.96, 1.03)])
def test_interval_between_corrections(plan, sweep_period, dense_period):
    # sweep transition 15 is followed by 3.94 UI and dense transition 15 by 7 UI without a transition
    dense_index = len(plan["sweep"]) + 15
    assert plan["sweep"][16] - plan["sweep"][15] == pytest.approx((3 + 15 / 16) * UI)
    assert plan["dense"][16] - plan["dense"][15] == pytest.approx(7 * UI)
    figures = gating_figures(synthetic(plan, periods={15: sweep_period, dense_index: dense_period}), VDD, plan)

    assert figures["gating_interval_min_ui"] == pytest.approx(0.96, abs=1e-3)
    assert figures["gating_interval_max_ui"] == pytest.approx(1.03, abs=1e-3)


def test_interval_ignores_the_step_of_a_correction(plan):
    dense_index = len(plan["sweep"]) + 15
    figures = gating_figures(synthetic(plan, shifts={6: 0.3, dense_index: -0.3}), VDD, plan)

    assert figures["gating_interval_min_ui"] == pytest.approx(1.0, abs=1e-3)
    assert figures["gating_interval_max_ui"] == pytest.approx(1.0, abs=1e-3)


def test_swapped_clocks_break_the_order(plan):
    wave = synthetic(plan)
    grid, _ = sampling_rises(wave.time, [wave[name] for name in SAMPLING], VDD / 2)
    late = int(np.searchsorted(grid, plan["dense"][60]))
    figures = gating_figures(synthetic(plan, swap=late), VDD, plan)

    assert figures["gating_dense_order_ok"] == 0
    assert figures["gating_order_ok"] == 0


def test_released_ring_frequency(plan):
    figures = gating_figures(synthetic(plan, released_ppm=300.0), VDD, plan)

    assert figures["ring_gated_ppm"] == pytest.approx(300.0, abs=10)


def test_missing_transition_is_an_error(plan):
    short = dict(plan, dense=plan["dense"][:-1])
    with pytest.raises(LaneError, match="transitions"):
        gating_figures(synthetic(plan), VDD, short)


def test_sampling_rises_in_order():
    time = np.arange(0.0, 10 * UI, STEP)
    phases = [square(time, [(k + 0.5) * UI, (k + 2.5) * UI, (k + 4.5) * UI, (k + 6.5) * UI]) for k in range(4)]
    grid, order = sampling_rises(time, phases, VDD / 2)

    assert grid / UI == pytest.approx([0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5], abs=1e-6)
    assert list(order) == [0, 1, 2, 3, 0, 1, 2, 3]


def test_interval_range_ignores_intervals_across_spans():
    grid = np.array([0.0, 1.0, 2.1, 2.5, 3.6, 4.4]) * UI
    shortest, longest = interval_range(grid, [(0.0, 2.2 * UI), (2.4 * UI, 5 * UI)])

    assert shortest == pytest.approx(0.8)
    assert longest == pytest.approx(1.1)
    with pytest.raises(LaneError):
        interval_range(grid, [(0.2 * UI, 0.9 * UI)])


def test_order_kept():
    assert order_kept(np.array([2, 3, 0, 1, 2])) == 1
    assert order_kept(np.array([2, 3, 1, 0, 2])) == 0
    assert order_kept(np.array([2, 3, 3, 0])) == 0
    with pytest.raises(LaneError):
        order_kept(np.array([1]))


def test_wrap_and_phase_after():
    assert wrap([0.3, 0.7, -0.6, 0.5]) == pytest.approx([0.3, -0.3, 0.4, -0.5])
    grid = np.array([1.2, 2.2, 3.25]) * UI
    assert phase_after(grid, 0.0, 0.0, 4 * UI) == pytest.approx(0.2)
    with pytest.raises(LaneError):
        phase_after(grid, 0.0, 5 * UI, 6 * UI)


def test_within():
    grid = np.array([0.5, 1.5, 2.5])
    assert list(within(grid, [(0.0, 1.0), (2.0, 3.0)])) == [True, False, True]


def test_pulse_widths():
    time = np.arange(0.0, 12 * UI, STEP)
    clock = square(time, [1.0 * UI, 2.8 * UI, 5.0 * UI, 6.8 * UI, 9.0 * UI])
    widths = pulse_widths(time, clock, VDD / 2, after=0.5 * UI) / UI

    assert widths == pytest.approx([1.8, 2.2, 1.8, 2.2], abs=1e-6)


def test_ring_frequency():
    grid = 0.3 * UI + UI / (1 + 1e-3) * np.arange(12)
    assert ring_frequency(grid, 0.0, 13 * UI) == pytest.approx(3.5e9 * 1.001, rel=1e-9)
    with pytest.raises(LaneError):
        ring_frequency(grid, 0.0, 3 * UI)


def test_mean_over():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    values = np.array([0.0, 2.0, 2.0, 0.0])
    assert mean_over(time, values, 0.0, 4.0) == pytest.approx(1.5)
    assert mean_over(time, values, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(LaneError):
        mean_over(time, values, 1.5, 2.5)


PAIR_LOCK = 0.8
LATE_AFTER = 0.5
LATE_WIDTH = 0.3
EVENT_AFTER_LATE = 0.4
EVENT_START = 0.1
BUSY_TAIL = 0.2


def busy_wave(time, starts, ends):
    """Busy: high over the union of the spans."""
    high = np.zeros(time.shape, dtype=bool)
    for start, end in zip(starts, ends):
        high |= (time >= start) & (time < end)
    edges = np.flatnonzero(np.diff(high.astype(int))) + 1
    return square(time, time[edges], start_high=bool(high[0]))


def synthetic_pairs(plan, far=None):
    """Ideal pair law: from ACTS UI after each transition the ring stands LOCK UI after it, on the
    near window, or one UI further for the transitions in far (index in the plan's edges: steps).

    The late pulse follows the pulse by LATE_AFTER UI; transition k's event runs on stage k mod 4
    from EVENT_START to EVENT_AFTER_LATE UI after the late pulse rises, and busy from the pulse to
    BUSY_TAIL UI after the event.
    """
    far = far or {}
    arrivals = np.array(plan["edges"])
    stop = plan["stop"]
    time = np.arange(0.0, stop, STEP)

    position = 0.37
    switches = list(arrivals + ACTS * UI) + [stop]
    rises = [(t, m % 4) for m, t in enumerate(position * UI + UI * np.arange(800)) if t < switches[0]]
    for k, arrival in enumerate(arrivals):
        target = arrival / UI + PAIR_LOCK
        position = position + wrap(target - position) + far.get(k, 0)
        for m in range(-8, 800):
            t = (position + m) * UI
            if switches[k] <= t < switches[k + 1]:
                rises.append((t, m % 4))
    rises.sort()

    columns = [time, square(time, arrivals, start_high=True)]
    pulse = arrivals + 0.84 * UI
    late = pulse + LATE_AFTER * UI
    columns.append(square(time, np.ravel(np.column_stack([pulse, pulse + 0.5 * UI]))))
    columns.append(square(time, np.ravel(np.column_stack([late, late + LATE_WIDTH * UI]))))
    for stage in range(4):
        own = late[stage::4]
        columns.append(square(time, np.ravel(np.column_stack([own + EVENT_START * UI, own + EVENT_AFTER_LATE * UI]))))
    columns.append(busy_wave(time, pulse, late + (EVENT_AFTER_LATE + BUSY_TAIL) * UI))
    for k in range(4):
        columns.append(square(time, clock_edges([t for t, owner in rises if owner == k])))
    names = ["time", "v(data)", "v(pulse)", "v(late)", *EVENTS, BUSY] + list(SAMPLING)
    return Waveform("synthetic pairs", names, columns)


@pytest.fixture(scope="module")
def pairs():
    return pair_plan()


def edge_index(plan, lateness, spacing, which):
    """Index in the plan's edges of one transition of a case, after its reference."""
    index = 0
    for case in plan["cases"]:
        if case["lateness"] == lateness and case["spacing"] == spacing:
            return index + 1 + which
        index += 1 + len(case["edges"])
    raise KeyError((lateness, spacing))


def test_pair_plan(pairs):
    runs = pair_plan(RUN_LATENESS, RUN_SPACING)
    assert sum(case["spacing"] is not None for case in runs["cases"]) == 28
    assert {case["spacing"] for case in runs["cases"]} == {1.6, 1.8, 2.0, 2.2, None}

    cases = pairs["cases"]
    assert sum(case["spacing"] is not None for case in cases) == 27
    assert sorted({case["lateness"] for case in cases}) == pytest.approx([-0.4, -0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4])
    for case in cases:
        assert (case["edges"][0] - case["reference"]) / UI == pytest.approx(PAIR_GAP + case["lateness"])
        if case["spacing"] is not None:
            assert (case["edges"][1] - case["edges"][0]) / UI == pytest.approx(case["spacing"])
    for before, after in zip(cases[:-1], cases[1:]):
        assert (after["reference"] - before["edges"][-1]) / UI == pytest.approx(PAIR_GAP)
    assert len(pairs["edges"]) == sum(1 + len(case["edges"]) for case in cases)


def test_pair_law_near_windows(pairs):
    figures = pair_figures(synthetic_pairs(pairs), VDD, pairs)

    assert figures["gating_pair_cases"] == 27
    assert figures["gating_events_missed"] == 0
    assert figures["gating_far_window_choices"] == 0
    assert figures["gating_far_window_first"] == 0
    assert figures["gating_pair_interval_min_ui"] == pytest.approx(1.0, abs=1e-3)
    assert figures["gating_pair_interval_max_ui"] == pytest.approx(1.0, abs=1e-3)
    assert figures["gating_late_delay_ui"] == pytest.approx(LATE_AFTER, abs=1e-3)
    assert figures["gating_event_ui"] == pytest.approx(EVENT_AFTER_LATE, abs=1e-3)
    assert figures["gating_event_min_ui"] == pytest.approx(EVENT_AFTER_LATE, abs=1e-3)
    assert figures["gating_event_max_ui"] == pytest.approx(EVENT_AFTER_LATE, abs=1e-3)
    for stage in range(4):
        assert figures[f"gating_event_stage{stage}_ui"] == pytest.approx(EVENT_AFTER_LATE, abs=1e-3)
    # busy runs from each pulse to the tail of its event; a pair's first pulse, whose busy the
    # second one extends, is left out
    assert figures["gating_busy_tail_ui"] == pytest.approx(BUSY_TAIL, abs=5e-3)
    assert figures["gating_busy_dips"] == 0
    assert figures["gating_busy_max_ui"] == pytest.approx(LATE_AFTER + EVENT_AFTER_LATE + BUSY_TAIL, abs=5e-3)


@pytest.mark.parametrize("step", [1, -1])
def test_far_second_correction(pairs, step):
    far = {edge_index(pairs, 0.2, 0.8, 1): step, edge_index(pairs, -0.4, 0.6, 1): step}
    figures = pair_figures(synthetic_pairs(pairs, far), VDD, pairs)

    assert figures["gating_far_window_choices"] == 2
    assert figures["gating_far_window_first"] == 0


def test_far_first_correction_is_not_charged_to_the_second(pairs):
    far = {edge_index(pairs, 0.4, spacing, 0): 1 for spacing in PAIR_SPACING + (None,)}
    figures = pair_figures(synthetic_pairs(pairs, far), VDD, pairs)

    assert figures["gating_far_window_first"] == 1
    assert figures["gating_far_window_choices"] == 0


def test_pair_deck_without_a_transition_is_an_error(pairs):
    short = dict(pairs, edges=pairs["edges"][:-1])
    with pytest.raises(LaneError, match="transitions"):
        pair_figures(synthetic_pairs(pairs), VDD, short)


def test_expected_shift_takes_the_near_window_of_each_bit():
    assert expected_shift(0.2, None) == pytest.approx(0.2)
    assert expected_shift(0.2, 0.6) == pytest.approx(-0.2)
    assert expected_shift(-0.3, 1.8) == pytest.approx(-0.5)
    assert expected_shift(0.0, 2.2) == pytest.approx(0.2)


def test_ring_shift_near_and_far():
    before = 0.3 + np.arange(6)
    near = 0.1 + np.arange(8, 13)
    grid = np.concatenate([before, near]) * UI
    order = np.concatenate([np.arange(6), np.arange(8, 13)]) % 4
    spans = ((0.0, 6 * UI), (7 * UI, 14 * UI))
    assert ring_shift(grid, order, *spans) == pytest.approx(-0.2, abs=1e-9)
    assert window_steps(ring_shift(grid, order, *spans), -0.2) == 0

    # the same clocks one index late: the ring went 0.8 UI the other way
    far = np.concatenate([np.arange(6), np.arange(7, 12)]) % 4
    assert ring_shift(grid, far, *spans) == pytest.approx(0.8, abs=1e-9)
    assert window_steps(ring_shift(grid, far, *spans), -0.2) == 1
    with pytest.raises(LaneError):
        ring_shift(grid, order, (0.0, 6 * UI), (20 * UI, 30 * UI))


def test_stage_events():
    time = np.arange(0.0, 20 * UI, STEP)
    # stage 0 from 1.1 to 1.5 UI, stage 1 from 1.7 to 2.1 UI: overlapping late pulses, own events
    events = [square(time, [1.1 * UI, 1.5 * UI]), square(time, [1.7 * UI, 2.1 * UI]),
              np.zeros(time.shape), np.zeros(time.shape)]
    stages, _, ends = stage_events(time, events, VDD / 2, np.array([1.0, 1.6]) * UI)
    assert stages.tolist() == [0, 1]
    assert ends / UI == pytest.approx([1.5, 2.1], abs=1e-3)
    # a late pulse that started no event is kept as missed
    stages, _, ends = stage_events(time, events, VDD / 2, np.array([1.0, 5.0]) * UI)
    assert stages.tolist() == [0, -1] and np.isnan(ends[1])
    with pytest.raises(LaneError, match="no late pulse started an event"):
        stage_events(time, events, VDD / 2, np.array([5.0]) * UI)
    # an event that never ends before its stage starts again
    events[2] = square(time, [8.1 * UI])
    with pytest.raises(LaneError, match="no end"):
        stage_events(time, [events[2], *events[:2], events[3]], VDD / 2, np.array([8.0]) * UI)


def test_own_edges():
    # the first late pulse comes after the second pulse, and the third transition has no pulse
    pulses = own_edges([0.0, 0.6, 3.0], [0.85, 1.41], 0.5, 1.3, "pulse")
    assert pulses[:2] == pytest.approx([0.85, 1.41]) and np.isnan(pulses[2])
    lates = own_edges(pulses[:2], [1.44, 2.0], 0.2, 0.9, "late pulse")
    assert lates - pulses[:2] == pytest.approx([0.59, 0.59])
    with pytest.raises(LaneError):
        own_edges([0.0], [0.6, 0.9], 0.5, 1.3, "pulse")

    # fast corner: the second transition's pulse falls inside the first one's window
    fast = own_edges([0.0, 0.606, 5.0], [0.77, 1.293, 5.75], 0.5, 1.3, "pulse")
    assert fast == pytest.approx([0.77, 1.293, 5.75])
    assert own_edges([0.606, 0.0], [0.77, 1.293], 0.5, 1.3, "pulse") == pytest.approx([1.293, 0.77])
    with pytest.raises(LaneError):
        own_edges([0.0], [2.0], 0.5, 1.3, "pulse")


def test_busy_that_ends_before_its_event_is_measured_from_the_event_start():
    time = np.arange(0.0, 40 * UI, STEP)
    pulses, starts, ends = np.array([5 * UI, 20 * UI]), np.array([5.9 * UI, 20.9 * UI]), np.array([6.5 * UI, 21.5 * UI])
    busy = busy_wave(time, pulses + 0.3 * UI, ends - 0.1 * UI)
    spans = busy_spans(time, busy, VDD / 2, pulses, starts, ends)
    assert spans / UI == pytest.approx([1.4, 1.4], abs=0.01)
    assert busy_dips(time, busy, VDD / 2, pulses, starts) == 0


def test_a_dip_of_busy_before_the_event_is_counted_and_not_taken_for_its_end():
    time = np.arange(0.0, 40 * UI, STEP)
    pulses, starts, ends = np.array([5 * UI]), np.array([5.9 * UI]), np.array([6.5 * UI])
    busy = busy_wave(time, [5.3 * UI, 5.7 * UI], [5.6 * UI, 6.4 * UI])
    assert busy_spans(time, busy, VDD / 2, pulses, starts, ends) / UI == pytest.approx([1.4], abs=0.01)
    assert busy_dips(time, busy, VDD / 2, pulses, starts) == 1


def test_busy_that_never_falls_after_its_event_starts_fails():
    time = np.arange(0.0, 40 * UI, STEP)
    pulses, starts, ends = np.array([5 * UI]), np.array([5.9 * UI]), np.array([6.5 * UI])
    busy = busy_wave(time, [5.3 * UI], [40 * UI])
    with pytest.raises(LaneError, match="busy never fell"):
        busy_spans(time, busy, VDD / 2, pulses, starts, ends)
