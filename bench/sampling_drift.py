#!/usr/bin/env python3
"""Drift of the trained sampling point with the die's temperature and supply, at one corner.

usage: sampling_drift.py

Run by signoff sim through bench/drift.toml, which lies outside signoff/ so that CI never runs it.
"""
import functools
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import lane  # noqa: E402
from bench.macgate_bench import BenchError, deck_text, environment, run_deck, say  # noqa: E402
from model import eye  # noqa: E402

# conditions that each corner's trained codes are held at, as (label, temperature, supply);
# None keeps the corner's own value
CONDITIONS = {
    "tt": [("at_105c", 105.0, None), ("at_0v665", None, 0.665), ("at_105c_0v665", 105.0, 0.665)],
    "ff": [("at_105c", 105.0, None), ("at_0v700", None, 0.70), ("at_105c_0v700", 105.0, 0.70)],
    "ss": [("at_0c", 0.0, None), ("at_0v700", None, 0.70), ("at_0c_0v700", 0.0, 0.70)],
}

# a mean phasor shorter than this means the instants spread over the bit and have no mean place
MIN_CONCENTRATION = 0.5

JOBS = 2


class DriftError(RuntimeError):
    pass


def wrapped(value):
    """A phase in UI folded onto [-0.5, 0.5)."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriftError(f"phase {value!r} is not a finite number")
    return (value + 0.5) % 1.0 - 0.5


def offset_from_centre(mean_phase):
    """Mean sampling phase within the slicer's bit (0 to 1) against the bit's middle, late positive."""
    return wrapped(mean_phase - 0.5)


def circular_shift(trained, moved):
    """Shift from the trained phase to the moved one on the circular axis, in [-0.5, 0.5) UI."""
    return wrapped(wrapped(moved) - wrapped(trained))


def drift_figures(phases):
    """Each condition's figures, its shift from the trained one, and the largest shift by magnitude."""
    if "trained" not in phases or len(phases) < 2:
        raise DriftError("the drift needs the trained condition and at least one other")
    figures, shifts = {}, {}
    for label, result in phases.items():
        for name, value in result.items():
            figures[f"{label}_{name}"] = value
        if label != "trained":
            shifts[label] = circular_shift(phases["trained"]["phase_ui"], result["phase_ui"])
            figures[f"{label}_shift_ui"] = shifts[label]
            figures[f"{label}_eye_shift_ui"] = (result["eye_phase_error_ui"]
                                                - phases["trained"]["eye_phase_error_ui"])
    worst = max(shifts, key=lambda label: abs(shifts[label]))
    figures["drift_max_ui"] = abs(shifts[worst])
    return figures


def condition_header(text, temp, vdd):
    """signoff's header with its temperature and supply replaced."""
    text, temps = re.subn(r"(?m)^\.temp\s+\S+[ \t]*$", f".temp {temp:g}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+[ \t]*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise DriftError(f"the header holds {temps} .temp and {supplies} .param vdd lines, not one of each")
    return text


def burst_a_phase(folder, deck, codes, vdd, rail):
    """The clock-path deck at the given codes, and burst A's mean sampling phase against eye centre."""
    plan = lane.schedule(with_burst_b=False)
    wave = lane.simulate(folder, deck, plan, codes, vdd, rail)
    start, sent = plan["burst_a"]
    report, latency, bounds = lane.burst_eye(wave, start, sent, vdd)
    instants, _ = eye.sampling_instants(wave.time, lane.clocks(wave), vdd)
    mean, concentration = lane.mean_sampling_phase(instants, bounds, latency)
    if concentration < MIN_CONCENTRATION:
        raise DriftError(f"burst A's sampling instants in {folder} spread over the bit "
                         f"(mean phasor {concentration:.3f}), so they have no mean phase")
    return {"phase_ui": offset_from_centre(mean), "concentration": concentration,
            "eye_phase_error_ui": report.overall.phase_error_ui, "eye_width_ui": report.overall.width_ui,
            "slicer_latency_ps": latency * 1e12}


def conditions(corner, temp, vdd):
    if corner not in CONDITIONS:
        raise DriftError(f"no drift conditions for corner {corner}")
    found = [("trained", temp, vdd)]
    for label, new_temp, new_vdd in CONDITIONS[corner]:
        found.append((label, temp if new_temp is None else new_temp, vdd if new_vdd is None else new_vdd))
    return found


def measure(folder):
    corner = os.environ["SIGNOFF_CORNER"]
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # one header and deck runner for each condition
    runners = {}
    for label, new_temp, new_vdd in conditions(corner, temp, vdd):
        path = folder / "headers" / f"{label}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(condition_header(header, new_temp, new_vdd))
        runners[label] = (new_temp, new_vdd, functools.partial(run_deck, header=str(path)))

    figures = {}
    with ThreadPoolExecutor(JOBS) as pool:
        # dac code for 3.5 ghz at every condition, as the frequency loop would retune it
        rings = {label: pool.submit(lane.ring_code, folder / label / "ring", deck, deck_text)
                 for label, (_, _, deck) in runners.items()}
        code, ring = rings["trained"].result()

        # training at the corner's own condition
        found = pool.submit(lane.calibrate, folder / "trained" / "calibration", runners["trained"][2], vdd,
                            code, ring["ring_rail_v"]).result()
        held = {"vref_code": found["vref_code"], "trim": found["position"] % 16,
                "phase_sel": found["position"] // 16, "gate_en": 1, "odt_en": 1}
        figures.update({"trained_position": found["position"], "trained_vref_code": found["vref_code"],
                        "trained_position_passes": found["position_passes"]})

        # burst A again at the held codes, at each condition
        runs, faults = {}, {}
        for label, (_, new_vdd, deck) in runners.items():
            try:
                code, ring = rings[label].result()
            except (BenchError, lane.LaneError) as fault:
                faults[label] = f"ring deck: {fault}"
                continue
            figures[f"{label}_dac_code"] = code
            figures[f"{label}_ring_rail_v"] = ring["ring_rail_v"]
            runs[label] = pool.submit(burst_a_phase, folder / label / "clock_path", deck,
                                      {**held, "dac_code": code}, new_vdd, ring["ring_rail_v"])
        phases = {}
        for label, job in runs.items():
            try:
                phases[label] = job.result()
            except (BenchError, lane.LaneError, DriftError, ValueError) as fault:
                faults[label] = f"clock-path deck: {fault}"

    # a condition that failed leaves the others on record, and the run still fails
    if "trained" in phases and len(phases) > 1:
        figures.update(drift_figures(phases))
    elif "trained" in phases:
        figures.update({f"trained_{name}": value for name, value in phases["trained"].items()})
    held_at = {label: {"temp": new_temp, "vdd": new_vdd} for label, (new_temp, new_vdd, _) in runners.items()}
    return figures, faults, held_at


def main():
    if len(sys.argv) != 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        folder = environment() / "drift"
        figures, faults, held_at = measure(folder)
    except (BenchError, lane.LaneError, DriftError, ValueError) as fault:
        # ValueError covers the eye and bit measures, which raise it on a waveform with no clock or crossing
        print(f"sampling_drift: {fault}", file=sys.stderr)
        return 1
    say(figures)
    (folder / "drift_figures.json").write_text(json.dumps({"conditions": held_at, "figures": figures, "faults": faults},
                                                                    indent=1))
    for label, fault in faults.items():
        print(f"sampling_drift: {label}: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
