#!/usr/bin/env python3
"""Command bench of the Macgate slice, run by signoff at one corner.

usage: macgate_bench.py blocks|demux|lane|training|lane_mismatch|dac_mismatch

signoff sets SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_CORNER, and
SPICE_USERINIT_DIR, whose start-up file loads the device models and finds the
project's files by their paths from the project root. The blocks, lane and training
benches share the ring, model and clock-path decks of their corner through bench/deck_store.py.
Figures go to stdout as name = value; everything else goes to the log files in
SIGNOFF_DIR.
"""
import functools
import json
import os
import re
import subprocess
import sys
import threading
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import dac_codes, edge_pulses, gating, lane, mismatch, sampler_offsets, training_bench  # noqa: E402
from bench import deck_store, demux_margins  # noqa: E402
from model import agreement, clock_trim, input_stage, margin, parameters as model_parameters  # noqa: E402
from model import lane as lane_model  # noqa: E402
from model.ring_frequency import RingFigureError, curve_from_figures  # noqa: E402
from model.waveform import read_wrdata  # noqa: E402

DECKS = ROOT / "bench" / "decks"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)
FAULT = re.compile(r"(?i)^\s*(error|fatal)\b|aborted|timestep too small|unable to open|undefined (parameter|node)"
                   r"|too (few|many) parameters|no such (vector|command)|cannot compute")
MAY_FAIL = re.compile(r"(?im)^\*\s*may_fail:\s*(.*)$")

# block decks in the order the blocks bench runs them
BLOCK_DECKS = [
    "pad_term_ohm.sp",
    "vref_dac_levels.sp",
    "input_stage_ac.sp",
    "input_stage_skew.sp",
    "input_stage_step.sp",
    "sampler_regen.sp",
    "ring_dac_rails.sp",
    "ring_supply.sp",
    "dram_edge.sp",
    "ring_stage_noise.sp",
    "sampler_aperture.sp",
    "edge_path_noise.sp",
]

# block decks whose figures the lane model needs besides the gating and edge decks
MODEL_DECKS = ["input_stage_ac.sp", "sampler_aperture.sp", "edge_path_noise.sp"]
TRIM_RAIL = re.compile(r"(?m)^\.param vtrim=.*$")

# signoff runs the three corners of both benches at once, beside the mismatch lane and the loop's
# benches; two runs per block bench keep the block benches about as long as the lanes
BLOCK_JOBS = 2

# the lane bench runs the model's block decks four at a time beside its clock-path deck: the
# gating deck, the two-edge deck, the edge deck, and the short decks with the trim deck; the edge
# deck is the longest, and the lane itself then runs alone
MODEL_JOBS = 4

# the four mismatch seeds run side by side, one ngspice run each
MISMATCH_JOBS = 4


class BenchError(RuntimeError):
    pass


# seconds of deck runs by how they were had: ran here, taken from the store, or waited for a lock
DECK_SECONDS = defaultdict(float)
DECK_COUNTS = defaultdict(int)
DECK_LOCK = threading.Lock()


def deck_spent(name, how, seconds):
    with DECK_LOCK:
        DECK_SECONDS[how] += seconds
        DECK_COUNTS[how] += how != "waited"
        if os.environ.get("SIGNOFF_DIR"):
            with open(Path(os.environ["SIGNOFF_DIR"]) / "deck_times.log", "a") as log:
                log.write(f"{name} {how} {seconds:.1f} s\n")


def environment():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return Path(os.environ["SIGNOFF_DIR"])


def run_deck(text, folder, name, files=None, header=None, netlist=None):
    """Run one deck in its own folder and return its figures; any ngspice fault raises.

    header and netlist replace signoff's own files, for the mismatch lane's seeded copies. A deck
    that another bench of this signoff run has already run is taken from the deck store.
    """
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    folder.mkdir(parents=True, exist_ok=True)
    for link, target in (("header.spice", header), ("cells.spice", netlist)):
        path = folder / link
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(target)
    run = functools.partial(ngspice_run, text, folder, name, files)
    return deck_store.shared_run(run, folder, name, text, files, header, netlist, BenchError,
                                 functools.partial(deck_spent, f"{folder.name}/{name}"))


