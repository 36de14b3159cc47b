import argparse
import functools
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from model import schedule as lane_schedule
from model import bits as bitlib
from model import clock_trim, edge_detector, eye, gated_ring, input_stage, pad, sampler, trace
from model.parameters import (SCALAR_FIGURES, UNIT_INTERVAL, ParameterError, corner_like,
                              read_figures)
from model.waveform import crossings, read_wrdata

STEP = 0.5e-12
SETTLING = 6e-9
ARRIVAL_PHASES = 32


class LaneModelError(RuntimeError):
    pass


def plan(phase_ui, single=False):
    """The transistor lane's schedule with burst B phase_ui after burst A's bit grid, or with single
    the single-burst schedule, burst B phase_ui off the grid of the free-running ring's start."""
    if single:
        return lane_schedule.single_burst(phase_ui)
    base = lane_schedule.schedule()
    shift = phase_ui - lane_schedule.BURST_B_PHASE
    pieces = base["pieces"][:-2] + [(start + shift, levels) for start, levels in base["pieces"][-2:]]
    start_b, sent_b = base["burst_b"]
    return {"pieces": pieces, "stop": base["stop"] + shift * UNIT_INTERVAL, "burst_a": base["burst_a"],
            "burst_b": (start_b + shift * UNIT_INTERVAL, sent_b)}


@functools.lru_cache(maxsize=8)
def front_end(parameters, phase_ui, single=False):
    """Pad voltage and the input stage's filtered copy of it, on a uniform grid."""
    schedule = plan(phase_ui, single)

    # the record runs on after the schedule so that the periodic transform settles
    count = int(round((schedule["stop"] + SETTLING) / STEP))
    count += count % 2
    time = np.arange(count) * STEP
    edges, levels = pad.transitions(schedule["pieces"])
    frequencies, spectrum = pad.deviation_spectrum(time, edges * UNIT_INTERVAL, levels, parameters)
    pad_volts = parameters.vdd + np.fft.irfft(spectrum, n=count)
    filtered = parameters.vdd + np.fft.irfft(spectrum * input_stage.response(frequencies, parameters), n=count)
    return schedule, time, pad_volts, filtered


@dataclass(frozen=True)
class Run:
    plan: dict
    time: np.ndarray
    pad: np.ndarray
    v: np.ndarray
    crossings: np.ndarray
    passed: np.ndarray
    instants: np.ndarray
    samplers: np.ndarray
    bits: np.ndarray


def simulate(parameters, phase_ui, place, vref_code, edge_vref_code=None, single=False):
    """Event simulation of the lane's schedule (with single, the single-burst schedule) at one
    arrival phase, trim place and Vref code.

    The edge path compares the pad with its own Vref, edge_vref_code, which is vref_code unless
    an eye scan moves the samplers' Vref away from the trained one.
    """
    schedule, time, pad_volts, filtered = front_end(parameters, phase_ui, single)
    v = input_stage.slicer(filtered, input_stage.vref(vref_code, parameters.vdd), parameters)
    edge_v = None
    if edge_vref_code is not None and edge_vref_code != vref_code:
        edge_v = input_stage.slicer(filtered, input_stage.vref(edge_vref_code, parameters.vdd), parameters)
    return Run(schedule, time, pad_volts, v, *recover(time, v, parameters, place, schedule["stop"], edge_v))


def recover(time, v, parameters, place, stop, edge_v=None):
    """Slicer crossings of the edge path (edge_v, else v), those that made a pulse, sampling
    instants, samplers and decisions on v."""
    found = crossings(time, v if edge_v is None else edge_v, 0.0)
    passed = edge_detector.passed(found, UNIT_INTERVAL, parameters)
    instants, samplers = gated_ring.sampling_instants(
        passed, gated_ring.law(parameters, place), parameters.sampling_interval, start=time[0], stop=stop)
    bits = sampler.decide(time, v, instants, samplers, parameters)
    return found, passed, instants, samplers, bits


def burst_b_errors(run):
    """Errors of burst B's payload in the decision stream, aligned as the word aligner does; in a
    plan with burst A the aligner finds burst A first."""
    payload = run.plan["burst_b"][1][8:]
    try:
        first_b = lane_schedule.payload_start(run.bits, run.plan)
    except bitlib.BitsError:
        return bitlib.Comparison(len(payload), 0)
    return bitlib.compare(run.bits[first_b:first_b + len(payload)], payload)


