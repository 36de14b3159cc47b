"""Edge-detector deck at slicer level: one pulse for every slicer transition."""

import numpy as np

from bench.lane import (PIN_GROUPS, UI, LaneError, control_cards, line_cards, pwl_card, ring_start_cards,
                        source_pwl, transient)
from model import prbs
from model.waveform import WaveformError, crossings, read_wrdata

SETTLE = 30
TAIL = 8
PAIR_TOLERANCE = 0.3
LATENCY_MAX = 4.0
VREF_CODE = 35

# deliberate short bits at the source, a lone 0 in 1s and a lone 1 in 0s. The channel and the
# slicing level narrow a lone 0 more at ss and a lone 1 more at tt and ff, so each corner sees
# one of them near 0.55 UI at the slicer
SHORT_ZERO = 0.9
SHORT_ONE = 0.7
SHORT_RUN = 8

PROBES = ["v(outp)", "v(outn)", "v(pulse)", "v(late)", "v(replica)", "i(vedge)", "i(vreplica)"]


def pattern():
    """Idle, 1010 for 16 bits, lone zeros in ones and lone ones in zeros, then a PRBS7 burst."""
    bits = [1, 0] * 8
    bits += [1, 1, 1, 0] * 3 + [1, 1, 1]
    bits += [0, 0, 0, 1] * 3 + [0, 0, 0]
    bits += list(prbs.burst(prbs.prbs7()))
    return bits


def schedule():
    """Source pieces, and every source transition labelled by the part of the pattern it starts.

    The burst's own transitions are labelled burst, the two short bits short_zero and short_one,
    so that a bit's label is the label of the transition that starts it.
    """
    bits = pattern()
    burst_start = SETTLE + len(bits) - len(prbs.burst(prbs.prbs7()))
    short_zero = SETTLE + len(bits) + SHORT_RUN
    short_one = short_zero + SHORT_ZERO + 2 * SHORT_RUN
    end = short_one + SHORT_ONE + SHORT_RUN
    pieces = [(0.0, [1] * SETTLE), (SETTLE, bits), (SETTLE + len(bits), [1] * SHORT_RUN),
              (short_zero, [0]), (short_zero + SHORT_ZERO, [1] * SHORT_RUN + [0] * SHORT_RUN),
              (short_one, [1]), (short_one + SHORT_ONE, [0] * SHORT_RUN), (end, [1] * TAIL)]

    edges, level = [], 1
    for start, levels in pieces:
        for n, bit in enumerate(levels):
            if bit != level:
                edges.append((start + n) * UI)
                level = bit
    labels = []
    for edge in edges:
        position = edge / UI
        if burst_start <= position < SETTLE + len(bits):
            labels.append("burst")
        elif abs(position - short_zero) < 1e-9:
            labels.append("short_zero")
        elif abs(position - short_one) < 1e-9:
            labels.append("short_one")
        else:
            labels.append("")
    return {"pieces": pieces, "start": SETTLE * UI, "stop": (end + TAIL) * UI,
            "edges": np.array(edges), "labels": labels}


def edge_deck(stop, rail):
    pins = {group: " ".join(f"{group}{bit}" for bit in range(width)) for group, width in PIN_GROUPS.items()}
    samplers = "\n".join(f"xs{k} outp outn 0 q{k} vdd 0 sampler" for k in range(4))
    wires = "\n".join(f"cw_{net} {net} 0 {{wirecap*cfactor}}" for net in
                      ("vref", "vref_edge", "outp", "outn", "data_main", "outp_edge", "outn_edge", "data_scan",
                       "data", "pulse", "late", "rail", "replica", "trimrail"))
    return f"""edge detector at slicer level
.include header.spice
.include cells.spice
* KLU sparse solver. trtol 1 in place of 7: at ff, with the per-stage event latches, the step control
* stopped this deck with a timestep too small at a capture of the window flops 8.54 ns in
.option klu
.option trtol=1
.include bench/models/dram_driver.sp
.include bench/models/channel.sp
.include pattern.spice
.include controls.spice

vslice vdd 0 {{vdd}}
vedge vedge 0 {{vdd}}
{line_cards()}
xterm pad odt_en vddq 0 pad_term

* the shared input stage feeds the edge detector through the edge select, as outside an eye scan
xvref {pins["vref_code"]} vref vdd 0 vref_dac
xin pad vref outp outn data_main vdd 0 input_stage
xselect data_main data_scan edge_select data vdd 0 edge_select

* the edge path's own input stage idles beside it and loads the pad and the select's other input
xvref_edge {pins["edge_vref_code"]} vref_edge vdd 0 vref_dac
xin_edge pad vref_edge outp_edge outn_edge data_scan vdd 0 input_stage

vreplica replica edge_replica 0
xedge data edge_replica gate_en pulse late vedge 0 edge_detector
xring rail pulse late ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 gated_ring
xdac {pins["dac_code"]} rail replica trimrail vdd 0 ring_dac

* samplers held in reset load the slicer as in the lane, the phases and trim rail carry clock_trim's inputs
{samplers}
cph0 ph0 0 1f
cph2 ph2 0 1f
cph4 ph4 0 1f
cph6 ph6 0 1f
ctrim trimrail 0 20f
{wires}

* the ring starts off its metastable point and inside the rails, the rails where the ring deck
* measured them at this code
.param railic={rail:.4f}
{ring_start_cards("xring", "xdac", "", "railic")}
{transient(stop, "edge.txt", PROBES)}"""


