#!/usr/bin/env python3
"""Run one ngspice deck at a locked corner outside signoff, for block design.

The run folder gets header.spice and cells.spice as signoff writes them for a
command bench, so a deck that includes those two names runs unchanged in both.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["pad_term", "vref_dac", "input_stage", "edge_select", "edge_detector", "gated_ring",
          "ring_dac", "clock_trim", "sampler", "demux"]


def corner(name):
    limits = tomllib.loads((ROOT / "signoff/macgate.limits.toml").read_text())
    for entry in limits["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"devrun: no corner {name} in signoff/macgate.limits.toml")


def header(entry, temp=None, vdd=None, params=()):
    pdk = os.environ["PDK_ROOT"]
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             ".option seed=1",
             f".temp {entry['temp'] if temp is None else temp}",
             f".param vdd={entry['vdd'] if vdd is None else vdd}"]
    values = dict(entry.get("params", {}))
    values.update(params)
    lines += [f".param {key}={value}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def prepare(folder, name, temp=None, vdd=None, params=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner(name), temp, vdd, params))
    parts = [(ROOT / "spice" / f"{leaf}.sp") for leaf in LEAVES]
    (folder / "cells.spice").write_text("".join(p.read_text() for p in parts if p.exists()))
    pdk = os.environ["PDK_ROOT"]
    (folder / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n"
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("deck")
    parser.add_argument("--dir", help="run folder (default build/dev/DECK-CORNER)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, overrides a corner parameter")
    args = parser.parse_args()
    deck = Path(args.deck).resolve()
    folder = Path(args.dir) if args.dir else ROOT / "build/dev" / f"{deck.stem}-{args.corner}"
    params = [item.split("=", 1) for item in args.param]
    prepare(folder, args.corner, args.temp, args.vdd, params)
    shutil.copy(deck, folder / deck.name)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), MACGATE_ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"(?i)^\s*error|aborted|timestep too small|unable to open|undefined", line)]
    for line in (done.stdout).splitlines():
        if re.match(r"^\s*\w+\s*=\s*[-+0-9.eE]+", line):
            print(line.strip())
    if bad or done.returncode:
        print("\n".join(bad[:10]) or f"ngspice exit {done.returncode}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
