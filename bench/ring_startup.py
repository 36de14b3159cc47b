#!/usr/bin/env python3
"""The DAC and gated ring started from a supply ramp, at one corner (make startup).

usage: ring_startup.py

Run by signoff sim through bench/startup.toml, which lies outside signoff/ so that CI never runs it:
the deck takes 24 to 28 CPU minutes a corner. At each corner the ring deck gives the lock code for
3.5 GHz, then bench/decks/ring_startup.sp ramps vdd from 0 in 100 ns at that code and compares the
ring frequency 200 ns after the ramp with the operating-point start at the same code. At tt the
deck also runs on the mismatch lane's four seeds, each at its own lock code.
"""
import functools
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bench import lane, mismatch  # noqa: E402
from bench.macgate_bench import BenchError, deck_text, environment, run_deck, say  # noqa: E402

# the ramp decks of the four seeds and the corner run side by side, one ngspice run each
JOBS = 3

CODE_LINE = re.compile(r"(?m)^\.param code=.*$")


def at_code(code):
    """The start-up deck with its code set to the given one."""
    text = deck_text("ring_startup.sp")
    if not CODE_LINE.search(text):
        raise BenchError("ring_startup.sp has no .param code line")
    return CODE_LINE.sub(f".param code={code}", text, count=1)


def one(folder, deck, label):
    code, _ = lane.ring_code(folder / "ring", deck, deck_text)
    found = deck(at_code(code), folder / "ring_startup", "ring_startup")
    if "ring_startup_error_pct" not in found:
        raise BenchError("the start-up deck printed no ring_startup_error_pct")
    found["ring_startup_code"] = code
    return {f"{label}{name}": value for name, value in found.items() if name.startswith("ring_startup")}


def measure(folder):
    runs = {"": (folder / "corner", run_deck)}
    if os.environ["SIGNOFF_CORNER"] == "tt":
        netlist, _ = mismatch.mismatched_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        for seed in mismatch.SEEDS:
            seed_folder = folder / f"seed_{seed}"
            seed_folder.mkdir(parents=True, exist_ok=True)
            (seed_folder / "seed_header.spice").write_text(mismatch.seeded_header(header, seed))
            (seed_folder / "seed_cells.spice").write_text(netlist)
            runs[f"seed_{seed}_"] = (seed_folder, functools.partial(
                run_deck, header=str(seed_folder / "seed_header.spice"),
                netlist=str(seed_folder / "seed_cells.spice")))
    figures, faults = {}, []
    with ThreadPoolExecutor(JOBS) as pool:
        jobs = {label: pool.submit(one, run_folder, deck, label) for label, (run_folder, deck) in runs.items()}
        for label, job in jobs.items():
            try:
                figures.update(job.result())
            except (BenchError, lane.LaneError) as fault:
                faults.append(f"{label.rstrip('_') or 'corner'}: {fault}")
    return figures, faults


def main():
    try:
        folder = environment() / "startup"
        figures, faults = measure(folder)
    except (BenchError, mismatch.MismatchError) as fault:
        print(f"ring_startup: {fault}", file=sys.stderr)
        return 1
    say(figures)
    for fault in faults:
        print(f"ring_startup: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
