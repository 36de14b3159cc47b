#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "macgate_ctrl"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
# the detailed router takes most of the run and uses every thread that it is given; signoff
# checks the planted faults with this flow beside two short benches
CORES = 8

# time units that OpenSTA's report_units may give, in ns
TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0}


class FlowBenchError(RuntimeError):
    pass


def run_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def stage_folder(work, kind):
    return work / kind / "asap7" / DESIGN / "base"


def read_report(path):
    if not path.is_file():
        raise FlowBenchError(f"the flow wrote no {path}")
    return path.read_text(errors="replace")


def route_violations(text, source="the DRC report"):
    """Violations in the detailed router's DRC report; an empty report holds none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        entry = line.strip()
        if not entry:
            continue
        if re.match(r"violation type: \S", entry):
            count += 1
        elif count and re.match(r"(srcs:|comment:|bbox = \()", entry):
            continue
        else:
            raise FlowBenchError(f"{source}, line {number}, does not parse: {entry[:120]!r}")
    return count


def worst_slack_ns(text, corner, delay, source="the timing report"):
    """Worst slack over the paths of a report_checks report led by report_units, in ns."""
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if len(units) != 1 or units[0] not in TIME_UNITS:
        raise FlowBenchError(f"{source} gives no single known time unit (found {units})")
    scale = TIME_UNITS[units[0]]

    # every path must be of this corner and check
    corners = re.findall(r"^Corner: (\S+)\s*$", text, re.M)
    types = re.findall(r"^Path Type: (\S+)\s*$", text, re.M)
    if set(corners) != {corner} or set(types) != {delay} or len(corners) != len(types):
        raise FlowBenchError(f"{source} should hold {delay} paths at corner {corner}, "
                             f"and holds corners {sorted(set(corners))} and path types {sorted(set(types))}")

    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        found = re.fullmatch(r"\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not found:
            raise FlowBenchError(f"{source} holds a slack line that does not parse: {line.strip()[:120]!r}")
        value = float(found.group(1))
        if (value < 0) != (found.group(2) == "VIOLATED"):
            raise FlowBenchError(f"{source} calls slack {value} {found.group(2)}")
        slacks.append(value)
    if not slacks:
        raise FlowBenchError(f"{source} holds no path")
    if len(slacks) != len(types):
        raise FlowBenchError(f"{source} holds {len(types)} paths and {len(slacks)} slacks")
    return min(slacks) * scale


def figures(work):
    """The five figures of a finished run in the flow's work folder."""
    reports = stage_folder(work, "reports")
    drc = reports / "5_route_drc.rpt"
    result = {"route_violations": route_violations(read_report(drc), str(drc))}
    for corner in CORNERS:
        for check, delay in CHECKS.items():
            path = reports / f"6_{check}_{corner}.rpt"
            result[f"{check}_slack_{corner}_ns"] = worst_slack_ns(read_report(path), corner, delay, str(path))
    return result


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowBenchError("FLOW_HOME does not point at OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise FlowBenchError(f"{tool} is not on PATH")

    # a fresh run, so that no report of an earlier one is read
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)

    # yosys-abc can hang with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    target = stage_folder(work, "logs") / "6_report.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", str(target)]
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as output:
        done = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    print(f"flow: {time.monotonic() - start:.0f} s, log in {log}", file=sys.stderr)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowBenchError(f"the flow stopped (make exit {done.returncode}), see {log}:\n" + "\n".join(tail))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the stock OpenROAD flow of macgate_ctrl and its figures")
    parser.add_argument("--reports", type=Path, help="work folder of an earlier run; the flow is not run")
    options = parser.parse_args(argv)
    try:
        if options.reports:
            work = options.reports
        else:
            work = run_folder()
            run_flow(work)
        values = figures(work)
    except FlowBenchError as fault:
        print(f"flow bench: {fault}", file=sys.stderr)
        return 1
    print(f"route_violations = {values.pop('route_violations')}")
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
