"""The transistor lane of the Macgate slice and its clock-path calibration."""

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import bits as bitlib
from model import clock_trim, energy, eye
from model.schedule import (BIT_RATE, BURST_A_BITS, BURST_B_PHASE, GAP, SETTLE, TAIL, UI,  # noqa: F401
                            boundaries, burst_a_payload, clocks, payload_start, schedule, single_burst,
                            slicer)
from model.waveform import crossings, read_wrdata

EDGE = 8e-12
SOURCE_OHM = 50

# clk_ctrl at 875 MHz, and the edge of a control pin driven from a flop in its domain
CONTROL_PERIOD = 1 / 875e6
CONTROL_EDGE = 20e-12

# burst_seq raises gate_en on rd_expect, this long before the first bit of the burst leaves the
# DRAM driver in the single-burst decks
GATE_LEAD = 0.53e-9

# arrival phase of the single-burst deck, half a UI from burst B's own
FREE_PHASE = BURST_B_PHASE + 0.5

# sampling-clock intervals outside this band, in UI, are counted over burst B
INTERVAL_LOW = 0.8
INTERVAL_HIGH = 1.2

PIN_GROUPS = {"vref_code": 6, "edge_vref_code": 6, "dac_code": 10, "trim": 4}
PROBES = (["v(pad)", "v(xrx.outp)", "v(xrx.outn)", "v(xrx.rail)", "v(xrx.pulse)"]
          + [f"v(xrx.clk{k})" for k in range(4)] + [f"v(xrx.q{k})" for k in range(4)]
          + [f"v(rxd{k})" for k in range(8)] + ["v(clk_rx)", "i(vslice)", "i(vterm)"])


class LaneError(RuntimeError):
    pass


def source_pwl(pieces, vdd):
    """PWL points of the DRAM model's input, a ramp of EDGE centred on every bit boundary."""
    points = [(0.0, vdd)]
    level = 1
    for start, levels in pieces:
        for n, bit in enumerate(levels):
            edge = (start + n) * UI
            if bit != level:
                points.append((edge - EDGE / 2, level * vdd))
                points.append((edge + EDGE / 2, bit * vdd))
                level = bit
    return points


def pwl_card(name, node, points):
    body = "\n".join(f"+ {t * 1e12:.4f}p {v:.4f}" for t, v in points)
    return f"{name} {node} 0 pwl(\n{body}\n+ )\n"


def dither_pwl(sequence, bit, stop, vdd):
    """PWL points of one dac_code bit that follows the logic's dac_code, one value per clk_ctrl
    cycle from time 0, each change a ramp of CONTROL_EDGE."""
    if len(sequence) * CONTROL_PERIOD < stop:
        raise LaneError(f"{len(sequence)} dac_code values cover {len(sequence) * CONTROL_PERIOD * 1e9:.1f} ns, "
                        f"not the deck's {stop * 1e9:.1f} ns")
    level = (sequence[0] >> bit) & 1
    points = [(0.0, level * vdd)]
    for cycle, code in enumerate(sequence[1:], start=1):
        new = (code >> bit) & 1
        if new != level:
            points += [(cycle * CONTROL_PERIOD, level * vdd), (cycle * CONTROL_PERIOD + CONTROL_EDGE, new * vdd)]
            level = new
    return points


def control_cards(codes, dither=None, stop=None, vdd=None, gate_rise=None):
    """Control pins, each behind 1 kohm: static from vdd or ground, and where dither holds the
    logic's dac_code for each clk_ctrl cycle, the DAC's code bits from sources that follow it.
    Where gate_rise is given, gate_en is low until then and high after, as burst_seq drives it
    for one burst.

    Outside an eye scan the logic drives edge_select low and edge_vref_code at vref_code, which
    is what the slice reads with unless codes give them.
    """
    if codes.get("edge_vref_code") is None:
        codes = {**codes, "edge_vref_code": codes["vref_code"]}
    codes = {"edge_select": 0, **codes}
    cards = ["vhigh high 0 {vdd}"]
    for group, width in PIN_GROUPS.items():
        for bit in range(width):
            if group == "dac_code" and dither is not None:
                cards.append(pwl_card(f"vdither{bit}", f"dither{bit}", dither_pwl(dither, bit, stop, vdd)).rstrip())
                cards.append(f"rc_{group}{bit} {group}{bit} dither{bit} 1k")
                continue
            level = (codes[group] >> bit) & 1
            cards.append(f"rc_{group}{bit} {group}{bit} {'high' if level else '0'} 1k")
    if gate_rise is not None:
        if not 0 < gate_rise < stop:
            raise LaneError(f"gate_en rises at {gate_rise * 1e9:.3f} ns, outside the deck's 0 to {stop * 1e9:.3f} ns")
        points = [(0.0, 0.0), (gate_rise, 0.0), (gate_rise + CONTROL_EDGE, vdd)]
        cards.append(pwl_card("vgate", "gate_drive", points).rstrip())
        codes = {**codes, "gate_en": "gate_drive"}
    for pin in ("edge_select", "phase_sel", "gate_en", "odt_en"):
        level = codes[pin] if isinstance(codes[pin], str) else ("high" if codes[pin] else "0")
        cards.append(f"rc_{pin} {pin} {level} 1k")
    return "\n".join(cards) + "\n"