def ngspice_run(text, folder, name, files):
    for file_name, content in (files or {}).items():
        (folder / file_name).write_text(content)
    deck = folder / f"{name}.sp"
    deck.write_text(text)

    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)

    allowed = set(" ".join(MAY_FAIL.findall(text)).split())
    faults = []
    for line in log.splitlines():
        if FAULT.search(line):
            failed = re.search(r"measure\s+(\w+)", line)
            if failed and failed.group(1).lower() in allowed:
                continue
            faults.append(line.strip())
    if done.returncode or faults:
        raise BenchError(f"deck {name} failed in {folder}: {(faults or [f'exit {done.returncode}'])[0]}")
    return {key: float(value) for key, value in FIGURE.findall(done.stdout)}


def trim_deck(folder, rail, deck=None):
    """The trim deck with its ring on the ring deck's rail for 3.5 GHz, in place of the deck's own
    per-corner default, so that the trim is measured where the lane runs under any wire load. deck
    replaces run_deck, for a mismatch seed's own netlist."""
    text, count = TRIM_RAIL.subn(f".param vtrim={rail:.5f}", deck_text("clock_trim_steps.sp"))
    if count != 1:
        raise BenchError(f"the trim deck holds {count} lines '.param vtrim=', not one")
    return (deck or run_deck)(text, folder / "clock_trim_steps", "clock_trim_steps")


def deck_text(file_name):
    path = DECKS / file_name
    if not path.exists():
        raise BenchError(f"deck {path.relative_to(ROOT)} is missing")
    return path.read_text()


def say(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}", flush=True)


