"""Model figures of one blocks run: its printed figures, and those read off its gating and edge waveforms.

usage: python3 tests/cases/model/extract_blocks.py RUN_FOLDER VDD OUTPUT_JSON

RUN_FOLDER is the blocks bench's corner folder (blocks_figures.json and blocks/), VDD the corner's supply.
"""
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from bench import edge_pulses, gating  # noqa: E402
from bench.lane import UI  # noqa: E402
from model.parameters import POSITIONS, SAMPLERS, SCALAR_FIGURES  # noqa: E402
from model.waveform import crossings, read_wrdata  # noqa: E402

# a late pulse longer than this belongs to two merged edge pulses
SINGLE_LATE_UI = 0.6


def late_widths(wave, vdd, start):
    """High time of every late pulse of the edge deck after start, in UI."""
    inside = wave.time >= start
    rises = crossings(wave.time[inside], wave["v(late)"][inside], vdd / 2, "rise")
    falls = crossings(wave.time[inside], wave["v(late)"][inside], vdd / 2, "fall")
    following = np.searchsorted(falls, rises, side="right")
    ended = following < falls.size
    return (falls[following[ended]] - rises[ended]) / UI


def extract(folder, vdd):
    printed = json.loads((folder / "blocks_figures.json").read_text())
    wanted = set(SCALAR_FIGURES) | {f"clock_trim_delay_ui_{k}" for k in range(POSITIONS)} \
        | {f"sampler_offset_mv_{k}" for k in range(SAMPLERS)}
    figures = {name: value for name, value in printed.items() if name in wanted}
    figures["vdd"] = vdd

    # sweep figures that the gating deck of this run did not print yet
    ring = gating.gating_figures(read_wrdata(folder / "blocks" / "gating" / "ring.txt"), vdd, gating.gating_plan())
    for name in ("gating_landing_ui", "gating_far_window_ui"):
        figures[name] = ring[name]

    # the event holds the ring while the late pulse is high
    edge = read_wrdata(folder / "blocks" / "edge" / "edge.txt")
    widths = late_widths(edge, vdd, edge_pulses.schedule()["start"])
    figures["gating_event_ui"] = float(np.mean(widths[widths < SINGLE_LATE_UI]))
    figures["gating_late_delay_ui"] = printed["edge_late_delay_ui"]
    return dict(sorted(figures.items()))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    figures = extract(Path(argv[0]), float(argv[1]))
    Path(argv[2]).write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
