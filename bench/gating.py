"""Gating-law and ring-activity decks: the gated ring, edge detector and ring DAC alone."""

import sys

import numpy as np

from bench.lane import EDGE, SOURCE_OHM, UI, LaneError, control_cards, pwl_card, transient
from model import prbs
from model.waveform import crossings, read_wrdata

SETTLE = 20
SAMPLING = ("v(ph0)", "v(ph2)", "v(ph4)", "v(ph6)")

# a correction moves sampling clocks from 1 UI to 3.5 UI after its transition, and the
# next transition moves none before 2 UI after it
ACTS_AFTER = 1.0
SETTLED_AFTER = 3.5
ON_LOCK = 0.02


def edge_source(edges, vdd):
    """Data for the edge detector: one transition at each time, starting high."""
    points = [(0.0, vdd)]
    level = 1
    for edge in edges:
        points.append((edge - EDGE / 2, level * vdd))
        level ^= 1
        points.append((edge + EDGE / 2, level * vdd))
    return pwl_card("vsource", "src", points)


def ring_deck(stop, code, gate_en, probes, vdd):
    """The ring deck: two short runs estimate the settled rail, and the measured run starts there.

    One millivolt of rail moves the ring by about 4000 ppm. Each short run follows the rail over
    three ring periods and extrapolates the settled value (Aitken); the second starts from the
    first one's estimate.
    """
    dac = " ".join(f"dac_code{bit}" for bit in range(10))
    controls = control_cards({"vref_code": 0, "dac_code": code, "trim": 0, "phase_sel": 0,
                              "gate_en": gate_en, "odt_en": 0})
    half = vdd / 2
    card, run = transient(stop, "ring.txt", probes).split(".control\n", 1)
    return f"""gated ring, edge detector and ring dac
.include header.spice
.include cells.spice
* KLU sparse solver
.option klu
.include pattern.spice

.param railstart={{0.45+0.1*(rfactor-1)}}
* 1 tohm from every node to ground, against a singular matrix at the operating point
.option rshunt=1e12
vslice vdd 0 {{vdd}}
{controls}
rsource src dq {SOURCE_OHM}
xdrive1 dq dqb vdd 0 ring_inv n=4 p=6
xdrive2 dqb data vdd 0 ring_inv n=4 p=6
xedge data replica gate_en pulse late vdd 0 edge_detector
xring ringrail pulse late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ringvdd 0 gated_ring
vringrail rail ringrail 0
vringvdd ringvdd 0 {{vdd}}
xdac {dac} rail replica trimrail vdd 0 ring_dac
cdummy trimrail 0 20f

* every ring node starts on a running state, away from the metastable point
.ic v(xring.s1p)=0 v(xring.s1n)={{railstart}} v(xring.s2p)={{railstart}} v(xring.s2n)=0
.ic v(xring.s3p)=0 v(xring.s3n)={{railstart}} v(xring.s4p)={{railstart}} v(xring.s4n)=0
.ic v(rail)={{railstart}} v(replica)={{railstart}} v(trimrail)={{railstart}} v(xring.xbusy.x)={{vdd}}
+ v(xdac.m1p)=0.02 v(xdac.m1n)={{railstart-0.02}} v(xdac.m2p)={{railstart-0.02}} v(xdac.m2n)=0.02
+ v(xdac.m3p)=0.02 v(xdac.m3n)={{railstart-0.02}} v(xdac.m4p)={{railstart-0.02}} v(xdac.m4n)=0.02 v(xdac.master)={{railstart}}

{card}.control
* two rail settling runs
let pass = 0
while pass < 2
  tran 1p 1450p 0 2p
  meas tran p1 when v(ph0)={half:.4f} rise=1 td=150p
  meas tran p2 when v(ph0)={half:.4f} rise=2 td=150p
  meas tran p3 when v(ph0)={half:.4f} rise=3 td=150p
  meas tran p4 when v(ph0)={half:.4f} rise=4 td=150p
  meas tran rail1 avg v(rail) from=$&p1 to=$&p2
  meas tran rail2 avg v(rail) from=$&p2 to=$&p3
  meas tran rail3 avg v(rail) from=$&p3 to=$&p4
  let railnext = rail3
  let ratio = 0
  if abs(rail2 - rail1) > 2e-5
    let ratio = (rail3 - rail2)/(rail2 - rail1)
  end
  if ratio > 0.3 and ratio < 0.97
    let railnext = rail3 - (rail3 - rail2)^2/(rail3 - 2*rail2 + rail1)
  end
  set railstart = "$&railnext"
  echo rail start $railstart
  alterparam railstart = $railstart
  reset
  let pass = pass + 1
end

{run}"""