def edge_pulses(folder, run_deck, code, vdd, rail, vref_code=VREF_CODE):
    plan = schedule()
    codes = {"vref_code": vref_code, "edge_vref_code": vref_code, "dac_code": code, "trim": 0, "phase_sel": 0,
             "gate_en": 1, "odt_en": 1}
    files = {"pattern.spice": pwl_card("vsource", "src", source_pwl(plan["pieces"], vdd)),
             "controls.spice": control_cards(codes)}
    run_deck(edge_deck(plan["stop"], rail), folder, "edge", files)
    try:
        wave = read_wrdata(folder / "edge.txt")
    except WaveformError as fault:
        raise LaneError(f"edge deck waveform: {fault}") from None
    figures = pulse_figures(wave, vdd, plan["start"], plan["edges"], plan["labels"])
    figures["edge_vref_code"] = vref_code
    return figures


def pair_pulses(transitions, pulses, tolerance=PAIR_TOLERANCE * UI):
    """Pair each transition with the pulse nearest its expected time, in order.

    The expected delay is the most common delay from any transition to any later pulse within
    LATENCY_MAX, which holds when the latency exceeds the shortest bits and when some pulses are
    missed. Returns the pairs as index arrays and the indices of the transitions left without a
    pulse and of the pulses left without a transition.
    """
    transitions = np.sort(np.asarray(transitions, dtype=float))
    pulses = np.sort(np.asarray(pulses, dtype=float))
    if transitions.size == 0:
        return np.array([], int), np.array([], int), np.array([], int), np.arange(pulses.size)
    delays = (pulses[:, None] - transitions[None, :]).ravel()
    delays = delays[(delays > 0) & (delays < LATENCY_MAX * UI)]
    if delays.size == 0:
        return np.array([], int), np.array([], int), np.arange(transitions.size), np.arange(pulses.size)
    counts, bins = np.histogram(delays, bins=np.arange(0.0, LATENCY_MAX + 0.05, 0.05) * UI)
    peak = bins[np.argmax(counts)] + 0.025 * UI
    expected = float(np.median(delays[np.abs(delays - peak) < 0.1 * UI]))

    paired_transitions, paired_pulses = [], []
    taken = np.zeros(pulses.size, bool)
    next_pulse = 0
    for index, transition in enumerate(transitions):
        target = transition + expected
        best = None
        for candidate in range(next_pulse, pulses.size):
            offset = pulses[candidate] - target
            if offset > tolerance:
                break
            if abs(offset) <= tolerance and (best is None or abs(offset) < abs(pulses[best] - target)):
                best = candidate
        if best is not None:
            paired_transitions.append(index)
            paired_pulses.append(best)
            taken[best] = True
            next_pulse = best + 1
    missed = np.setdiff1d(np.arange(transitions.size), paired_transitions)
    extra = np.flatnonzero(~taken)
    return np.array(paired_transitions, int), np.array(paired_pulses, int), missed, extra


def slicer_bits(transitions, edges, labels, tolerance=0.5 * UI):
    """Width at the slicer of every source bit, each labelled by its starting source transition.

    Each source transition is matched to the slicer transition nearest to it plus the median
    delay, which is first taken from the first transition and then from all of them, because
    the first transition after the idle level comes later than the rest. A bit whose two
    transitions are not both matched has width 0, because the slicer swallowed it. Returns the
    widths and their labels.
    """
    transitions = np.sort(np.asarray(transitions, dtype=float))
    edges = np.asarray(edges, dtype=float)
    if transitions.size == 0 or edges.size < 2:
        raise LaneError(f"{transitions.size} slicer and {edges.size} source transitions leave no bit to measure")
    if len(labels) != edges.size:
        raise LaneError(f"{len(labels)} labels for {edges.size} source transitions")

    def match(delay):
        nearest = transitions[np.argmin(np.abs(transitions[None, :] - edges[:, None] - delay), axis=1)]
        return np.where(np.abs(nearest - edges - delay) <= tolerance, nearest, np.nan)

    first = match(transitions[0] - edges[0])
    delay = float(np.nanmedian(first - edges))
    matched = match(delay)
    widths = np.diff(matched)
    widths[np.isnan(widths)] = 0.0
    return widths, list(labels[:-1])