def transient(stop, data_file, probes, max_step=2e-12):
    """The transient and the waveforms it writes, one time column and a header of names."""
    return (f".tran 1p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p\n.control\nrun\nset wr_singlescale\n"
            f"set wr_vecnames\nwrdata {data_file} {' '.join(probes)}\n.endc\n.end\n")


def lane_max_step():
    """Longest time step of a deck with firing samplers.

    Newton diverges in a firing StrongARM when one step spans more than about 1.6 of its
    regeneration time constants (1.56 ps at tt, 1.2 ps at ff), and ngspice retries from the
    diverged point, so the step stays near one time constant at the fast process.
    """
    return 1.5e-12 if os.environ.get("SIGNOFF_PROCESS") == "ff" else 2e-12


def line_cards():
    """DRAM model and channel from the bit source to the pad, each supply its own source."""
    return (f"vterm vddq 0 {{vdd}}\nvdram vdram 0 {{vdd}}\nrsource src din {SOURCE_OHM}\n"
            "xdram din dpad vdram 0 dram_driver\nxchannel dpad pad 0 channel\n")


def ring_start_cards(ring, dac, rails, rail_param):
    """Initial conditions of the gated ring, its rails and the DAC's master ring.

    Both rings start on a running state 20 mV inside the rails, because at exactly 0 and the
    rail the internal drains of the off force devices leave the operating point singular. The
    window logic starts idle, its busy node at vdd: that node's only pull-up is weak, and left
    free it made the first point of some lane decks diverge.
    """
    low, high = "0.02", f"{{{rail_param}-0.02}}"
    level = f"{{{rail_param}}}"
    return (f".ic v({ring}.s1p)={low} v({ring}.s1n)={high} v({ring}.s2p)={high} v({ring}.s2n)={low}\n"
            f"+ v({ring}.s3p)={low} v({ring}.s3n)={high} v({ring}.s4p)={high} v({ring}.s4n)={low}\n"
            f"+ v({rails}rail)={level} v({rails}replica)={level} v({rails}trimrail)={level}\n"
            f"+ v({dac}.m1p)={low} v({dac}.m1n)={high} v({dac}.m2p)={high} v({dac}.m2n)={low}\n"
            f"+ v({dac}.m3p)={low} v({dac}.m3n)={high} v({dac}.m4p)={high} v({dac}.m4n)={low} v({dac}.master)={level}\n"
            f"+ v({ring}.xbusy.x)={{vdd}}\n")


def lane_deck(stop, rail):
    pins = [f"{group}{bit}" for group, width in PIN_GROUPS.items() for bit in range(width)]
    vref = " ".join(p for p in pins if p.startswith("vref_code"))
    edge_vref = " ".join(p for p in pins if p.startswith("edge_vref_code"))
    dac = " ".join(p for p in pins if p.startswith("dac_code"))
    trim = " ".join(p for p in pins if p.startswith("trim"))
    rxd = " ".join(f"rxd{k}" for k in range(8))
    loads = "".join(f"crxd{k} rxd{k} 0 1f\n" for k in range(8))
    return f"""macgate lane at 14 Gb/s
.include header.spice
.include cells.spice
* KLU sparse solver. 1 Tohm from every node to ground carries no current that matters, and without
* it the ss lane's first point at the clock-path deck's codes failed once the edge select was added
.option klu
.option rshunt=1e12
.include spice/macgate_rx.sp
.include bench/models/dram_driver.sp
.include bench/models/channel.sp
.include pattern.spice
.include controls.spice

vslice vdd 0 {{vdd}}
{line_cards()}xrx pad vddq vdd 0 odt_en {vref} {edge_vref} edge_select {dac} {trim} phase_sel gate_en {rxd} clk_rx macgate_rx
* deser16's inputs and clock
{loads}cclk_rx clk_rx 0 2f

* the ring starts off its metastable point, the rails at the level that the ring deck measured at this code
.param railic={rail:.4f}
{ring_start_cards("xrx.xring", "xrx.xdac", "xrx.", "railic")}
{transient(stop, "lane.txt", PROBES, lane_max_step())}"""


