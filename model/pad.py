import math

import numpy as np

from model import channel

UNIT_INTERVAL = 1.0 / 14e9


def transitions(pieces, idle_level=1):
    """Source bit boundaries in UI at which the level changes, and the new levels."""
    times, levels = [], []
    level = idle_level
    for start, bits in pieces:
        for n, bit in enumerate(bits):
            if bit != level:
                times.append(start + n)
                levels.append(bit)
                level = bit
    return np.array(times, dtype=float), np.array(levels, dtype=np.int8)


def source(time, edge_times, levels, vdd, edge_2080, idle_level=1):
    """Open-circuit voltage of the DRAM driver, a linear ramp centred on every boundary."""
    ramp = edge_2080 / 0.6
    points_time = [time[0]]
    points_volts = [idle_level * vdd]
    level = idle_level
    for edge, bit in zip(edge_times, levels):
        points_time += [edge - ramp / 2, edge + ramp / 2]
        points_volts += [level * vdd, bit * vdd]
        level = bit
    points_time.append(time[-1])
    points_volts.append(level * vdd)
    return np.interp(time, points_time, points_volts)


def transfer(frequencies, parameters):
    """Pad voltage per volt of the driver's open-circuit voltage, termination to vdd shorted."""
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    elements = [channel.Shunt(parameters.dram_pad_ff * 1e-15, ())] + channel.ladder()
    a, b, c, d = channel.abcd(frequencies, elements)
    load = 1 / parameters.pad_term_ohm_mid + 1j * omega * parameters.pad_term_cap_ff * 1e-15
    return 1 / (a + b * load + parameters.dram_ohm * (c + d * load))


def deviation_spectrum(time, edge_times, levels, parameters):
    """Spectrum of pad - vdd over a uniform time grid that starts and ends idle."""
    step = time[1] - time[0]
    drive = source(time, edge_times, levels, parameters.vdd, parameters.dram_edge_2080_ps * 1e-12)
    frequencies = np.fft.rfftfreq(time.size, step)
    return frequencies, np.fft.rfft(drive - parameters.vdd) * transfer(frequencies, parameters)
