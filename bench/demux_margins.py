"""Setup and hold margins of the demultiplexer's retiming and bank flip-flops, found by bisection."""

import math
import os
import resource
import sys
from pathlib import Path

UI = 71.43e-12
RESOLUTION = 0.01

# q_k leaves its sampler tq after its own ring phase, the sampler's clock-to-q in the lane, and
# that is the nominal arrival at the retiming flip-flops. The banks' nominal data are the bits
# retimed from it, against clkdiv 3 ps behind clk0 where the clock trim places it. Offsets are
# data against clock in UI, so a bank offset moves clkdiv the other way.
TQ = 25e-12
CLKDIV_LAG = 3e-12

# q2's first edge moves up to 4 UI early in the hold trials, which leaves it 32 ps after time zero
T0 = 150e-12
EDGE = 8e-12

# the lane deck's step ceiling, which moves the demux's crossings by 0.12 ps at most against 1 ps
STEP_MAX = 2e-12

# pattern position i reaches the banks on clk_rx edge i + 1, from slot i of q0 and q1 and from
# slot i - 1 of q2 and q3, which clk1 retimes
SLOT_LAG = {0: 0, 1: 0, 2: 1, 3: 1}

# one deck holds every search. The retiming hold trials move the edges after positions 0 and 1
# early and the setup trials the edges into 13 and 14 late; the banks run with clkdiv early on
# clk_rx edges 3 to 7 and late on 8 to 12. Every flip-flop sees a rising and a falling bit in each
# part, and no bank capture is judged on a bit whose retiming is under test.
PATTERNS = {0: "010110101001010", 1: "101001010110101", 2: "010110110110101", 3: "101001001001010"}
HOLD_POSITIONS = (0, 1)
SETUP_POSITIONS = (13, 14)
BANK_SETUP_EDGES = range(3, 8)
BANK_HOLD_EDGES = range(8, 13)
FIRST_CLKDIV = 2
LAST_CLKDIV = 14
STOP = 61.0

# the q whose bit each rxd carries: rxd0 to rxd3 from bank A on falling clk_rx (odd edges), rxd4
# to rxd7 from bank B on rising clk_rx
RXD_SOURCE = (2, 3, 0, 1, 2, 3, 0, 1)

# a read counts only as a full level, within a quarter of the supply from its rail
FULL_LEVEL = 0.25

# far ends of the brackets in UI; 2.56 halves to 0.01 in eight rounds
RETIME_SPAN = 4.0
BANK_SPAN = 2.56
EDGES = [f"ret{k}_{side}" for k in range(4) for side in ("setup", "hold")] + ["bank_setup", "bank_hold"]

BENCH = """.param ui={ui}p tper={{4*ui}} t0={t0}p tr={edge}p rclk={{400*rfactor}} rq={{2k*rfactor}}

Vbench vddb 0 {{vdd}}
Vdemux vddd 0 {{vdd}}

* controller flip-flop input and clock buffer as loads
.subckt bench_load in vdd vss nfin=1
Np out in vdd vdd pmos_lvt l=20n nfin={{nfin}}
Nn out in vss vss nmos_lvt l=20n nfin={{nfin}}
Cw_in in vss {{1f*cfactor}}
Cw_out out vss {{wirecap*cfactor}}
.ends bench_load

* ring phases
Vck0 cksrc0 0 pulse(0 {{vdd}} {{t0+0*ui}} {{tr}} {{tr}} {{tper/2-tr}} {{tper}})
Rck0 cksrc0 clk0 {{rclk}}
Vck1 cksrc1 0 pulse(0 {{vdd}} {{t0+1*ui}} {{tr}} {{tr}} {{tper/2-tr}} {{tper}})
Rck1 cksrc1 clk1 {{rclk}}
Vck2 cksrc2 0 pulse(0 {{vdd}} {{t0+2*ui}} {{tr}} {{tr}} {{tper/2-tr}} {{tper}})
Rck2 cksrc2 clk2 {{rclk}}
Vck3 cksrc3 0 pulse(0 {{vdd}} {{t0+3*ui}} {{tr}} {{tr}} {{tper/2-tr}} {{tper}})
Rck3 cksrc3 clk3 {{rclk}}
Rckd cksrcd clkdiv {{rclk}}
Rq0 qsrc0 q0 {{rq}}
Rq1 qsrc1 q1 {{rq}}
Rq2 qsrc2 q2 {{rq}}
Rq3 qsrc3 q3 {{rq}}

Xdut q0 q1 q2 q3 clk0 clk1 clk2 clk3 clkdiv rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 clk_rx vddd 0 demux
Xload0 rxd0 vddb 0 bench_load nfin=1
Xload1 rxd1 vddb 0 bench_load nfin=1
Xload2 rxd2 vddb 0 bench_load nfin=1
Xload3 rxd3 vddb 0 bench_load nfin=1
Xload4 rxd4 vddb 0 bench_load nfin=1
Xload5 rxd5 vddb 0 bench_load nfin=1
Xload6 rxd6 vddb 0 bench_load nfin=1
Xload7 rxd7 vddb 0 bench_load nfin=1
Xloadclk clk_rx vddb 0 bench_load nfin=4

* divider start state, clk_rx rises on the first clkdiv edge
.ic v(xdut.xdiv.s1)={{vdd}}
"""