def simulate(folder, run_deck, plan, codes, vdd, rail, dither=None, gate_rise=None):
    files = {"pattern.spice": pwl_card("vsource", "src", source_pwl(plan["pieces"], vdd)),
             "controls.spice": control_cards(codes, dither, plan["stop"], vdd, gate_rise)}
    run_deck(lane_deck(plan["stop"], rail), folder, "lane", files)
    return read_wrdata(folder / "lane.txt")


def burst_eye(wave, start, sent, vdd, aperture_ps=0.0):
    """The eye of a burst at the slicer input folded on the samplers' decision instants, each clock
    crossing plus aperture_ps; an aperture of 0 folds it on the clock crossings."""
    bounds = boundaries(start, len(sent))
    v = slicer(wave)
    latency = bitlib.latency_estimate(wave.time, v, bounds, sent, bit_rate=BIT_RATE)
    instants, samplers = eye.sampling_instants(wave.time, clocks(wave), vdd)
    instants = instants + aperture_ps * 1e-12
    window = (bounds[8] + latency, bounds[-1] + latency)
    report = eye.measure_eye(wave.time, v, instants, samplers, window=window, bit_rate=BIT_RATE)
    return report, latency, bounds


def position_scan(time, v, instants, bounds, latency, sent, first=8, positions=clock_trim.POSITIONS):
    """Decisions of burst A's sampling instants moved by each trim position, read off the slicer.

    Position k delays every sampling clock by k/positions UI, the plan's trim step. At each
    position every instant decides the sign of the slicer input v and is paired with the sent
    bit at that time; returns, for each position, the wrong decisions and the bits from index
    first on that got two decisions or none. A position passes when all three are zero.
    """
    sent = np.asarray(sent)
    unit = bounds[1] - bounds[0]
    rows = []
    for k in range(positions):
        moved = np.asarray(instants, dtype=float) + k * unit / positions
        index = bitlib.bit_of_instant(moved, bounds, latency)
        inside = index >= first
        decided = (np.interp(moved[inside], time, v) > 0).astype(int)
        wrong = int(np.count_nonzero(decided != sent[index[inside]]))
        counts = np.bincount(index[inside] - first, minlength=sent.size - first)
        rows.append((wrong, int(np.count_nonzero(counts > 1)), int(np.count_nonzero(counts == 0))))
    return rows


def mean_sampling_phase(instants, bounds, latency, first=8):
    """Mean place of the payload's sampling instants within their bits, and its spread (bits.mean_phase)."""
    try:
        return bitlib.mean_phase(instants, bounds, latency, first)
    except bitlib.BitsError as fault:
        raise LaneError(str(fault)) from None


def centring_position(instants, bounds, latency, first=8, positions=clock_trim.POSITIONS):
    """Trim position that moves the mean sampling phase to the middle of the bit."""
    mean, _ = mean_sampling_phase(instants, bounds, latency, first)
    return int(round(((0.5 - mean) % 1.0) * positions)) % positions


def clock_path(folder, run_deck, vdd, dac_code, rail):
    """The clock-path deck: burst A alone through the lane at trim 0 and Vref code 32."""
    plan = schedule(with_burst_b=False)
    codes = {"vref_code": 32, "dac_code": dac_code, "trim": 0, "phase_sel": 0, "gate_en": 1, "odt_en": 1}
    return simulate(folder, run_deck, plan, codes, vdd, rail)


