#!/usr/bin/env python3
"""Write the results table of README.md from the report of a signoff run.

usage: results.py [REPORT [COMMIT]]    (default build/signoff/macgate/report.json, HEAD)

The table lands between the results markers of README.md and names the run that made it.
"""
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


def rows(report):
    for item in report["checks"]["spec"]["items"]:
        yield item["name"], item["status"], item.get("text", "")


def table(report, commit):
    lines = [f"Made by `signoff run signoff/macgate.toml` on commit {commit}, verdict "
             f"{report['verdict']}; schematic simulations (no layout is drawn on this kit). "
             "Each row's text is signoff's own: the worst figure over the corners it ran.", "",
             "| Row | Status | Figure and corners (signoff) |", "|---|---|---|"]
    for name, status, text in rows(report):
        text = re.sub(r"\s+", " ", text).replace("|", "/")
        lines.append(f"| {name} | {status} | {text} |")
    return "\n".join(lines)


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/macgate/report.json"
    if not path.is_file():
        raise SystemExit(f"results: no report at {path}; run signoff first")
    report = json.loads(path.read_text())
    if "spec" not in report.get("checks", {}):
        raise SystemExit(f"results: {path} has no spec check")
    commit = sys.argv[2] if len(sys.argv) > 2 else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip() or "unknown"
    readme = ROOT / "README.md"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit("results: README.md has no results markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table(report, commit) + "\n" + END + tail)


if __name__ == "__main__":
    main()