def _shortest(widths, labels, label):
    chosen = [width for width, name in zip(widths, labels) if name == label]
    if not chosen:
        raise LaneError(f"the pattern holds no bit labelled {label}")
    return float(min(chosen)) / UI


def pulse_figures(wave, vdd, start, edges, labels):
    time = wave.time
    if time[-1] <= start:
        raise LaneError(f"the edge deck stops at {time[-1]:.4g} s, before the pattern at {start:.4g} s")
    window = time >= start
    slicer = wave["v(outp)"] - wave["v(outn)"]
    transitions = crossings(time[window], slicer[window], 0.0)
    if transitions.size < 2:
        raise LaneError(f"the slicer made {transitions.size} transitions in the pattern")
    rising = np.interp(transitions + 1e-12, time, slicer) > 0

    rises = crossings(time[window], wave["v(pulse)"][window], vdd / 2, "rise")
    falls = crossings(time[window], wave["v(pulse)"][window], vdd / 2, "fall")
    late_rises = crossings(time[window], wave["v(late)"][window], vdd / 2, "rise")
    late_falls = crossings(time[window], wave["v(late)"][window], vdd / 2, "fall")

    at, pulse, missed, extra = pair_pulses(transitions, rises)
    if at.size == 0:
        raise LaneError(f"none of {transitions.size} slicer transitions gave a pulse")
    latency = rises[pulse] - transitions[at]
    widths = _widths(rises, falls)
    late_widths = _widths(late_rises, late_falls)
    owner, late, late_missed, late_extra = pair_pulses(rises, late_rises)

    up, down = rising[at], ~rising[at]
    skew = float(np.mean(latency[up]) - np.mean(latency[down])) if up.any() and down.any() else float("nan")
    power = _power(wave, vdd, time[window][0], time[-1])
    bits, bit_labels = slicer_bits(transitions, edges, labels)
    return {
        "edge_transitions": int(transitions.size),
        "edge_pulse_count": int(rises.size),
        "edge_missed_pulses": int(missed.size),
        "edge_extra_pulses": int(extra.size),
        "edge_latency_ui": float(np.mean(latency)) / UI,
        "edge_latency_spread_ui": float(np.ptp(latency)) / UI,
        "edge_skew_ps": skew * 1e12,
        "edge_late_delay_ui": float(np.mean(late_rises[late] - rises[owner])) / UI if late.size else float("nan"),
        "edge_late_missed": int(late_missed.size + late_extra.size),
        "edge_pulse_width_min_ui": float(np.min(widths)) / UI if widths.size else float("nan"),
        "edge_pulse_width_max_ui": float(np.max(widths)) / UI if widths.size else float("nan"),
        "edge_pulse_width_ui": float(np.median(widths)) / UI if widths.size else float("nan"),
        "edge_late_width_min_ui": float(np.min(late_widths)) / UI if late_widths.size else float("nan"),
        "edge_late_width_max_ui": float(np.max(late_widths)) / UI if late_widths.size else float("nan"),
        "edge_late_width_ui": float(np.median(late_widths)) / UI if late_widths.size else float("nan"),
        "edge_shortest_bit_ui": _shortest(bits, bit_labels, "burst"),
        "edge_short_zero_ui": _shortest(bits, bit_labels, "short_zero"),
        "edge_short_one_ui": _shortest(bits, bit_labels, "short_one"),
        "edge_power_mw": power * 1e3,
        "edge_replica_v": float(np.mean(wave["v(replica)"][window])),
        "edge_replica_ripple_mv": float(np.ptp(wave["v(replica)"][window])) * 1e3,
    }


def _widths(rises, falls):
    """High time of every pulse that rises and then falls inside the record."""
    if rises.size == 0:
        return np.array([])
    following = np.searchsorted(falls, rises, side="right")
    inside = following < falls.size
    return falls[following[inside]] - rises[inside]


def _power(wave, vdd, start, stop):
    """Mean power from vdd into the block, its replica-rail current taken through the rail buffer."""
    time = wave.time
    inside = (time >= start) & (time <= stop)
    current = -wave["i(vedge)"][inside] + wave["i(vreplica)"][inside]
    return vdd * float(np.trapezoid(current, time[inside])) / float(stop - start)
