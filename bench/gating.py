"""Gating-law and ring-activity decks: the gated ring, edge detector and ring DAC alone."""

import numpy as np

from bench.lane import EDGE, SOURCE_OHM, UI, LaneError, control_cards, pwl_card, transient
from model import prbs
from model.waveform import crossings, read_wrdata


def edge_source(edges, vdd):
    """Data for the edge detector: one transition at each time, starting high."""
    points = [(0.0, vdd)]
    level = 1
    for edge in edges:
        points.append((edge - EDGE / 2, level * vdd))
        level ^= 1
        points.append((edge + EDGE / 2, level * vdd))
    return pwl_card("vsource", "src", points)


def ring_deck(stop, code, gate_en, probes):
    dac = " ".join(f"dac_code{bit}" for bit in range(10))
    controls = control_cards({"vref_code": 0, "dac_code": code, "trim": 0, "phase_sel": 0,
                              "gate_en": gate_en, "odt_en": 0})
    return f"""gated ring, edge detector and ring dac
.include header.spice
.include cells.spice
.include pattern.spice

vslice vdd 0 {{vdd}}
{controls}
rsource src dq {SOURCE_OHM}
xdrive1 dq dqb vdd 0 ring_inv n=4 p=6
xdrive2 dqb data vdd 0 ring_inv n=4 p=6
xedge data replica gate_en pulse late vdd 0 edge_detector
xring rail pulse late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 gated_ring
xdac {dac} rail replica trimrail vdd 0 ring_dac
cdummy trimrail 0 20f

* the ring starts off its metastable point
.ic v(xring.s1p)=0 v(xring.s1n)=0.4

{transient(stop, "ring.txt", probes)}"""


GATING_PROBES = ["v(data)", "v(pulse)", "v(ph0)", "v(ph2)", "v(ph4)", "v(ph6)", "v(rail)"]


def gating_edges():
    """32 single transitions, each one ring-locked edge plus 3 UI plus an offset in 1/8 UI steps."""
    edges = [30 * UI]
    for n in range(32):
        offset = (n % 8) / 8 + 1 / 16
        edges.append(edges[-1] + (3 + offset) * UI)
    return edges


def gating_law(folder, run_deck, code, vdd):
    """Correction law of the ring over one ring period of arrival phases, from one transient."""
    edges = gating_edges()
    stop = edges[-1] + 6 * UI
    files = {"pattern.spice": edge_source(edges, vdd)}
    run_deck(ring_deck(stop, code, 1, GATING_PROBES), folder, "gating", files)
    wave = read_wrdata(folder / "ring.txt")
    return gating_figures(wave, vdd)


def gating_figures(wave, vdd):
    time = wave.time
    arrivals = crossings(time, wave["v(data)"], vdd / 2)
    if arrivals.size != 33:
        raise LaneError(f"the gating deck's data made {arrivals.size} transitions, not 33")

    rises = []
    for k, name in enumerate(("v(ph0)", "v(ph2)", "v(ph4)", "v(ph6)")):
        rises += [(t, k) for t in crossings(time, wave[name], vdd / 2, "rise")]
    rises.sort()
    grid = np.array([t for t, _ in rises])
    order = np.array([k for _, k in rises])
    settled = grid > arrivals[0] + 3 * UI
    steps = np.diff(order[settled]) % 4
    intervals = np.diff(grid[settled]) / UI

    def phase(arrival, start, stop):
        inside = grid[(grid >= start) & (grid < stop)]
        if inside.size == 0:
            raise LaneError(f"no sampling phase between {start:.4g} s and {stop:.4g} s")
        return np.median(((inside - arrival) / UI) % 1.0)

    # the ring's phase just before each correction acts, and after it
    pre, post = [], []
    for arrival, following in zip(arrivals[1:], list(arrivals[2:]) + [time[-1]]):
        pre.append(phase(arrival, arrival - 1.0 * UI, arrival + 1.0 * UI))
        post.append(phase(arrival, arrival + 3.0 * UI, min(following + 2 * UI, time[-1])))
    pre, post = np.array(pre), np.array(post)
    lock = np.median(post)
    residual = (post - lock + 0.5) % 1.0 - 0.5
    correction = (post - pre + 0.5) % 1.0 - 0.5

    widths = [w for name in ("v(ph0)", "v(ph2)", "v(ph4)", "v(ph6)")
              for w in _pulse_widths(time, wave[name], vdd, after=arrivals[0] + 3 * UI)]

    # edge detector pulses, one for each transition
    starts = crossings(time, wave["v(pulse)"], vdd / 2, "rise")
    ends = crossings(time, wave["v(pulse)"], vdd / 2, "fall")
    if starts.size != arrivals.size or ends.size != arrivals.size or np.any(ends < starts):
        raise LaneError(f"{arrivals.size} transitions gave {starts.size} pulses")
    delay = starts - arrivals
    width = ends - starts
    falling_data = np.arange(arrivals.size) % 2 == 0
    return {
        "edge_detector_width_ui": float(np.mean(width)) / UI,
        "edge_detector_width_spread_ps": float(np.ptp(width)) * 1e12,
        "edge_detector_delay_ps": float(np.mean(delay)) * 1e12,
        "edge_detector_skew_ps": float(np.mean(delay[~falling_data]) - np.mean(delay[falling_data])) * 1e12,
        "gating_edges": len(post),
        "gating_lock_ui": lock,
        "gating_correction_max_ui": float(np.max(np.abs(correction))),
        "gating_residual_max_ui": float(np.max(np.abs(residual))),
        "gating_interval_min_ui": float(intervals.min()),
        "gating_interval_max_ui": float(intervals.max()),
        "gating_order_ok": int(np.all(steps == 1)),
        "gating_pulse_min_ui": float(min(widths)) / UI,
    }


def _pulse_widths(time, values, vdd, after=0.0):
    """High and low times of a clock after a given time."""
    edges = crossings(time, values, vdd / 2)
    edges = edges[edges > after]
    return list(np.diff(edges))


def ring_activity(folder, run_deck, code, vdd):
    """Ring frequency with the line idle and with PRBS7 on the edge detector, gating off."""
    idle = (20 * UI, 60 * UI)
    busy_start = 62 * UI
    data = prbs.prbs7()[:60]
    edges, level = [], 1
    for n, bit in enumerate(data):
        if bit != level:
            edges.append(busy_start + n * UI)
            level = bit
    stop = busy_start + len(data) * UI
    files = {"pattern.spice": edge_source(edges, vdd)}
    run_deck(ring_deck(stop, code, 0, ["v(data)", "v(ph0)", "v(rail)"]), folder, "activity", files)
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