class MarginError(RuntimeError):
    pass


def find_edges(trial, brackets, resolution=RESOLUTION):
    """The failing point of every edge to within resolution, all edges bisected in the same trials.

    brackets maps each edge to its (passing, failing) offsets. trial(offsets) takes an offset for
    every edge and returns, for every edge, True where it passed and False where it failed.
    Returns the failing points and the number of trials.
    """
    passing = {edge: float(bracket[0]) for edge, bracket in brackets.items()}
    failing = {edge: float(bracket[1]) for edge, bracket in brackets.items()}
    for edge in brackets:
        if not (math.isfinite(passing[edge]) and math.isfinite(failing[edge])) or passing[edge] == failing[edge]:
            raise MarginError(f"{edge}: start bracket [{passing[edge]}, {failing[edge]}] is empty")
    if not resolution > 0:
        raise MarginError(f"resolution {resolution} is not positive")

    def judged(offsets):
        verdicts = trial(dict(offsets))
        for edge, offset in offsets.items():
            verdict = verdicts.get(edge) if isinstance(verdicts, dict) else None
            if not isinstance(verdict, bool):
                raise MarginError(f"{edge}: the trial at {offset:+.4f} cannot be judged ({verdict!r})")
        return verdicts

    verdicts = judged(passing)
    for edge, offset in passing.items():
        if not verdicts[edge]:
            raise MarginError(f"{edge}: fails at the passing end {offset:+.4f} of its start bracket")
    verdicts = judged(failing)
    for edge, offset in failing.items():
        if verdicts[edge]:
            raise MarginError(f"{edge}: passes at {offset:+.4f}, so its start bracket "
                              f"[{passing[edge]:+.4f}, {offset:+.4f}] holds no failure")
    trials = 2

    while True:
        searching = [edge for edge in brackets if abs(failing[edge] - passing[edge]) > resolution * (1 + 1e-9)]
        if not searching:
            return failing, trials
        offsets = {edge: (passing[edge] + failing[edge]) / 2 if edge in searching else passing[edge]
                   for edge in brackets}
        verdicts = judged(offsets)
        trials += 1
        for edge in brackets:
            if edge not in searching:
                # an edge already found sits at its last pass, so a failure there means the edges
                # of one deck disturb each other or the deck does not repeat
                if not verdicts[edge]:
                    raise MarginError(f"{edge}: failed at {passing[edge]:+.4f} after passing there")
            elif verdicts[edge]:
                passing[edge] = offsets[edge]
            else:
                failing[edge] = offsets[edge]


def clkdiv_shift(edge, offsets):
    """Shift of clkdiv edge n in UI: early by the bank setup offset, then late by the hold one."""
    return -offsets["bank_setup"] if edge < BANK_HOLD_EDGES[0] else -offsets["bank_hold"]


def q_points(k, offsets):
    pattern = [int(bit) for bit in PATTERNS[k]]
    points = [(0.0, pattern[0])]
    for position in range(1, len(pattern)):
        if pattern[position] == pattern[position - 1]:
            continue
        shift = 0.0
        if position - 1 in HOLD_POSITIONS:
            shift = offsets[f"ret{k}_hold"]
        elif position in SETUP_POSITIONS:
            shift = offsets[f"ret{k}_setup"]
        start = T0 + (4 * (position - SLOT_LAG[k]) + k + shift) * UI + TQ
        points += [(start, pattern[position - 1]), (start + EDGE, pattern[position])]
    return points


def clkdiv_points(offsets):
    points = [(0.0, 0)]
    for edge in range(FIRST_CLKDIV, LAST_CLKDIV + 1):
        rise = T0 + CLKDIV_LAG + (4 * edge + clkdiv_shift(edge, offsets)) * UI
        points += [(rise, 0), (rise + EDGE, 1), (rise + 2 * UI, 1), (rise + 2 * UI + EDGE, 0)]
    return points


def pwl_card(name, node, points):
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MarginError(f"source {name}: its edges overlap at these offsets")
    pairs = "\n".join(f"+ {time * 1e12:.4f}p {'{vdd}' if level else '0'}" for time, level in points)
    return f"{name} {node} 0 pwl(\n{pairs}\n+ )\n"


def retime_read_time(position):
    """Where the banks sample the retimed bit of a pattern position, about 0.5 UI after clk0."""
    return T0 + (4 * (position + 1) + 0.5) * UI


def bank_read_time(edge, offsets):
    """Half a UI before the rising clk_rx edge where the controller samples the word."""
    rising = edge + 1 if edge % 2 else edge
    return T0 + (4 * (rising + 2) + clkdiv_shift(rising + 2, offsets)) * UI