def measure(run):
    start_b, sent_b = run.plan["burst_b"]
    bounds = lane_schedule.boundaries(start_b, len(sent_b))
    latency = bitlib.latency_estimate(run.time, run.v, bounds, sent_b)
    result = burst_b_errors(run)

    index = bitlib.bit_of_instant(run.instants, bounds, latency)
    good = bitlib.first_good_bit(index, run.bits, sent_b)

    window = (bounds[8] + latency, bounds[-1] + latency)
    report = eye.measure_eye(run.time, run.v, run.instants, run.samplers, window=window)

    inside = (run.crossings >= bounds[0] + latency - UNIT_INTERVAL / 2) & (run.crossings <= bounds[-1] + latency)
    pulsed = np.isin(run.crossings[inside], run.passed)
    return {
        "errors": result.errors,
        "bits_checked": result.bits_checked,
        # a burst whose last decision is wrong has no good bit and reads as its length
        "first_good_bit": len(sent_b) if good is None else good,
        "phase_error_ui": report.worst_phase_error_ui,
        "eye_width_ui": report.overall.width_ui,
        "transitions": int(inside.sum()),
        "swallowed": int((~pulsed).sum()),
    }


def worst(values, key=lambda value: value):
    """The value with the largest key; the first of equal ones."""
    values = list(values)
    if not values:
        raise LaneModelError("no values to pick the worst of")
    return max(values, key=key)


def summary(rows):
    """Worst of each figure over the arrival phases."""
    return {
        "model_errors_max": worst(row["errors"] for row in rows),
        "model_bits_checked": -worst(-row["bits_checked"] for row in rows),
        "model_first_good_bit_max": worst(row["first_good_bit"] for row in rows),
        "model_phase_error_ui": worst((row["phase_error_ui"] for row in rows), key=abs),
        "model_eye_width_ui": -worst(-row["eye_width_ui"] for row in rows),
        "model_swallowed_max": worst(row["swallowed"] for row in rows),
    }


def sweep(parameters, place, vref_code, phases=ARRIVAL_PHASES, single=False):
    """Burst B at each arrival phase k/phases UI after burst A's bit grid, or with single alone
    after idle, k/phases UI off the grid of the free-running ring's start."""
    rows = []
    for k in range(phases):
        row = measure(simulate(parameters, k / phases, place, vref_code, single=single))
        rows.append({"phase_ui": k / phases, **row})
    return rows