def calibrate(wave, vdd, aperture_ps):
    """Vref, trim and phase_sel from the clock-path deck's burst A, and its mean sampling phase.

    The position moves the mean sampling phase of burst A's payload, taken on the circle of the
    slicer's bit grid, to the middle of the bit. The middle of burst A's passing arc
    (position_scan) is not used, because burst A's 32 bits hold no run longer than four against
    burst B's seven, so its arc reaches further than burst B's. The scan still reports how many
    positions pass burst A and whether the chosen one does.
    """
    plan = schedule(with_burst_b=False)
    start, sent = plan["burst_a"]
    report, latency, bounds = burst_eye(wave, start, sent, vdd, aperture_ps)

    instants, _ = eye.sampling_instants(wave.time, clocks(wave), vdd)
    instants = instants + aperture_ps * 1e-12
    scan = position_scan(wave.time, slicer(wave), instants, bounds, latency, sent)
    passing = [row == (0, 0, 0) for row in scan]
    mean, _ = mean_sampling_phase(instants, bounds, latency)
    position = centring_position(instants, bounds, latency)

    # vref midway between the lowest one and the highest zero at the pad's bit centres
    centres = bounds[10:-1] + _pad_latency(wave, bounds, sent) + UI / 2
    pad = np.interp(centres, wave.time, wave["v(pad)"])
    payload = np.asarray(sent[10:])
    middle = (pad[payload == 1].min() + pad[payload == 0].max()) / 2
    vref_code = int(np.clip(round((middle / vdd - 0.5) / 0.00625), 0, 63))
    return {"position": position, "vref_code": vref_code, "latency": latency, "mean_phase": mean,
            "clock_phase_error_ui": report.overall.phase_error_ui, "passing_positions": sum(passing),
            "position_passes": int(passing[position])}


def _pad_latency(wave, bounds, sent):
    return bitlib.latency_estimate(wave.time, wave["v(pad)"] - np.median(wave["v(pad)"]), bounds, sent,
                                   bit_rate=BIT_RATE)


