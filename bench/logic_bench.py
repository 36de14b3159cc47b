#!/usr/bin/env python3
"""Command bench of macgate_ctrl, run by signoff once (no corner bears on the logic).

usage: logic_bench.py

The cocotb cases in bench/logic/cases.py close the FLL and the trainer around the model's ring
and lane in Icarus; bench/logic/reset_tb.sv holds every output of macgate_ctrl to known values
under reset and after release. Figures go to stdout as name = value, the logs to SIGNOFF_DIR
(build/logic when run by hand).
"""
import ast
import logging
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

RTL = sorted((ROOT / "rtl").glob("*.sv"))
LOGIC = ROOT / "bench" / "logic"
CLOCKS = ROOT / "bench" / "fll_tb" / "bench_clocks.sv"

# one Icarus run per case, four at a time: signoff runs this bench beside the flow, alone with the
# flow and the demultiplexer while it checks the planted faults
CASE_JOBS = 4

# cases that fail on the present design, kept in with their reason
LISTED_MISSES = {
    "retrain_of_a_narrow_eye":
        "the edge windows need an eye of 7 positions or more to find a move of 3, so this eye falls back to the whole search",
}


class LogicBenchError(RuntimeError):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def reset_test(folder, sources=RTL):
    """Icarus on reset_tb: the count of output bits that are not 0 or 1."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise LogicBenchError(f"{tool} is not on PATH")
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                            *map(str, sources), str(LOGIC / "reset_tb.sv")], capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        raise LogicBenchError(f"iverilog failed on the reset test: {(build.stderr or build.stdout).strip()[:300]}")

    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / "reset.log").write_text(log)
    figures = {name: int(value) for name, value in re.findall(r"^(reset_\w+) = (\d+)$", log, re.M)}
    if done.returncode or set(figures) != {"reset_checks", "reset_unknowns"}:
        raise LogicBenchError(f"the reset test did not finish (exit {done.returncode}), see {folder / 'reset.log'}")
    if figures["reset_checks"] == 0:
        raise LogicBenchError("the reset test checked nothing")
    return figures


def case_results(results_file):
    """Name and outcome of every case in a cocotb results file; a missing or empty file fails."""
    if not results_file.is_file():
        raise LogicBenchError(f"cocotb wrote no {results_file}")
    try:
        tree = ElementTree.parse(results_file)
    except ElementTree.ParseError as fault:
        raise LogicBenchError(f"{results_file} is not readable XML ({fault})") from None
    outcomes = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicBenchError(f"{results_file} holds a case with no name")
        outcomes[name] = case.find("failure") is None and case.find("error") is None
    if not outcomes:
        raise LogicBenchError(f"{results_file} holds no case")
    return outcomes


def case_names(module=LOGIC / "cases.py"):
    """The cocotb cases of the module, in file order."""
    tree = ast.parse(module.read_text())
    names = [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
             and any(ast.unparse(decorator).startswith("cocotb.test") for decorator in node.decorator_list)]
    if not names:
        raise LogicBenchError(f"{module} holds no cocotb case")
    return names


def built_runner(build_dir, log, always):
    """An Icarus runner on the bench's build; with always false, an up-to-date build is kept."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    if not always:
        # each case's runner finds the build up to date, and would say so once a case
        runner.log.setLevel(logging.ERROR)
    try:
        runner.build(sources=[*RTL, CLOCKS, LOGIC / "macgate_tb.sv"], hdl_toplevel="macgate_tb", build_dir=build_dir,
                     always=always, log_file=log)
    except (SystemExit, RuntimeError, OSError) as fault:
        raise LogicBenchError(f"the cocotb bench was not built ({fault}), see {log}") from None
    return runner


def cocotb_cases(folder):
    """Build the bench once, then each case in its own Icarus run, CASE_JOBS at a time; a case's log
    and results are in cases/NAME."""
    if not shutil.which("iverilog"):
        raise LogicBenchError("iverilog is not on PATH")
    build_dir = folder / "cases_build"
    built_runner(build_dir, folder / "cases_build.log", always=True)

    def one(name):
        case_dir = folder / "cases" / name
        case_dir.mkdir(parents=True, exist_ok=True)
        runner = built_runner(build_dir, case_dir / "build.log", always=False)
        log = case_dir / "case.log"
        try:
            results = runner.test(test_module="bench.logic.cases", hdl_toplevel="macgate_tb", testcase=name,
                                  build_dir=build_dir, test_dir=case_dir, results_xml=str(case_dir / "results.xml"),
                                  seed=1, log_file=log, extra_env={"PYTHONPATH": str(ROOT)})
        except (SystemExit, RuntimeError, OSError) as fault:
            raise LogicBenchError(f"case {name} did not run ({fault}), see {log}") from None
        found = case_results(Path(results))
        if set(found) != {name}:
            raise LogicBenchError(f"the run of case {name} reported {', '.join(sorted(found))}, see {log}")
        return found

    with ThreadPoolExecutor(CASE_JOBS) as pool:
        runs = [pool.submit(one, name) for name in case_names()]
    outcomes = {}
    for run in runs:
        outcomes.update(run.result())
    return outcomes


def figures_of(outcomes, reset):
    unknown = sorted(set(LISTED_MISSES) - set(outcomes))
    if unknown:
        raise LogicBenchError(f"listed misses with no case: {', '.join(unknown)}")
    failed = [name for name, passed in outcomes.items() if not passed and name not in LISTED_MISSES]
    missed = [name for name, passed in outcomes.items() if not passed and name in LISTED_MISSES]
    figures = {"failures": len(failed), "cases": len(outcomes), "listed_misses": len(missed), **reset}
    for name, passed in outcomes.items():
        figures[f"case_{name}"] = int(passed)
    return figures, failed, missed


def main():
    started = time.time()
    folder = run_folder()
    try:
        reset = reset_test(folder)
        outcomes = cocotb_cases(folder)
        figures, failed, missed = figures_of(outcomes, reset)
    except LogicBenchError as fault:
        print(f"logic_bench: {fault}", file=sys.stderr)
        return 1
    for name in failed:
        print(f"logic_bench: case {name} failed, see {folder / 'cases' / name / 'case.log'}", file=sys.stderr)
    for name in missed:
        print(f"logic_bench: listed miss {name}: {LISTED_MISSES[name]}", file=sys.stderr)
    figures["logic_elapsed_s"] = round(time.time() - started, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
