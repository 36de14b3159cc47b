from collections import namedtuple

import numpy as np

from model.eye import EyeError, sampling_instants
from model.waveform import WaveformError, crossings, value_at

Comparison = namedtuple("Comparison", "errors bits_checked")
Decision = namedtuple("Decision", "time bit sampler")


class BitsError(ValueError):
    pass


def _bits(values, name):
    values = np.asarray(values)
    if values.ndim != 1:
        raise BitsError(f"{name} is not a one-dimensional bit sequence")
    if not np.all((values == 0) | (values == 1)):
        raise BitsError(f"{name} holds a value other than 0 or 1")
    return values.astype(np.int8)


ALIGN_REACH = 3


def align_payload(stream, idle_level=1, start=0):
    """Index of payload bit 0, just after the preamble's closing 1-to-0.

    The preamble's 11 starts at the first 0-to-1 transition after idle. Payload bit 0 follows
    the first 1-to-0 within ALIGN_REACH bits of it, so that a bit of the 11 decided twice or
    skipped while the ring's first correction lands does not move the payload; with no 1-to-0
    that close (a 1 read in place of the preamble's last 0), it is three bits after the 0-to-1.
    """
    stream = _bits(stream, "stream")

    idle = np.flatnonzero(stream[start:] == idle_level)
    if idle.size == 0:
        raise BitsError(f"no idle level {idle_level} from bit {start} on")
    after_idle = start + idle[0]

    zeros = np.flatnonzero(stream[after_idle:] == 0)
    if zeros.size:
        first_zero = after_idle + zeros[0]
        ones = np.flatnonzero(stream[first_zero:] == 1)
        if ones.size:
            rise = first_zero + ones[0]
            closing = np.flatnonzero(stream[rise + 1:rise + 1 + ALIGN_REACH] == 0)
            if closing.size:
                return int(rise + 1 + closing[0] + 1)
            return int(rise + 3)
    raise BitsError(f"no 0-to-1 transition after the idle level at bit {after_idle}")


def compare(received, sent):
    """Mismatches over the overlap; a received stream shorter than sent counts its missing bits."""
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if sent.size == 0:
        raise BitsError("no sent bits to compare with")

    checked = min(received.size, sent.size)
    missing = sent.size - checked
    errors = int(np.count_nonzero(received[:checked] != sent[:checked])) + missing
    return Comparison(errors, checked)


def rxd_stream(time, rxd, clk_rx, vdd, start=0.0):
    """Bits of rxd0..rxd7 sampled at every falling edge of clk_rx from start on, rxd0 first in each cycle."""
    if len(rxd) != 8:
        raise BitsError(f"{len(rxd)} rxd waveforms given, the demultiplexer has 8")

    # the outputs change after a rising edge, so the falling edge is mid-cycle
    edges = crossings(time, clk_rx, vdd / 2, "fall")
    edges = edges[edges >= start]
    if edges.size == 0:
        raise BitsError(f"clk_rx has no falling edge after {start:.4g} s")

    samples = np.array([value_at(time, output, edges) for output in rxd])
    return (samples > vdd / 2).T.reshape(-1).astype(np.int8)


def decisions(time, clocks, outputs, vdd, settle=None, bit_rate=14e9):
    """(time, bit, sampler) for each rising clock edge, q read settle seconds later."""
    if len(clocks) != len(outputs):
        raise BitsError(f"{len(clocks)} clocks but {len(outputs)} sampler outputs")
    if settle is None:
        settle = 1.5 / bit_rate

    try:
        instants, samplers = sampling_instants(time, clocks, vdd)
    except EyeError as error:
        raise BitsError(f"sampler clocks: {error}") from None

    # an edge too close to the end of the record has no settled decision yet
    settled = instants + settle <= np.asarray(time)[-1]
    instants, samplers = instants[settled], samplers[settled]
    if instants.size == 0:
        raise BitsError(f"no clock edge settles {settle:.3g} s before the end of the record")

    result = []
    for instant, sampler in zip(instants, samplers):
        level = value_at(time, outputs[sampler], instant + settle)
        result.append(Decision(float(instant), int(level > vdd / 2), int(sampler)))
    return result


def _boundaries(boundaries):
    boundaries = np.asarray(boundaries, dtype=float)
    if boundaries.ndim != 1 or boundaries.size < 2:
        raise BitsError("bit boundaries need the start of the first bit and the end of the last")
    if np.any(np.diff(boundaries) <= 0):
        raise BitsError("bit boundaries are not strictly increasing")
    return boundaries


