from pathlib import Path

import numpy as np
import pytest

UNIT_INTERVAL = 1 / 14e9
CASES = Path(__file__).parent / "cases" / "measure"


def nrz_waveform(bits, start, unit_interval=UNIT_INTERVAL, edge=0.3 * UNIT_INTERVAL,
                 low=-0.1, high=0.1, shifts=None):
    """Piecewise-linear NRZ crossing (low + high)/2 at start + k * unit_interval + shifts[k]."""
    bits = list(bits)
    shifts = np.zeros(len(bits) + 1) if shifts is None else np.asarray(shifts, dtype=float)
    level = {0: low, 1: high}

    time = [start]
    values = [level[bits[0]]]
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        centre = start + k * unit_interval + shifts[k]
        time += [centre - edge / 2, centre + edge / 2]
        values += [level[bits[k - 1]], level[bits[k]]]
    time.append(start + len(bits) * unit_interval)
    values.append(level[bits[-1]])
    return np.array(time), np.array(values)


def on_grid(grid, waveform):
    time, values = waveform
    return np.interp(grid, time, values)


@pytest.fixture
def nrz():
    return nrz_waveform


@pytest.fixture
def resample():
    return on_grid


@pytest.fixture
def cases():
    return CASES
