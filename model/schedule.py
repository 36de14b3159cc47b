"""The lane's burst schedule, shared by the transistor lane (bench/lane.py) and the lane model.

The line idles high for SETTLE UI, carries burst A (preamble and BURST_A_BITS bits of PRBS7 from
seed 0x35), idles GAP UI, then carries burst B (preamble and the 127 bits of PRBS7 from seed
BURST_B_SEED) starting BURST_B_PHASE UI off burst A's bit grid, and idles TAIL UI. In the
single-burst schedule burst B follows SETTLE UI of idle alone, so that it meets a ring that no
earlier burst has aligned. Times of the pieces are in UI from the start of the record; the plan's
times (stop, burst starts) are in seconds."""

import numpy as np

from model import prbs
from model.bits import align_payload

BIT_RATE = 14e9
UI = 1.0 / BIT_RATE

# lane schedule in UI
SETTLE = 30
GAP = 24
TAIL = 16
BURST_B_PHASE = 0.37
BURST_B_SEED = 0x7F
BURST_A_BITS = 32


def burst_a_payload():
    return prbs.prbs7(seed=0x35)[:BURST_A_BITS]


def burst_b(phase, seed):
    """Burst B's bits, preamble and the 127 bits of PRBS7 from seed, for an arrival phase in UI."""
    if not 0 <= phase < 1:
        raise ValueError(f"burst B phase {phase} UI is outside 0 to 1")
    return prbs.burst(prbs.prbs7(seed=seed))


def payload_start(bits, plan):
    """Index of burst B's payload bit 0 in a decided bit stream, as the word aligner finds it: in
    a plan with burst A the aligner finds burst A first and burst B after it."""
    first = align_payload(bits)
    if "burst_a" in plan:
        first = align_payload(bits, start=first + BURST_A_BITS + 4)
    return first


def schedule(with_burst_b=True, phase=BURST_B_PHASE, seed=BURST_B_SEED):
    """Source bit boundaries and levels: idle, burst A, idle gap, burst B, tail.

    phase (UI, 0 to below 1) places burst B off burst A's bit grid, and seed is the PRBS7 state
    before burst B's first payload bit.
    """
    b = burst_b(phase, seed)
    pieces = [(0.0, [1] * SETTLE)]
    a = prbs.burst(burst_a_payload())
    pieces.append((SETTLE, list(a)))
    start_b = SETTLE + len(a) + GAP + phase
    if with_burst_b:
        pieces.append((SETTLE + len(a), [1] * GAP))
        pieces.append((start_b, list(b)))
        pieces.append((start_b + len(b), [1] * TAIL))
        stop = start_b + len(b) + TAIL
    else:
        pieces.append((SETTLE + len(a), [1] * 8))
        stop = SETTLE + len(a) + 8
    return {"pieces": pieces, "stop": stop * UI, "burst_a": (SETTLE * UI, a), "burst_b": (start_b * UI, b)}


def single_burst(phase=BURST_B_PHASE, seed=BURST_B_SEED):
    """Source bit boundaries and levels: idle, burst B phase UI off the record's bit grid, tail."""
    b = burst_b(phase, seed)
    start_b = SETTLE + phase
    pieces = [(0.0, [1] * SETTLE), (start_b, list(b)), (start_b + len(b), [1] * TAIL)]
    return {"pieces": pieces, "stop": (start_b + len(b) + TAIL) * UI, "burst_b": (start_b * UI, b)}


def boundaries(start, count):
    """Start of each of count bits from start, in seconds, and the end of the last."""
    return start + UI * np.arange(count + 1)


def slicer(wave):
    """The transistor lane's slicer input, outp - outn of the input stage."""
    return wave["v(xrx.outp)"] - wave["v(xrx.outn)"]


def clocks(wave):
    """The transistor lane's four sampling clocks, clk0 to clk3."""
    return [wave[f"v(xrx.clk{k})"] for k in range(4)]