def stage_blocks(folder):
    """Block decks, BLOCK_JOBS at a time; each ngspice runs on one thread."""
    figures = {}
    started = time.time()
    (folder / "channel").mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])

    def channel():
        done = subprocess.run([sys.executable, str(ROOT / "bench/channel_check.py"), str(folder / "channel")],
                              capture_output=True, text=True, cwd=ROOT)
        (folder / "channel.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            raise BenchError(f"channel check failed: {(done.stderr or done.stdout).strip().splitlines()[-1:]}")
        return {key: float(value) for key, value in FIGURE.findall(done.stdout)}

    def block(file_name):
        return run_deck(deck_text(file_name), folder / file_name[:-3], file_name[:-3])

    def offsets():
        if not os.environ.get("SIGNOFF_VTHSIGMA"):
            raise BenchError("no corner parameter vthsigma (SIGNOFF_VTHSIGMA unset)")
        try:
            return sampler_offsets.sampler_offsets(folder / "sampler_offsets", run_deck,
                                                   Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                                   float(os.environ["SIGNOFF_VTHSIGMA"]), vdd)
        except sampler_offsets.OffsetError as fault:
            raise BenchError(f"sampler offsets: {fault}") from None

    # the edge deck slices at the Vref that the model trains with this corner's plan values
    vref_code = model_training({})[1].vref_code

    with ThreadPoolExecutor(BLOCK_JOBS) as pool:
        ring = pool.submit(lane.ring_code, folder / "ring", run_deck, deck_text)
        jobs = ([pool.submit(channel)] + [pool.submit(block, name) for name in BLOCK_DECKS]
                + [pool.submit(offsets)])
        code, found = ring.result()
        path = pool.submit(lane.clock_path, folder / "clock_path", run_deck, vdd, code, found["ring_rail_v"])
        jobs.append(pool.submit(trim_deck, folder, found["ring_rail_v"]))
        laws = [pool.submit(job) for job in clock_path_jobs(folder, code, found, vdd, vref_code)]
        runs = pool.submit(gating.run_law, folder / "runs", run_deck, code, vdd)
        jobs.append(pool.submit(gating.ring_activity, folder / "activity", run_deck, code, vdd))
        figures.update(found)
        for job in jobs:
            figures.update(job.result())
        unmeasured = []
        for job, name in zip(laws, ("gating", "two-edge", "edge")):
            # a law that cannot be measured (events that merge) leaves its rows without a figure
            try:
                figures.update(job.result())
            except (BenchError, lane.LaneError, ValueError) as fault:
                print(f"macgate_bench: the {name} deck gave no figures: {fault}", file=sys.stderr)
                unmeasured.append(name)
        try:
            # rows only; the model takes nothing from the two-bit runs
            figures.update(runs.result())
        except (BenchError, lane.LaneError, ValueError) as fault:
            print(f"macgate_bench: the two-bit-run deck gave no figures: {fault}", file=sys.stderr)
    if figures.get("sampler_aperture_found") != 1:
        # a flip outside the search leaves the aperture on its end, which is no measurement
        print("macgate_bench: the aperture deck found no decision flip within 32 ps of the clock edge, "
              "so sampler_aperture_ps is left out", file=sys.stderr)
        for name in ("sampler_aperture_ps", "sampler_aperture_rise_ps", "sampler_aperture_fall_ps"):
            figures.pop(name, None)
    try:
        wave = path.result()
    except (BenchError, lane.LaneError, ValueError) as fault:
        print(f"macgate_bench: clock-path deck: {fault}", file=sys.stderr)
        wave = None
    if unmeasured:
        print(f"macgate_bench: the model is not run, because the {', '.join(unmeasured)} deck gave no figures",
              file=sys.stderr)
    else:
        figures.update(stage_model(figures, wave))
    figures["blocks_elapsed_s"] = time.time() - started
    return figures


def stage_demux(folder):
    """Bit order and power of the demultiplexer, then its setup and hold margins. A flip-flop that
    fails with no offset has no margin to search, which is said on stderr, and its rows get no figure."""
    figures = run_deck(deck_text("demux_margin.sp"), folder / "demux_margin", "demux_margin")
    try:
        figures.update(demux_margins.demux_margins(folder / "demux_margins", run_deck))
    except demux_margins.MarginError as fault:
        print(f"macgate_bench: demux margins not measured: {fault}", file=sys.stderr)
    return figures


def clock_path_jobs(folder, code, found, vdd, vref_code):
    """The gating, two-edge and edge decks at the ring deck's code and rail, as calls for a pool."""
    return [functools.partial(gating.gating_law, folder / "gating", run_deck, code, vdd),
            functools.partial(gating.pair_law, folder / "pairs", run_deck, code, vdd),
            functools.partial(edge_pulses.edge_pulses, folder / "edge", run_deck, code, vdd,
                              found["ring_rail_v"], vref_code)]


def corner_parameters(figures):
    """Model parameters from this corner's figures over its plan values."""
    corner = os.environ["SIGNOFF_CORNER"]
    base = model_parameters.corner_like(corner if corner in model_parameters.CORNER_LIKE else "tt")
    return replace(model_parameters.from_figures(figures, base), vdd=float(os.environ["SIGNOFF_VDD"]))


def model_training(figures):
    """Model parameters from this corner's figures over its plan values, and the trainer's result."""
    return trained(corner_parameters(figures))


def trained(parameters):
    """The parameters and the model trainer's result on them."""
    try:
        return parameters, lane_model.train(parameters)
    except clock_trim.TrainingError as fault:
        raise BenchError(f"model: {fault}") from None


def stage_model(figures, wave):
    """The lane model with this corner's block figures and the clock-path deck's latency: trained,
    then burst B at 32 arrival phases, and the timing rows from the same runs."""
    try:
        fitted = input_stage.model_figures(figures)
    except model_parameters.ParameterError as fault:
        print(f"macgate_bench: model: the input stage was not fitted: {fault}", file=sys.stderr)
        return {"model_training_passing_places": 0}
    figures = {**figures, **fitted}
    try:
        parameters, measured = matched_model(figures, wave, float(os.environ["SIGNOFF_VDD"]),
                                             figures.get("sampler_aperture_ps"))
        fitted.update(measured)
        parameters, found = trained(parameters)
    except (BenchError, lane.LaneError) as fault:
        # no model_errors_max is printed, so its row fails with the reason in the log
        print(f"macgate_bench: {fault}", file=sys.stderr)
        print(f"macgate_bench: {', '.join(margin.INPUTS)} not computed: the model found no trained setting",
              file=sys.stderr)
        return {**fitted, "model_training_passing_places": 0}
    rows, eyes = margin.sweep(parameters, found.place, found.vref_code)
    alone = lane_model.summary(lane_model.sweep(parameters, found.place, found.vref_code, single=True))
    return {**fitted, "model_training_passing_places": sum(found.places),
            "model_trained_position": found.place, "model_vref_code": found.vref_code,
            **with_free_running(lane_model.summary(rows), alone), **model_timing(figures, parameters, eyes)}


def with_free_running(aligned, alone):
    """The model's burst B rows after burst A, its rows alone after idle under model_free_, and
    the worse of the two as its errors, bits checked and first good bit."""
    return {**aligned, **{name.replace("model_", "model_free_", 1): value for name, value in alone.items()},
            "model_errors_max": max(aligned["model_errors_max"], alone["model_errors_max"]),
            "model_bits_checked": min(aligned["model_bits_checked"], alone["model_bits_checked"]),
            "model_first_good_bit_max": max(aligned["model_first_good_bit_max"], alone["model_first_good_bit_max"])}


def model_timing(figures, parameters, eyes):
    """Timing margin and sampling errors after equal bits; a figure whose block inputs or eyes are
    missing is left out with its reason on stderr."""
    wanted = []
    for name, inputs in margin.INPUTS.items():
        missing = [item for item in inputs if item not in figures]
        if missing:
            print(f"macgate_bench: {name} not computed: the blocks gave no {', '.join(missing)}", file=sys.stderr)
        else:
            wanted.append(name)
    if not wanted:
        return {}

    low = None
    if "cid64_error_ui" in wanted:
        try:
            low = margin.low_supply_eyes(parameters)
        except clock_trim.TrainingError as fault:
            print(f"macgate_bench: cid64_error_ui not computed: at {margin.CID_SUPPLY} V {fault}", file=sys.stderr)
            wanted.remove("cid64_error_ui")
    result = {}
    for name in wanted:
        try:
            result.update(margin.timing_figures(parameters, eyes, low, (name,)))
        except margin.MarginError as fault:
            print(f"macgate_bench: {name} not computed: {fault}", file=sys.stderr)
    return result


def aperture_ps(folder, deck, figures=None):
    """The samplers' decision instant after the clock crossing, from figures of the aperture deck
    where they hold one, else from a run of that deck."""
    if figures is None or "sampler_aperture_found" not in figures:
        figures = deck(deck_text("sampler_aperture.sp"), folder, "sampler_aperture")
    if figures.get("sampler_aperture_found") != 1 or "sampler_aperture_ps" not in figures:
        raise BenchError("the aperture deck found no decision flip within 32 ps of the clock edge, so the lane's "
                         "decision instants are unknown")
    return figures["sampler_aperture_ps"]


def ring_and_lane(folder, deck):
    """The ring deck for the DAC code and rail level and the aperture deck, then the clock-path deck
    and the lane, in series."""
    code, figures = lane.ring_code(folder / "ring", deck, deck_text)
    aperture = aperture_ps(folder / "aperture", deck)
    figures.update(lane.run(folder / "lane", deck, code, float(os.environ["SIGNOFF_VDD"]), figures["ring_rail_v"],
                            aperture))
    return figures


def model_inputs(folder, code, found, vdd):
    """The block decks behind the model's eye at this corner, and the fitted input stage."""
    figures = dict(found)
    vref_code = model_training({})[1].vref_code
    gating_law, pair_law, edge = clock_path_jobs(folder, code, found, vdd, vref_code)

    def short_decks():
        results = {}
        for file_name in MODEL_DECKS:
            results.update(run_deck(deck_text(file_name), folder / file_name[:-3], file_name[:-3]))
        results.update(trim_deck(folder, found["ring_rail_v"]))
        return results

    with ThreadPoolExecutor(MODEL_JOBS) as pool:
        jobs = [pool.submit(job) for job in (gating_law, pair_law, short_decks, edge)]
        for job in jobs:
            figures.update(job.result())
    try:
        figures.update(input_stage.model_figures(figures))
    except model_parameters.ParameterError as fault:
        raise BenchError(f"model: the input stage was not fitted: {fault}") from None
    return figures


def logic_calibration(folder, parameters, ring_figures, vdd, scan=False):
    """The real macgate_ctrl calibrates on the model of this corner: the FLL on the ring deck's
    curve, the trainer on the model's lane, then with scan bist_scan around the trained setting.
    Returns the run's record and its figures."""
    try:
        curve = curve_from_figures(ring_figures, vdd, supply_ppm_per_mv=0.0)
        found = training_bench.simulate(folder, os.environ["SIGNOFF_CORNER"], lane=parameters, curve=curve,
                                        scan=scan)
    except (RingFigureError, training_bench.TrainingBenchError) as fault:
        raise BenchError(f"logic calibration on the model: {fault}") from None
    return found, {"logic_cal_fail": found["cal_fail"], "logic_train_done": found["train_done"],
                   "logic_fll_code": found["fll_code"], "logic_training_reads": found["training_reads"]}


def logic_codes(folder, parameters, ring_figures, vdd):
    """The lane's codes from the logic's calibration on the model, the figures of the run, and
    the reason where it gave none."""
    found, figures = logic_calibration(folder, parameters, ring_figures, vdd)
    try:
        codes = training_bench.lane_codes(found)
    except training_bench.TrainingBenchError as fault:
        return None, figures, str(fault)
    figures.update({f"logic_{name}": value for name, value in codes.items() if name != "dither"})
    return codes, figures, None


def lane_agreement(folder, lane_figures, parameters):
    """The model at the lane's codes and burst B's arrival phase against the transistor lane."""
    try:
        wave = read_wrdata(folder / "lane" / "lane" / "lane.txt")
        return agreement.lane_agreement(wave, lane.schedule(), float(os.environ["SIGNOFF_VDD"]),
                                        parameters, int(lane_figures["trim"]),
                                        int(lane_figures["phase_sel"]), int(lane_figures["vref_code"]))
    except (ValueError, lane_model.LaneModelError) as fault:
        # no agreement figure is printed, so both rows fail with the reason in the log
        print(f"macgate_bench: model against transistors not computed: {fault}", file=sys.stderr)
        return {}


def matched_model(block_figures, wave, vdd, aperture):
    """The model of this corner with its clock-path latency set by the clock-path deck: burst A's
    mean decision phase at trim 0 is moved onto the transistors'."""
    if wave is None:
        raise BenchError("the clock-path deck gave no record")
    if aperture is None:
        raise BenchError("no sampler_aperture_ps for the decision instants")
    transistor_phase = lane.calibrate(wave, vdd, aperture)["mean_phase"]
    parameters = corner_parameters(block_figures)
    try:
        composed = lane_model.burst_a_phase(parameters)
        matched, shift_ps = lane_model.latency_matched(parameters, transistor_phase)
    except lane_model.LaneModelError as fault:
        raise BenchError(f"model: the clock-path latency was not matched: {fault}") from None
    return matched, {"clock_path_mean_phase_ui": transistor_phase, "model_composed_phase_ui": composed,
                     "model_latency_shift_ps": shift_ps}


def calibrated_model(folder):
    """The ring deck, then the model's block decks beside the clock-path deck, and the model of this
    corner whose latency the clock-path deck sets. Returns the ring deck's code, the figures so far,
    the model's parameters (None where its decks or the match failed, with the reason) and the
    clock-path deck's record and the aperture for the lane."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, figures = lane.ring_code(folder / "ring", run_deck, deck_text)
    reason, block_figures, parameters = None, None, None
    with ThreadPoolExecutor(1) as side:
        path = side.submit(lane.clock_path, folder / "lane" / "clock_path", run_deck, vdd, code, figures["ring_rail_v"])
        try:
            block_figures = model_inputs(folder / "model", code, figures, vdd)
        except (BenchError, lane.LaneError, ValueError) as fault:
            reason = str(fault)
            print(f"macgate_bench: the model's block decks failed: {fault}", file=sys.stderr)
        wave = path.result()

    aperture = aperture_ps(folder / "aperture", run_deck, block_figures)
    if block_figures is not None:
        try:
            parameters, found = matched_model(block_figures, wave, vdd, aperture)
            figures.update(found)
        except (BenchError, lane.LaneError, ValueError) as fault:
            reason = str(fault)
    return code, figures, parameters, reason, wave, aperture


def stage_lane(folder):
    """The real logic's calibration on the calibrated model, the lane at the codes that it found,
    then the model against the lane.

    Where the logic ends in cal_fail or the model's decks fail, the lane runs at the clock-path
    deck's codes instead, so that its rows still have figures, and a note says so.
    """
    started = time.time()
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, figures, parameters, reason, wave, aperture = calibrated_model(folder)
    codes = None
    if parameters is not None:
        try:
            codes, found, reason = logic_codes(folder / "training", parameters, figures, vdd)
            figures.update(found)
        except BenchError as fault:
            reason = str(fault)

    if codes is not None:
        static = {name: value for name, value in codes.items() if name != "dither"}
        figures.update(lane.run_at(folder / "lane", run_deck, static, vdd, figures["ring_rail_v"], aperture,
                                   codes["dither"], free=True))
        figures["lane_codes_from_logic"] = 1
    else:
        print(f"note: the lane runs at the clock-path deck's codes, because the real logic gave none on the "
              f"model ({reason})", flush=True)
        figures.update(lane.run(folder / "lane", run_deck, code, vdd, figures["ring_rail_v"], aperture, wave,
                                free=True))
        figures["lane_codes_from_logic"] = 0
    if parameters is not None:
        figures.update(lane_agreement(folder, figures, parameters))
    figures["lane_elapsed_s"] = time.time() - started
    return figures


def stage_training(folder):
    """The real logic's calibration and bist_scan on the same calibrated model as the lane bench's,
    and the scan against the model's eye. The model's figures are printed whatever the scan finds;
    where calibration or the scan fails, the eyescan figures are left out with the reason."""
    started = time.time()
    vdd = float(os.environ["SIGNOFF_VDD"])
    _, figures, parameters, reason, _, _ = calibrated_model(folder)
    if parameters is None:
        raise BenchError(f"no model to calibrate on: {reason}")
    found, logic = logic_calibration(folder / "training", parameters, figures, vdd, scan=True)
    figures.update(logic)
    try:
        figures.update(training_bench.figures(found, parameters))
    except training_bench.TrainingBenchError as fault:
        print(f"note: no eye scan figures: {fault}", flush=True)
    figures["training_elapsed_s"] = time.time() - started
    return figures


def seeded_deck_runner(folder, netlist, header, seed):
    """run_deck on the seed's own copies of the header and the mismatched netlist."""
    seed_folder = folder / f"seed_{seed}"
    seed_folder.mkdir(parents=True, exist_ok=True)
    (seed_folder / "seed_header.spice").write_text(mismatch.seeded_header(header, seed))
    (seed_folder / "seed_cells.spice").write_text(netlist)
    return seed_folder, functools.partial(run_deck, header=str(seed_folder / "seed_header.spice"),
                                          netlist=str(seed_folder / "seed_cells.spice"))


def over_seeds(folder, measure, what):
    """measure(seed_folder, deck) on every fixed mismatch seed side by side; the runs and their faults."""
    netlist, devices = mismatch.mismatched_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    def one(seed):
        try:
            return measure(*seeded_deck_runner(folder, netlist, header, seed))
        except (BenchError, lane.LaneError, ValueError) as fault:
            # ValueError covers the eye and bit measures, which raise it when a seed's lane has no clock,
            # and the DAC's code steps
            raise BenchError(f"{what} seed {seed}: {fault}") from None

    with ThreadPoolExecutor(MISMATCH_JOBS) as pool:
        jobs = {seed: pool.submit(one, seed) for seed in mismatch.SEEDS}
    runs, faults = {}, []
    for seed, job in jobs.items():
        try:
            runs[seed] = job.result()
        except BenchError as fault:
            faults.append(str(fault))
    return runs, faults, devices


def stage_lane_mismatch(folder):
    """ring_and_lane once for each fixed mismatch seed, side by side, and the worst seed."""
    started = time.time()
    runs, faults, devices = over_seeds(folder, ring_and_lane, "mismatch")
    figures = {"mismatch_devices": devices, "mismatch_seeds": len(runs)}
    for seed, found in runs.items():
        for name in ("errors", "bits_checked", "first_good_bit", "phase_error_ui", "eye_width_ui", "dac_code"):
            figures[f"seed_{seed}_{name}"] = found[name]
    if faults:
        # the seeds that ran stay on record in the log; the worst of them would not be the worst seed
        say(figures)
        raise BenchError("; ".join(faults))
    worst_errors = max(runs, key=lambda seed: runs[seed]["errors"])
    worst_phase = max(runs, key=lambda seed: abs(runs[seed]["phase_error_ui"]))
    figures.update({"errors": runs[worst_errors]["errors"], "errors_seed": worst_errors,
                    "bits_checked": min(found["bits_checked"] for found in runs.values()),
                    "phase_error_ui": runs[worst_phase]["phase_error_ui"], "phase_error_seed": worst_phase,
                    "lane_mismatch_elapsed_s": time.time() - started})
    return figures


def dac_on_seed(folder, deck):
    """The ring deck's code for 3.5 GHz and the DAC's steps over every code, on one seed."""
    figures = deck(deck_text("ring_freq_code.sp"), folder / "ring", "ring_freq_code")
    figures.update(dac_codes.step_figures(deck(deck_text("ring_dac_codes.sp"), folder / "codes", "ring_dac_codes")))
    for name in ("ring_code_3g5", "ring_dac_step_min_lsb", "ring_dac_step_max_lsb"):
        if name not in figures:
            raise BenchError(f"no {name} printed")
    return figures


def stage_dac_mismatch(folder):
    """The DAC's code for 3.5 GHz and its smallest and largest code step on every mismatch seed."""
    started = time.time()
    runs, faults, devices = over_seeds(folder, dac_on_seed, "DAC")
    figures = {"mismatch_devices": devices, "mismatch_seeds": len(runs)}
    for seed, found in runs.items():
        for name in ("ring_code_3g5", "ring_dac_step_min_lsb", "ring_dac_step_min_code", "ring_dac_step_max_lsb",
                     "ring_dac_full_scale_ua"):
            figures[f"seed_{seed}_{name}"] = found[name]
    if faults:
        say(figures)
        raise BenchError("; ".join(faults))
    codes = [found["ring_code_3g5"] for found in runs.values()]
    figures.update({"dac_code_3g5_min": min(codes), "dac_code_3g5_max": max(codes),
                    "dac_step_min_lsb": min(found["ring_dac_step_min_lsb"] for found in runs.values()),
                    "dac_step_max_lsb": max(found["ring_dac_step_max_lsb"] for found in runs.values()),
                    "dac_mismatch_elapsed_s": time.time() - started})
    return figures


STAGES = {"blocks": stage_blocks, "demux": stage_demux, "lane": stage_lane, "training": stage_training,
          "lane_mismatch": stage_lane_mismatch, "dac_mismatch": stage_dac_mismatch}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in STAGES:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        folder = environment()
        figures = STAGES[sys.argv[1]](folder / sys.argv[1])
    except (BenchError, lane.LaneError, mismatch.MismatchError) as fault:
        print(f"macgate_bench: {fault}", file=sys.stderr)
        return 1
    figures.update({f"decks_{how}_s": DECK_SECONDS[how] for how in ("ran", "taken", "waited")})
    figures.update({f"decks_{how}": DECK_COUNTS[how] for how in ("ran", "taken")})
    say(figures)
    (folder / f"{sys.argv[1]}_figures.json").write_text(json.dumps(figures, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