GATING_PROBES = ["v(data)", "v(pulse)", "v(ph0)", "v(ph2)", "v(ph4)", "v(ph6)", "v(rail)",
                 "i(vringrail)", "i(vringvdd)"]


def gating_edges():
    """16 single transitions, each a ring-locked edge plus 3 UI plus an offset in 1/8 UI steps.

    Every offset comes twice in a row, so it is taken once by a falling and once by a rising
    transition.
    """
    edges = [SETTLE * UI]
    for n in range(16):
        offset = (n // 2) / 8 + 1 / 16
        edges.append(edges[-1] + (3 + offset) * UI)
    return edges


def dense_bits():
    """1010 for 16 UI, the 127 bits of PRBS7, then one transition every 2 UI for 24 UI."""
    alternating = [1, 0] * 8
    pairs = [1, 1, 0, 0] * 6
    return alternating + list(prbs.prbs7()) + pairs


def dense_edges(start, level=0):
    """Transition times of the dense bits, bit n on [start + n UI, start + (n + 1) UI)."""
    edges, pairs_start = [], None
    bits = dense_bits()
    for n, bit in enumerate(bits):
        if bit != level:
            edges.append(start + n * UI)
            level = bit
        if n == len(bits) - 24:
            pairs_start = len(edges)
    return edges, pairs_start


def gating_plan():
    sweep = gating_edges()
    start = sweep[-1] + 4.3 * UI
    dense, pairs_start = dense_edges(start, level=len(sweep) % 2 ^ 1)
    return {"sweep": sweep, "dense": dense, "pairs": dense[pairs_start:],
            "stop": dense[-1] + 16 * UI}


def gating_law(folder, run_deck, code, vdd):
    """Correction law of the ring over one ring period of arrival phases, then dense data."""
    plan = gating_plan()
    files = {"pattern.spice": edge_source(plan["sweep"] + plan["dense"], vdd)}
    run_deck(ring_deck(plan["stop"], code, 1, GATING_PROBES, vdd), folder, "gating", files)
    wave = read_wrdata(folder / "ring.txt")
    return gating_figures(wave, vdd, plan)


def sampling_rises(time, phases, level):
    """Rising edges of the sampling clocks in time order, with the index of each clock."""
    rises = [(t, k) for k, values in enumerate(phases) for t in crossings(time, values, level, "rise")]
    rises.sort()
    return np.array([t for t, _ in rises]), np.array([k for _, k in rises], dtype=int)


def within(grid, spans):
    """Mask of the instants that fall inside any of the spans."""
    mask = np.zeros(grid.shape, dtype=bool)
    for start, stop in spans:
        mask |= (grid >= start) & (grid < stop)
    return mask


def interval_range(grid, spans):
    """Shortest and longest interval between successive sampling clocks inside one span, in UI."""
    intervals = []
    for start, stop in spans:
        inside = grid[(grid >= start) & (grid < stop)]
        intervals += list(np.diff(inside))
    if not intervals:
        raise LaneError("no two sampling clocks fall inside one span between corrections")
    intervals = np.array(intervals) / UI
    return float(intervals.min()), float(intervals.max())


def order_kept(order):
    """1 when every sampling clock is followed by the next one in cyclic order."""
    if order.size < 2:
        raise LaneError("fewer than two sampling clocks to check their order")
    return int(np.all(np.diff(order) % 4 == 1))


def wrap(phase):
    """Phase in UI folded onto [-0.5, 0.5)."""
    return (np.asarray(phase) + 0.5) % 1.0 - 0.5


def phase_after(grid, arrival, start, stop):
    """Median phase, in UI modulo 1, of the sampling clocks in [start, stop) after an arrival."""
    inside = grid[(grid >= start) & (grid < stop)]
    if inside.size == 0:
        raise LaneError(f"no sampling clock between {start:.4g} s and {stop:.4g} s")
    return float(np.median(((inside - arrival) / UI) % 1.0))


def pulse_widths(time, values, level, after):
    """High and low times of one clock after a given time."""
    edges = crossings(time, values, level)
    return np.diff(edges[edges > after])


def ring_frequency(grid, start, stop):
    """Frequency of the ring from the sampling clocks in [start, stop), four to a ring period."""
    inside = grid[(grid >= start) & (grid < stop)]
    if inside.size < 6:
        raise LaneError(f"fewer than 6 sampling clocks between {start:.4g} s and {stop:.4g} s")
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1.0 / (4 * slope)


def gating_figures(wave, vdd, plan):
    time = wave.time
    level = vdd / 2
    sweep, dense = np.array(plan["sweep"]), np.array(plan["dense"])
    arrivals = crossings(time, wave["v(data)"], level)
    expected = sweep.size + dense.size
    if arrivals.size != expected:
        raise LaneError(f"the gating deck's data made {arrivals.size} transitions, not {expected}")
    if np.max(np.abs(arrivals - np.concatenate([sweep, dense]))) > 0.5 * UI:
        raise LaneError("the gating deck's data transitions are not where the plan puts them")
    sweep_arrivals = arrivals[:sweep.size]
    dense_arrivals = arrivals[sweep.size:]
    grid, order = sampling_rises(time, [wave[name] for name in SAMPLING], level)

    # sweep: phase just before each correction acts, and after it
    pre, post = [], []
    following = list(sweep_arrivals[2:]) + [dense_arrivals[0]]
    for arrival, after in zip(sweep_arrivals[1:], following):
        pre.append(phase_after(grid, arrival, arrival - 1.0 * UI, arrival + ACTS_AFTER * UI))
        post.append(phase_after(grid, arrival, arrival + 3.0 * UI, after + 2.0 * UI))
    pre, post = np.array(pre), np.array(post)
    lock = float(np.median(post))
    residual = wrap(post - lock)
    correction = wrap(post - pre)
    model_figures = {}
    for name, measure in (("gating_far_window_ui", far_window_arrival), ("gating_landing_ui", landing_delay)):
        # a ring that does not lock leaves these out, and its own rows say why
        try:
            model_figures[name] = measure(grid, sweep_arrivals, following, pre, lock)
        except LaneError as fault:
            print(f"gating: {name} not measured, so the model falls back to its plan rule: {fault}",
                  file=sys.stderr)

    # dense data: every clock from the first correction on against the locked phase
    dense_start = dense_arrivals[0] + SETTLED_AFTER * UI
    dense_stop = dense_arrivals[-1] + 2.0 * UI
    dense_grid = grid[within(grid, [(dense_start, dense_stop)])]
    dense_residual = wrap((dense_grid - dense_arrivals[0]) / UI - lock)
    dense_order = order[within(grid, [(dense_start, dense_stop)])]

    spans = [(a + SETTLED_AFTER * UI, b + 2.0 * UI) for a, b in zip(arrivals[:-1], arrivals[1:])]
    shortest, longest = interval_range(grid, spans)

    settled = grid > sweep_arrivals[0] + 3 * UI
    widths = np.concatenate([pulse_widths(time, wave[name], level, after=sweep_arrivals[0] + 3 * UI)
                             for name in SAMPLING])

    # free-running ring before the first transition, and right after a transition every 2 UI,
    # where the ring still runs on the rail that gating left
    free = ring_frequency(grid, sweep_arrivals[0] - 12 * UI, sweep_arrivals[0] + 0.5 * UI)
    pairs = np.array(plan["pairs"])
    released = ring_frequency(grid, pairs[-1] + 4 * UI, pairs[-1] + 16 * UI)
    rail = wave["v(rail)"]
    rail_free = mean_over(time, rail, sweep_arrivals[0] - 12 * UI, sweep_arrivals[0])
    rail_pairs = mean_over(time, rail, pairs[0] + 4 * UI, pairs[-1] + 2 * UI)
    power = rail * wave["i(vringrail)"] - vdd * wave["i(vringvdd)"]
    power_free = mean_over(time, power, sweep_arrivals[0] - 12 * UI, sweep_arrivals[0])
    power_dense = mean_over(time, power, dense_arrivals[0], dense_arrivals[-1])

    figures = edge_detector_figures(time, wave["v(pulse)"], level, sweep_arrivals)
    figures.update({
        "gating_edges": len(post),
        "gating_lock_ui": lock,
        "gating_correction_max_ui": float(np.max(np.abs(correction))),
        "gating_sweep_residual_max_ui": float(np.max(np.abs(residual))),
        "gating_dense_residual_max_ui": float(np.max(np.abs(dense_residual))),
        "gating_residual_max_ui": float(max(np.max(np.abs(residual)), np.max(np.abs(dense_residual)))),
        "gating_interval_min_ui": shortest,
        "gating_interval_max_ui": longest,
        "gating_dense_order_ok": order_kept(dense_order),
        "gating_order_ok": order_kept(order[settled]),
        "gating_pulse_min_ui": float(widths.min()) / UI,
        "gating_rail_min_v": float(np.min(rail[time > sweep_arrivals[0]])),
        "gating_rail_max_v": float(np.max(rail[time > sweep_arrivals[0]])),
        "ring_power_free_mw": power_free * 1e3,
        "ring_power_gated_mw": power_dense * 1e3,
        "ring_free_ghz": free / 1e9,
        "ring_gated_ppm": (released - free) / free * 1e6,
        "ring_gated_rail_mv": (rail_pairs - rail_free) * 1e3,
        **model_figures,
    })
    return figures


def far_window_arrival(grid, arrivals, following, pre, lock):
    """Arrival after the locked phase, in UI, at which the sweep's corrections turn from holds to forces.

    An edge that arrives x UI after the locked phase of the ring asks for a hold of x or a force
    of 1 - x. The ring's position (a clock's time in UI less its count) tells them apart, as a
    hold moves it later and a force earlier; a shift within ON_LOCK is neither. The figure is
    midway between the latest arrival that was held and the earliest that was forced, 0.5 UI
    for ideal windows.
    """
    position = grid / UI - np.arange(grid.size)
    held, forced = [], []
    for arrival, after, phase in zip(arrivals[1:], following, pre):
        before = position[(grid >= arrival - 1.0 * UI) & (grid < arrival + ACTS_AFTER * UI)]
        later = position[(grid >= arrival + 3.0 * UI) & (grid < after + 2.0 * UI)]
        if before.size == 0 or later.size == 0:
            raise LaneError(f"no sampling clock before or after the sweep transition at {arrival:.4g} s")
        shift = np.median(later) - np.median(before)
        if abs(shift) > ON_LOCK:
            (held if shift > 0 else forced).append((lock - phase) % 1.0)
    if not held or not forced:
        raise LaneError(f"the sweep made {len(held)} holds and {len(forced)} forces, so no window boundary")
    return float((max(held) + min(forced)) / 2)


def landing_delay(grid, arrivals, following, pre, lock, clear=0.25, near=0.15):
    """Data transition to the first sampling clock on the locked phase, in UI, not folded.

    Only the sweep transitions that find the ring more than clear UI off the locked phase
    count, since on the others the old clocks already sit near it; the median is taken.
    """
    delays = []
    for arrival, after, phase in zip(arrivals[1:], following, pre):
        if abs(wrap(phase - lock)) <= clear:
            continue
        later = grid[(grid >= arrival + ACTS_AFTER * UI) & (grid < after + ACTS_AFTER * UI)]
        on_lock = later[np.abs(wrap((later - arrival) / UI - lock)) < near]
        if on_lock.size:
            delays.append((on_lock[0] - arrival) / UI)
    if not delays:
        raise LaneError("no sweep transition landed on the locked phase")
    return float(np.median(delays))


def mean_over(time, values, start, stop):
    """Time average of a waveform over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise LaneError(f"no samples between {start:.4g} s and {stop:.4g} s")
    span = time[inside]
    return float(np.sum(np.diff(span) * (values[inside][1:] + values[inside][:-1]) / 2) / (span[-1] - span[0]))


def edge_detector_figures(time, pulse, level, arrivals):
    """Edge detector pulses over the single transitions, one for each."""
    stop = arrivals[-1] + 2 * UI
    starts = crossings(time, pulse, level, "rise")
    ends = crossings(time, pulse, level, "fall")
    starts = starts[(starts > arrivals[0]) & (starts < stop)]
    ends = ends[(ends > arrivals[0]) & (ends < stop + UI)]
    if starts.size != arrivals.size or ends.size != arrivals.size or np.any(ends < starts):
        raise LaneError(f"{arrivals.size} transitions gave {starts.size} pulses")
    delay = starts - arrivals
    width = ends - starts
    falling_data = np.arange(arrivals.size) % 2 == 0
    return {
        "edge_detector_width_ui": float(np.mean(width)) / UI,
        "edge_detector_width_spread_ps": float(np.ptp(width)) * 1e12,
        "edge_detector_delay_ps": float(np.mean(delay[~falling_data]) + np.mean(delay[falling_data])) / 2 * 1e12,
        "edge_detector_skew_ps": float(np.mean(delay[~falling_data]) - np.mean(delay[falling_data])) * 1e12,
    }


def ring_activity(folder, run_deck, code, vdd):
    """Ring frequency with the line idle and with PRBS7 on the edge detector, gating off."""
    idle = (10 * UI, 50 * UI)
    busy_start = 52 * UI
    data = prbs.prbs7()[:60]
    edges, level = [], 1
    for n, bit in enumerate(data):
        if bit != level:
            edges.append(busy_start + n * UI)
            level = bit
    stop = busy_start + len(data) * UI
    files = {"pattern.spice": edge_source(edges, vdd)}
    run_deck(ring_deck(stop, code, 0, ["v(data)", "v(ph0)", "v(rail)"], vdd), folder, "activity", files)
    wave = read_wrdata(folder / "ring.txt")
    rises = crossings(wave.time, wave["v(ph0)"], vdd / 2, "rise")

    def frequency(start, end):
        inside = rises[(rises >= start) & (rises <= end)]
        if inside.size < 4:
            raise LaneError(f"fewer than 4 ring periods between {start:.4g} s and {end:.4g} s")
        slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
        return 1.0 / slope

    quiet = frequency(*idle)
    active = frequency(busy_start + 4 * UI, stop)
    return {"ring_idle_ghz": quiet / 1e9, "ring_active_ghz": active / 1e9,
            "ring_activity_ppm": abs(active - quiet) / quiet * 1e6}


# two-edge deck: a reference transition, then a first transition at a lateness from the locked
# phase and a second one a short bit later
PAIR_LATENESS = tuple(round(0.1 * n, 1) for n in range(-4, 5))
PAIR_SPACING = (0.6, 0.8, 1.0)
# two-bit-run deck: the second edge of a two-bit run, 1.6 to 2.2 UI after the first, must read
# the running ring and take the window two on
RUN_LATENESS = tuple(round(0.1 * n, 1) for n in range(-3, 4))
RUN_SPACING = (1.6, 1.8, 2.0, 2.2)
PAIR_GAP = 5
EVENTS = tuple(f"v(xring.a{stage})" for stage in range(4))
BUSY = "v(xring.busy)"
# delay windows of a transition's own pulse, of a pulse's own late pulse and of a late pulse's
# event, in UI
PULSE_AFTER = (0.5, 1.3)
LATE_AFTER = (0.2, 0.9)
EVENT_AFTER = (0.0, 0.6)
PAIR_PROBES = ["v(data)", "v(pulse)", "v(late)", *EVENTS, BUSY, "v(ph0)", "v(ph2)", "v(ph4)", "v(ph6)"]


def pair_plan(latenesses=PAIR_LATENESS, spacings=PAIR_SPACING):
    """Per lateness one pair per spacing and one single transition, each after its own reference
    transition.

    A pair can leave the ring off its locked phase, so every case starts with a reference
    transition PAIR_GAP UI after the last one, which relocks the ring. The single transition gives
    the first correction of the pairs at the same lateness on its own.
    """
    edges, cases = [], []
    for lateness in latenesses:
        for spacing in tuple(spacings) + (None,):
            reference = edges[-1] + PAIR_GAP * UI if edges else SETTLE * UI
            first = reference + (PAIR_GAP + lateness) * UI
            own = [first] if spacing is None else [first, first + spacing * UI]
            cases.append({"lateness": lateness, "spacing": spacing, "reference": reference, "edges": own})
            edges += [reference] + own
    return {"edges": edges, "cases": cases, "stop": edges[-1] + (PAIR_GAP + 1) * UI}


def paired_figures(folder, run_deck, code, vdd, plan, name):
    """Run a deck of the plan's reference transitions and cases, and its pair figures."""
    files = {"pattern.spice": edge_source(plan["edges"], vdd)}
    run_deck(ring_deck(plan["stop"], code, 1, PAIR_PROBES, vdd), folder, name, files)
    return pair_figures(read_wrdata(folder / "ring.txt"), vdd, plan)


def pair_law(folder, run_deck, code, vdd):
    """Second corrections of short bits that follow a first transition at each lateness."""
    return paired_figures(folder, run_deck, code, vdd, pair_plan(), "pairs")


def run_law(folder, run_deck, code, vdd):
    """Second corrections of two-bit runs, a deck of its own beside the two-edge deck."""
    figures = paired_figures(folder, run_deck, code, vdd, pair_plan(RUN_LATENESS, RUN_SPACING), "runs")
    return {"gating_run_cases": figures["gating_pair_cases"],
            "gating_run_window_choices": figures["gating_far_window_choices"],
            "gating_run_residual_max_ui": figures["gating_pair_residual_max_ui"],
            "gating_run_busy_max_ui": figures["gating_busy_max_ui"],
            "gating_run_events_missed": figures["gating_events_missed"],
            "gating_run_busy_dips": figures["gating_busy_dips"]}


def cycle_wrap(position):
    """Ring position in UI folded onto one ring period, [-2, 2)."""
    return (np.asarray(position) + 2.0) % 4.0 - 2.0


def ring_shift(grid, order, before, after):
    """Shift in UI of the ring between two spans of settled sampling clocks, over one ring period.

    A clock of index k at time t stands at t/UI - k on the ring; a running ring keeps that
    position, a correction moves it, and a window one step away moves it by a whole UI.
    """
    position = grid / UI - order
    spans = []
    for start, stop in (before, after):
        inside = position[(grid >= start) & (grid < stop)]
        if inside.size == 0:
            raise LaneError(f"no sampling clock between {start:.4g} s and {stop:.4g} s")
        spans.append(inside)
    anchor = spans[0][-1]
    return float(np.median(cycle_wrap(spans[1] - anchor)) - np.median(cycle_wrap(spans[0] - anchor)))


def window_steps(shift, expected):
    """Whole windows by which a measured shift of the ring differs from the near-window shift."""
    return int(np.rint(shift - expected))


def expected_shift(lateness, spacing):
    """Ring shift over a case when every transition takes its near window: the last edge's
    lateness, as its bit of spacing UI covers round(spacing) windows."""
    return lateness + (0.0 if spacing is None else spacing - round(spacing))


def own_edges(starts, rises, after, before, what):
    """The one rise in (start + after, start + before) for each start, NaN where there is none.

    At the fast corner a late pulse can come after the next pulse of a short bit, and a pulse
    of the second transition of a short bit can fall in the first one's window, so a rise
    belongs to the start whose typical delay (the median of the first rise in every window)
    places it nearest.
    """
    starts, rises = np.asarray(starts), np.asarray(rises)
    firsts = [rises[(rises > start + after) & (rises < start + before)][:1] - start for start in starts]
    firsts = np.concatenate(firsts) if firsts else np.array([])
    if firsts.size == 0:
        raise LaneError(f"no {what}")
    expected = starts + np.median(firsts)
    found = np.full(starts.shape, np.nan)
    for index, start in enumerate(starts):
        inside = rises[(rises > start + after) & (rises < start + before)]
        inside = [rise for rise in inside if np.argmin(np.abs(expected - rise)) == index]
        if len(inside) > 1:
            raise LaneError(f"{len(inside)} {what}s within one window after {start:.4g} s")
        if inside:
            found[index] = inside[0]
    return found


def pair_figures(wave, vdd, plan):
    time = wave.time
    level = vdd / 2
    edges = np.array(plan["edges"])
    arrivals = crossings(time, wave["v(data)"], level)
    if arrivals.size != edges.size:
        raise LaneError(f"the pair deck's data made {arrivals.size} transitions, not {edges.size}")
    if np.max(np.abs(arrivals - edges)) > 0.5 * UI:
        raise LaneError("the pair deck's data transitions are not where the plan puts them")
    grid, order = sampling_rises(time, [wave[name] for name in SAMPLING], level)

    # shift of the ring over each case, against the shift of near windows only
    steps, single = [], {}
    spans, residual = [], []
    index = 0
    for case in plan["cases"]:
        count = len(case["edges"])
        reference = arrivals[index]
        own = arrivals[index + 1:index + 1 + count]
        index += 1 + count
        following = arrivals[index] if index < arrivals.size else time[-1] + ACTS_AFTER * UI
        before = (reference + SETTLED_AFTER * UI, own[0] + ACTS_AFTER * UI)
        after = (own[-1] + SETTLED_AFTER * UI, following + ACTS_AFTER * UI)
        shift = ring_shift(grid, order, before, after)
        expected = expected_shift(case["lateness"], case["spacing"])
        if case["spacing"] is None:
            single[case["lateness"]] = window_steps(shift, expected)
        else:
            steps.append((case["lateness"], window_steps(shift, expected)))
            spans.append(after)
        residual.append(shift - expected - window_steps(shift, expected))
    second = [total - single[lateness] for lateness, total in steps]
    shortest, longest = interval_range(grid, spans)

    # late pulse after the pulse, each late pulse's own event on its stage, and busy
    pulses = own_edges(arrivals, crossings(time, wave["v(pulse)"], level, "rise"),
                       PULSE_AFTER[0] * UI, PULSE_AFTER[1] * UI, "pulse")
    pulses = pulses[~np.isnan(pulses)]
    lates = own_edges(pulses, crossings(time, wave["v(late)"], level, "rise"),
                      LATE_AFTER[0] * UI, LATE_AFTER[1] * UI, "late pulse")
    late_delay = lates - pulses
    found = ~np.isnan(lates)
    stages, starts, ends = stage_events(time, [wave[name] for name in EVENTS], level, lates[found])
    started = stages >= 0
    event = (ends - lates[found])[started]
    stages = stages[started]
    busy = busy_spans(time, wave[BUSY], level, pulses[found], starts, ends)
    dips = busy_dips(time, wave[BUSY], level, pulses[found], starts)
    per_stage = {f"gating_event_stage{stage}_ui": float(np.mean(event[stages == stage])) / UI
                 for stage in range(len(EVENTS)) if np.any(stages == stage)}
    return {
        "gating_pair_cases": len(second),
        "gating_pair_transitions": arrivals.size,
        "gating_pair_late_pulses": int(np.count_nonzero(found)),
        "gating_events_missed": int(np.count_nonzero(~started)),
        "gating_pair_residual_max_ui": float(np.max(np.abs(residual))),
        "gating_far_window_choices": int(np.count_nonzero(second)),
        "gating_far_window_first": int(np.count_nonzero(list(single.values()))),
        "gating_pair_interval_min_ui": shortest,
        "gating_pair_interval_max_ui": longest,
        "gating_event_ui": float(np.mean(event)) / UI,
        "gating_event_min_ui": float(np.min(event)) / UI,
        "gating_event_max_ui": float(np.max(event)) / UI,
        **per_stage,
        "gating_late_delay_ui": float(np.nanmean(late_delay)) / UI,
        "gating_busy_max_ui": float(np.nanmax(busy)) / UI,
        "gating_busy_tail_ui": float(np.nanmean(busy - (ends - pulses[found]))) / UI,
        "gating_busy_dips": dips,
    }


def busy_dips(time, busy, level, pulses, starts):
    """Falls of busy between a capture and the start of its own event, where busy must hold."""
    falls = crossings(time, busy, level, "fall")
    spans = [(pulse, start) for pulse, start in zip(pulses, starts) if not np.isnan(start)]
    return int(sum(np.count_nonzero((falls > pulse) & (falls < start)) for pulse, start in spans))


def stage_events(time, events, level, lates):
    """The stage whose event each late pulse starts, and that event's start and end; -1 and NaN
    for a late pulse that started none, as when its window had not reached the event gates.

    A late pulse's event is the first of the four stages' events to rise within EVENT_AFTER of
    it, and it must end before the same stage starts another.
    """
    rises = [crossings(time, values, level, "rise") for values in events]
    falls = [crossings(time, values, level, "fall") for values in events]
    stages, starts, ends = [], [], []
    for late in lates:
        first = [(own[(own > late + EVENT_AFTER[0] * UI) & (own < late + EVENT_AFTER[1] * UI)][:1], stage)
                 for stage, own in enumerate(rises)]
        first = [(float(rise[0]), stage) for rise, stage in first if rise.size]
        if not first:
            stages.append(-1)
            starts.append(np.nan)
            ends.append(np.nan)
            continue
        start, stage = min(first)
        after = falls[stage][falls[stage] > start]
        later = rises[stage][rises[stage] > start]
        if after.size == 0 or (later.size and later[0] < after[0]):
            raise LaneError(f"the event of stage {stage} started at {start:.4g} s has no end of its own")
        stages.append(stage)
        starts.append(start)
        ends.append(after[0])
    stages, starts, ends = np.array(stages, dtype=int), np.array(starts), np.array(ends)
    if np.all(stages < 0):
        raise LaneError("no late pulse started an event")
    return stages, starts, ends


def busy_spans(time, busy, level, pulses, starts, ends):
    """Capture (the pulse's rise) to busy's first fall after its own event starts, for each pulse
    whose event started and whose busy falls before the next pulse; a pulse that comes while busy
    extends it, and is its own case. Busy may fall a little before its event ends, as the event's
    end signal releases it."""
    falls = crossings(time, busy, level, "fall")
    spans = []
    following = list(pulses[1:]) + [np.inf]
    for pulse, start, end, later in zip(pulses, starts, ends, following):
        if np.isnan(end):
            spans.append(np.nan)
            continue
        after = falls[falls > start]
        if after.size == 0:
            raise LaneError(f"busy never fell after the event that started at {start:.4g} s")
        spans.append(after[0] - pulse if after[0] < later else np.nan)
    spans = np.array(spans)
    if np.all(np.isnan(spans)):
        raise LaneError("busy never fell between two pulses")
    return spans