def clock_intervals(instants, start, stop, low=INTERVAL_LOW, high=INTERVAL_HIGH):
    """Shortest and longest interval between successive sampling instants within start to stop, in
    UI, and how many intervals fall outside low to high.

    instants are the time-sorted rising crossings of all four sampling clocks.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or not np.all(np.isfinite(instants)):
        raise LaneError("sampling instants are not a list of finite times")
    if np.any(np.diff(instants) < 0):
        raise LaneError("sampling instants are not in time order")
    if not stop > start:
        raise LaneError(f"the window {start:.4g} to {stop:.4g} s is empty")
    inside = instants[(instants >= start) & (instants <= stop)]
    if inside.size < 2:
        raise LaneError(f"{inside.size} sampling instants fall within burst B, too few for an interval")
    intervals = np.diff(inside) / UI
    outside = int(np.count_nonzero((intervals < low) | (intervals > high)))
    return float(intervals.min()), float(intervals.max()), outside


def shortest_clock_pulse(time, clock_waves, level, start, stop):
    """Shortest high or low time, in UI, of any sampling clock whose pulse begins within start to stop.

    A pulse that the window cuts at its end is measured whole, and one that has not ended when the
    record does is left out.
    """
    widths = []
    for values in clock_waves:
        edges = crossings(time, values, level)
        begins = (edges[:-1] >= start) & (edges[:-1] <= stop)
        widths.extend(np.diff(edges)[begins])
    if not widths:
        raise LaneError(f"no sampling-clock pulse begins between {start:.4g} s and {stop:.4g} s")
    return float(min(widths)) / UI


def first_correction(instants, start, bits=8):
    """Bit of burst B, counted from start (its first bit at the slicer), at which the sampling
    interval that is farthest from 1 UI within its first bits ends, and that interval in UI."""
    instants = np.asarray(instants, dtype=float)
    inside = instants[(instants >= start - UI) & (instants <= start + bits * UI)]
    if inside.size < 2:
        raise LaneError(f"{inside.size} sampling instants fall within burst B's first {bits} bits")
    intervals = np.diff(inside) / UI
    farthest = int(np.argmax(np.abs(intervals - 1.0)))
    return int(np.floor((inside[farthest + 1] - start) / UI)), float(intervals[farthest])


def burst_b_clocks(wave, plan, vdd, latency):
    """Sampling-clock intervals and the shortest clock pulse over burst B at the slicer, from its first
    bit, inside the preamble where the first correction lands, to the end of its last."""
    start, sent = plan["burst_b"]
    bounds = boundaries(start, len(sent))
    first, last = bounds[0] + latency, bounds[-1] + latency
    instants, _ = eye.sampling_instants(wave.time, clocks(wave), vdd)
    shortest, longest, outside = clock_intervals(instants, first, last)
    landing_bit, landing_interval = first_correction(instants, first)
    return {"interval_min_ui": shortest, "interval_max_ui": longest, "intervals_outside": outside,
            "first_correction_bit": landing_bit, "first_correction_interval_ui": landing_interval,
            "clock_pulse_min_ui": shortest_clock_pulse(wave.time, clocks(wave), vdd / 2, first, last)}


def burst_reading(wave, plan, vdd, latency):
    """Burst B's payload through the word aligner against the payload sent, and its first good
    bit (None where its last decision is wrong). In a plan with burst A the aligner finds burst A
    first and burst B after it."""
    start_b, sent_b = plan["burst_b"]

    # the word aligner reads from the middle of the settling run on, as deser16 stays in reset
    # until clk_rx has settled: the demultiplexer's first words hold its power-up state, which
    # can read like a preamble
    stream = bitlib.rxd_stream(wave.time, [wave[f"v(rxd{k})"] for k in range(8)], wave["v(clk_rx)"], vdd,
                               start=SETTLE * UI / 2)
    first = payload_start(stream, plan)
    payload = sent_b[8:]
    result = bitlib.compare(stream[first:first + len(payload)], payload)

    decided = bitlib.decisions(wave.time, clocks(wave), [wave[f"v(xrx.q{k})"] for k in range(4)], vdd,
                               bit_rate=BIT_RATE)
    instants = np.array([d.time for d in decided])
    index = bitlib.bit_of_instant(instants, boundaries(start_b, len(sent_b)), latency)
    good = bitlib.first_good_bit(index, np.array([d.bit for d in decided]), sent_b)
    return result, good


def measure(wave, plan, vdd, need_good_bit=True, aperture_ps=0.0):
    """Figures of burst B; with need_good_bit False a burst with no good bit gives first_good_bit None.

    The eye and phase error are taken at the decision instants, each clock crossing plus
    aperture_ps; the clock intervals and pulses at the clock crossings.
    """
    start_b, sent_b = plan["burst_b"]
    report, latency, bounds = burst_eye(wave, start_b, sent_b, vdd, aperture_ps)
    result, good = burst_reading(wave, plan, vdd, latency)
    if good is None and need_good_bit:
        raise LaneError("the last decision of burst B is wrong, so no first good bit exists")

    window = (bounds[0] + latency, bounds[-1] + latency)
    supply = np.full_like(wave.time, vdd)
    slice_energy = energy.energy_per_bit(wave.time, supply, wave["i(vslice)"], window, BIT_RATE)
    termination = energy.energy_per_bit(wave.time, supply, wave["i(vterm)"], window, BIT_RATE)
    return {
        **burst_b_clocks(wave, plan, vdd, latency),
        "errors": result.errors,
        "bits_checked": result.bits_checked,
        "first_good_bit": good,
        "phase_error_ui": report.worst_phase_error_ui,
        "eye_width_ui": report.overall.width_ui,
        "eye_left_margin_ui": report.overall.left_margin_ui,
        "eye_right_margin_ui": report.overall.right_margin_ui,
        "energy_pj_per_bit": slice_energy * 1e12,
        "termination_pj_per_bit": termination * 1e12,
    }


def ring_code(folder, run_deck, deck_text):
    figures = run_deck(deck_text("ring_freq_code.sp"), folder, "ring_freq_code")
    if "ring_code_3g5" not in figures:
        raise LaneError("the ring deck printed no ring_code_3g5")
    code = int(round(figures["ring_code_3g5"]))
    if not 0 <= code <= 1023:
        raise LaneError(f"the ring reaches 3.5 GHz at no code (ring_code_3g5 = {figures['ring_code_3g5']})")
    if not 0.2 < figures.get("ring_rail_v", 0) < 0.7:
        raise LaneError(f"the ring deck printed no usable ring_rail_v ({figures.get('ring_rail_v')})")
    return code, figures


def run(folder, run_deck, code, vdd, rail, aperture_ps, wave=None, free=False):
    """The clock-path deck's calibration at the ring deck's code, then the lane at its codes (with
    the single-burst deck where free is set); wave is the clock-path deck's record where it has run
    already."""
    if wave is None:
        wave = clock_path(folder / "clock_path", run_deck, vdd, code, rail)
    found = calibrate(wave, vdd, aperture_ps)
    codes = {"vref_code": found["vref_code"], "dac_code": code, "trim": found["position"] % 16,
             "phase_sel": found["position"] // 16}
    figures = run_at(folder, run_deck, codes, vdd, rail, aperture_ps, free=free)
    figures.update({"clock_path_phase_error_ui": found["clock_phase_error_ui"],
                    "clock_path_passing_positions": found["passing_positions"],
                    "clock_path_position_passes": found["position_passes"]})
    return figures


def free_burst(folder, run_deck, codes, vdd, rail, aperture_ps, dither=None, phase=FREE_PHASE):
    """Burst B alone after idle at an arrival phase, met by the ring that has run free since the
    record began, gate_en low until GATE_LEAD before the burst leaves the driver. A burst that the
    word aligner does not find counts every payload bit as wrong, and one whose last decision is
    wrong has its length as first good bit."""
    plan = single_burst(phase)
    start, sent = plan["burst_b"]
    wave = simulate(folder, run_deck, plan, {**codes, "odt_en": 1}, vdd, rail, dither, start - GATE_LEAD)
    report, latency, _ = burst_eye(wave, start, sent, vdd, aperture_ps)
    try:
        result, good = burst_reading(wave, plan, vdd, latency)
    except bitlib.BitsError as fault:
        print(f"note: the single-burst deck's burst was not read ({fault}), so all its payload bits count "
              f"as wrong", flush=True)
        result, good = bitlib.Comparison(len(sent) - 8, 0), None
    return {"free_errors": result.errors, "free_bits_checked": result.bits_checked,
            "free_first_good_bit": len(sent) if good is None else good,
            "free_phase_error_ui": report.worst_phase_error_ui, "free_eye_width_ui": report.overall.width_ui}


def worst_burst(aligned, free):
    """Burst B's reading after burst A (aligned_) and alone (free_), and the worse of the two as
    the lane's errors, bits checked and first good bit."""
    names = ("errors", "bits_checked", "first_good_bit")
    return {**{f"aligned_{name}": aligned[name] for name in names}, **free,
            "errors": max(aligned["errors"], free["free_errors"]),
            "bits_checked": min(aligned["bits_checked"], free["free_bits_checked"]),
            "first_good_bit": max(aligned["first_good_bit"], free["free_first_good_bit"])}