def table(rows):
    head = f"{'phase_ui':>9} {'errors':>6} {'checked':>7} {'first_good':>10} {'phase_error_ui':>14} " \
           f"{'eye_width_ui':>12} {'transitions':>11} {'swallowed':>9}"
    lines = [head]
    for row in rows:
        lines.append(f"{row['phase_ui']:9.5f} {row['errors']:6d} {row['bits_checked']:7d} {row['first_good_bit']:10d} "
                     f"{row['phase_error_ui']:14.4f} {row['eye_width_ui']:12.4f} {row['transitions']:11d} "
                     f"{row['swallowed']:9d}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Training:
    place: int
    vref_code: int
    places: tuple
    codes: tuple


def burst_a_phase(parameters, place=0, vref_code=32):
    """Mean phase of the decision instants within burst A's payload bits at the slicer, on the
    circle, as the clock-path deck of the transistor lane measures it (trim 0, Vref code 32)."""
    run = simulate(parameters, lane_schedule.BURST_B_PHASE, place, vref_code)
    start, sent = run.plan["burst_a"]
    bounds = lane_schedule.boundaries(start, len(sent))
    try:
        latency = bitlib.latency_estimate(run.time, run.v, bounds, sent)
        return bitlib.mean_phase(run.instants + parameters.sampler_aperture_ps * 1e-12, bounds, latency)[0]
    except bitlib.BitsError as fault:
        raise LaneModelError(f"burst A: {fault}") from None


def latency_matched(parameters, phase, steps=2):
    """Parameters whose clock-path latency puts burst A's mean decision phase where the transistor
    clock-path deck measured it (phase, in UI of the bit at the slicer).

    The difference, taken on the circle, is added to the input stage's data delay, which moves
    every correction of the ring by the same time. The free-running ring before the first
    transition does not move with it, so the step is repeated. Returns the parameters and the
    total shift in ps.
    """
    matched, shift_ps = parameters, 0.0
    for _ in range(steps):
        residual = (phase - burst_a_phase(matched) + 0.5) % 1.0 - 0.5
        shift_ps += residual * UNIT_INTERVAL * 1e12
        matched = replace(parameters, input_stage_data_delay_ps=parameters.input_stage_data_delay_ps + shift_ps)
    return matched, shift_ps


def passing_places(parameters, vref_code, phase_ui):
    return tuple(burst_b_errors(simulate(parameters, phase_ui, place, vref_code)).errors == 0
                 for place in range(len(parameters.clock_trim_delay_ui)))


def train(parameters, phase_ui=lane_schedule.BURST_B_PHASE):
    """The trainer's search on the model: phase at nominal Vref, Vref there, then phase again.

    Each setting passes when burst B reads with no error, and the result is the middle of
    the passing arc on the circular phase axis and of the passing Vref codes.
    """
    try:
        places = passing_places(parameters, input_stage.VREF_NOMINAL_CODE, phase_ui)
        place = clock_trim.arc_midpoint(places)
        codes = tuple(burst_b_errors(simulate(parameters, phase_ui, place, code)).errors == 0
                      for code in range(input_stage.VREF_CODES))
        vref_code = clock_trim.range_midpoint(codes)
        places = passing_places(parameters, vref_code, phase_ui)
        return Training(clock_trim.arc_midpoint(places), vref_code, places, codes)
    except clock_trim.TrainingError as error:
        raise clock_trim.TrainingError(f"training found no passing setting: {error}") from None


def parameters_from(arguments):
    parameters = corner_like(arguments.corner)
    if arguments.figures:
        parameters = read_figures(arguments.figures, parameters)
    values = {}
    for item in arguments.set:
        name, _, text = item.partition("=")
        if name not in SCALAR_FIGURES:
            raise ParameterError(f"--set {item}: no scalar parameter {name}")
        try:
            values[name] = float(text)
        except ValueError:
            raise ParameterError(f"--set {item}: '{text}' is not a number") from None
    return replace(parameters, **values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.lane",
                                     description="Behavioural lane: burst B at 32 arrival phases after training.")
    parser.add_argument("--corner", default="tt", help="corner-like set of plan values: tt, ss or ff")
    parser.add_argument("--figures", metavar="JSON", help="block figures that replace the set's values")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="one parameter")
    parser.add_argument("--position", type=int, help="phase place 16 x phase_sel + trim, instead of training")
    parser.add_argument("--vref-code", type=int, help="Vref code, with --position")
    parser.add_argument("--table", metavar="PATH", help="per-phase table (default stderr)")
    parser.add_argument("--trace", metavar="PNG", help="phase trace of burst B")
    parser.add_argument("--lane-wave", metavar="WRDATA", help="transistor lane waveform for the trace")
    arguments = parser.parse_args(argv)

    try:
        parameters = parameters_from(arguments)
        wave = read_wrdata(arguments.lane_wave) if arguments.lane_wave else None
        figures = {}
        if arguments.position is None:
            found = train(parameters)
            place, vref_code = found.place, found.vref_code
            figures["model_training_passing_places"] = sum(found.places)
            figures["model_trained_position"] = place
        else:
            place = arguments.position
            if not 0 <= place < len(parameters.clock_trim_delay_ui):
                raise LaneModelError(f"--position {place} is outside 0 to {len(parameters.clock_trim_delay_ui) - 1}")
            vref_code = input_stage.VREF_NOMINAL_CODE if arguments.vref_code is None else arguments.vref_code
            figures["model_position"] = place
        rows = sweep(parameters, place, vref_code)

        trim, phase_sel = clock_trim.codes(place)
        figures.update({"model_trim": trim, "model_phase_sel": phase_sel, "model_vref_code": vref_code,
                        "model_arrival_phases": len(rows), **summary(rows)})
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
        if arguments.table:
            Path(arguments.table).write_text(table(rows))
        else:
            sys.stderr.write(table(rows))

        if arguments.trace:
            run = simulate(parameters, lane_schedule.BURST_B_PHASE, place, vref_code)
            series = [("model", trace.model_series(run))]
            if wave is not None:
                series.append(("transistors", trace.lane_series(wave, parameters.vdd)))
            trace.plot(arguments.trace, series)
    except (ParameterError, clock_trim.TrainingError, LaneModelError, ValueError, ImportError) as error:
        print(f"model.lane: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
