import numpy as np


def passed(crossings, unit_interval, parameters):
    """Slicer crossings that make an edge pulse.

    The replica stages swallow a bit shorter than edge_detector_shortest_bit_ui, so neither
    of its two transitions makes a pulse.
    """
    crossings = np.asarray(crossings, dtype=float)
    short = np.diff(crossings) < parameters.edge_detector_shortest_bit_ui * unit_interval
    swallowed = np.zeros(crossings.size, dtype=bool)
    swallowed[:-1] |= short
    swallowed[1:] |= short
    return crossings[~swallowed]


def pulse_times(crossings, parameters):
    """Edge pulses, the input stage's data delay and the detector's delay after each crossing."""
    return np.asarray(crossings) + (parameters.input_stage_data_delay_ps + parameters.edge_detector_delay_ps) * 1e-12