def reads(offsets):
    """Every read of a trial: name, node, time and the level it should hold."""
    found = []
    for k in range(4):
        for position in HOLD_POSITIONS + SETUP_POSITIONS:
            found.append((f"r{k}_at{position}", f"xdut.r{k}", retime_read_time(position),
                          int(PATTERNS[k][position])))
    for edge in list(BANK_SETUP_EDGES) + list(BANK_HOLD_EDGES):
        for bit in range(4) if edge % 2 else range(4, 8):
            found.append((f"rxd{bit}_edge{edge}", f"rxd{bit}", bank_read_time(edge, offsets),
                          int(PATTERNS[RXD_SOURCE[bit]][edge - 1])))
    return found


def trial_deck(offsets):
    sources = [pwl_card(f"Vq{k}", f"qsrc{k}", q_points(k, offsets)) for k in range(4)]
    sources.append(pwl_card("Vckd", "cksrcd", clkdiv_points(offsets)))
    measures = [f".meas tran {name} find v({node}) at={time * 1e12:.4f}p" for name, node, time, _ in reads(offsets)]
    measures.append(".meas tran rail param='vdd'")
    return ("demux setup and hold trial\n.include header.spice\n.include cells.spice\n"
            "* KLU sparse solver\n.option klu\n\n"
            + BENCH.format(ui=UI * 1e12, t0=T0 * 1e12, edge=EDGE * 1e12)
            + "\n* sampler outputs and clkdiv at this trial's offsets\n" + "".join(sources)
            + "\n" + "\n".join(measures)
            + f"\n\n.tran 1p {(T0 + STOP * UI) * 1e12:.4f}p 0 {STEP_MAX * 1e12:g}p\n.end\n")


def verdicts(figures, offsets):
    """Pass or fail of every edge from a trial's figures; a read that is missing or no number raises."""
    rail = figures.get("rail")
    if not isinstance(rail, float) or not math.isfinite(rail) or rail <= 0:
        raise MarginError(f"trial deck printed no supply level ({rail!r})")
    good = {}
    for name, _, _, level in reads(offsets):
        value = figures.get(name)
        if not isinstance(value, float) or not math.isfinite(value):
            raise MarginError(f"trial deck printed no {name} ({value!r})")
        good[name] = value > (1 - FULL_LEVEL) * rail if level else value < FULL_LEVEL * rail

    found = {}
    for k in range(4):
        found[f"ret{k}_hold"] = all(good[f"r{k}_at{position}"] for position in HOLD_POSITIONS)
        found[f"ret{k}_setup"] = all(good[f"r{k}_at{position}"] for position in SETUP_POSITIONS)
    for side, edges in (("setup", BANK_SETUP_EDGES), ("hold", BANK_HOLD_EDGES)):
        found[f"bank_{side}"] = all(good[name] for name in good
                                    if name.startswith("rxd") and int(name.split("edge")[1]) in edges)
    return found


def demux_margins(folder, run_deck):
    """Setup and hold margins in UI of each retiming flip-flop, of the banks, and the worst of each.

    The search runs eleven decks of 63 UI in series: zero offsets, the far ends of the brackets,
    then nine rounds of bisection. That is about 150 CPU seconds at each corner.
    """
    brackets = {edge: (0.0, (RETIME_SPAN if edge.startswith("ret") else BANK_SPAN)
                       * (1 if edge.endswith("setup") else -1)) for edge in EDGES}
    count = 0

    def trial(offsets):
        nonlocal count
        figures = run_deck(trial_deck(offsets), folder / f"trial{count:02d}", "demux_trial")
        count += 1
        return verdicts(figures, offsets)

    failing, trials = find_edges(trial, brackets)
    figures = {}
    for edge in EDGES:
        name = edge.replace("ret", "retime") if edge.startswith("ret") else edge
        figures[f"demux_{name}_ui"] = round(abs(failing[edge]), 2)
    for side in ("setup", "hold"):
        figures[f"demux_retime_{side}_ui"] = min(figures[f"demux_retime{k}_{side}_ui"] for k in range(4))
        figures[f"demux_{side}_margin_ui"] = min(figures[f"demux_retime_{side}_ui"], figures[f"demux_bank_{side}_ui"])
    figures["demux_margin_trials"] = trials
    return figures


def main():
    """Run the search by hand in a folder that tools/devrun.py prepared for a corner."""
    if len(sys.argv) != 2:
        sys.exit("usage: demux_margins.py FOLDER (with header.spice, cells.spice and .spiceinit from tools/devrun.py)")
    folder = Path(sys.argv[1]).resolve()
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
    from bench.macgate_bench import run_deck

    os.environ["SPICE_USERINIT_DIR"] = str(folder)

    def runner(text, trial_folder, name):
        return run_deck(text, trial_folder, name, header=folder / "header.spice", netlist=folder / "cells.spice")

    figures = demux_margins(folder / "demux_margins", runner)
    spent = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {spent.ru_utime + spent.ru_stime:.1f}")


if __name__ == "__main__":
    main()