def run_at(folder, run_deck, codes, vdd, rail, aperture_ps, dither=None, free=False):
    """Burst A and burst B through the lane at fixed control codes (dac_code, vref_code, trim,
    phase_sel, and edge_vref_code where given), with the gate and termination enabled; dither,
    where given, drives the DAC's code bits with the logic's dac_code of each clk_ctrl cycle in
    place of dac_code. With free, the single-burst deck runs beside it (free_burst), and the
    lane's errors, bits checked and first good bit are the worse burst's."""
    plan = schedule()
    with ThreadPoolExecutor(1) as side:
        alone = None
        if free:
            alone = side.submit(free_burst, folder / "lane_free", run_deck, codes, vdd, rail, aperture_ps, dither)
        wave = simulate(folder / "lane", run_deck, plan, {**codes, "gate_en": 1, "odt_en": 1}, vdd, rail, dither)
        figures = measure(wave, plan, vdd, aperture_ps=aperture_ps)
        if alone is not None:
            figures.update(worst_burst(figures, alone.result()))
            figures["free_arrival_phase_ui"] = FREE_PHASE
    figures["lane_aperture_ps"] = aperture_ps
    if dither is not None:
        cycles = int(np.ceil(plan["stop"] / CONTROL_PERIOD))
        figures["lane_dither_mean_code"] = float(np.mean(dither[:cycles]))
        figures["lane_dither_span"] = int(max(dither[:cycles]) - min(dither[:cycles]))
    figures.update({name: codes[name] for name in ("dac_code", "vref_code", "trim", "phase_sel")})
    return figures