def bit_of_instant(instants, boundaries, latency):
    """Index of the sent bit at the slicer input for each instant, -1 outside the burst.

    boundaries holds the start of every bit at the source and the end of the last one.
    """
    boundaries = _boundaries(boundaries)
    instants = np.asarray(instants, dtype=float)

    index = np.searchsorted(boundaries + latency, instants, side="right") - 1
    index[(index < 0) | (index >= boundaries.size - 1)] = -1
    if np.all(index < 0):
        raise BitsError("no sampling instant falls within the burst")
    return index


def latency_estimate(time, v, boundaries, sent, threshold=0.0, idle_level=1,
                     coarse=None, bit_rate=14e9):
    """Median delay in seconds from a data transition at the source to the slicer input."""
    boundaries = _boundaries(boundaries)
    sent = _bits(sent, "sent")
    if boundaries.size != sent.size + 1:
        raise BitsError(f"{sent.size} sent bits need {sent.size + 1} boundaries")
    unit_interval = 1.0 / bit_rate

    previous = np.concatenate([[idle_level], sent[:-1]])
    changes = boundaries[:-1][sent != previous]
    if changes.size == 0:
        raise BitsError("sent data never changes")

    try:
        found = crossings(time, v, threshold)
    except WaveformError as error:
        raise BitsError(f"slicer input: {error}") from None

    # the first crossing after the first transition sets a coarse latency, so that a
    # channel delay of several UI still pairs each crossing with its own boundary
    if coarse is None:
        later = found[found >= changes[0]]
        if later.size == 0:
            raise BitsError("slicer input never crosses the threshold after the burst starts")
        coarse = later[0] - changes[0]

    arrivals = changes + coarse
    near = found[(found >= arrivals[0] - unit_interval / 2)
                 & (found <= arrivals[-1] + unit_interval / 2)]
    if near.size == 0:
        raise BitsError("slicer input has no threshold crossing within the burst")

    nearest = arrivals[np.abs(near[:, None] - arrivals[None, :]).argmin(axis=1)]
    return float(coarse + np.median(near - nearest))


def mean_phase(instants, boundaries, latency, first=8):
    """Mean place of the instants within their bits at the slicer, from bit first on, and its spread.

    The phase of each instant is its place within its bit (0 at the bit's start, 1 at its end),
    with the bits delayed by latency. The mean is taken on the circle, so instants either side of
    a bit boundary do not average to its middle. Returns the mean in [0, 1) and the length of the
    mean phasor (1 when every instant has the same phase, near 0 when they spread over the bit).
    """
    boundaries = _boundaries(boundaries)
    instants = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(instants)):
        raise BitsError("a sampling instant is not a finite time")
    unit = boundaries[1] - boundaries[0]
    inside = (instants >= boundaries[first] + latency) & (instants < boundaries[-1] + latency)
    if not inside.any():
        raise BitsError("no sampling instant falls within the payload")
    phase = (instants[inside] - boundaries[0] - latency) / unit
    phasor = np.mean(np.exp(2j * np.pi * phase))
    return float((np.angle(phasor) / (2 * np.pi)) % 1.0), float(np.abs(phasor))


def first_good_bit(indices, bits, sent):
    """Smallest sent-bit index from which every decision of the burst is correct, or None.

    Decisions with a negative index fall outside the burst and are ignored.
    """
    indices = np.asarray(indices)
    bits = _bits(bits, "bits")
    sent = _bits(sent, "sent")
    if indices.shape != bits.shape:
        raise BitsError(f"{indices.size} indices but {bits.size} decisions")
    if np.any(indices >= sent.size):
        raise BitsError(f"decision index beyond the {sent.size} sent bits")

    inside = indices >= 0
    indices, bits = indices[inside], bits[inside]
    if indices.size == 0:
        raise BitsError("no decision falls within the burst")

    wrong = set(indices[bits != sent[indices]].tolist())

    # a bit decided twice or skipped inside the decided span is a slip, so it counts as wrong
    decided, count = np.unique(indices, return_counts=True)
    wrong |= set(decided[count > 1].tolist())
    wrong |= set(range(decided[0], decided[-1] + 1)) - set(decided.tolist())

    if not wrong:
        return int(decided[0])
    good = decided[decided > max(wrong)]
    return int(good[0]) if good.size else None
