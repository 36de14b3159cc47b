import numpy as np


def passed(crossings, unit_interval, parameters):
    """Slicer crossings whose edge pulse rises at them, in time order.

    Two rules apply in turn. The replica stages swallow a bit shorter than
    edge_detector_shortest_bit_ui, so neither of its two transitions makes a pulse. Of the
    transitions left, one that comes less than edge_detector_width_ui after the one before it
    falls inside that one's pulse: the two merge into one pulse that rises at the first, and
    the merged pulse lasts a width past its last transition.
    """
    crossings = np.asarray(crossings, dtype=float)
    short = np.diff(crossings) < parameters.edge_detector_shortest_bit_ui * unit_interval
    swallowed = np.zeros(crossings.size, dtype=bool)
    swallowed[:-1] |= short
    swallowed[1:] |= short

    left = crossings[~swallowed]
    merged = np.zeros(left.size, dtype=bool)
    merged[1:] = np.diff(left) < parameters.edge_detector_width_ui * unit_interval
    return left[~merged]


def pulse_times(crossings, parameters):
    """Edge pulses, the input stage's data delay and the detector's delay after each crossing."""
    return np.asarray(crossings) + (parameters.input_stage_data_delay_ps + parameters.edge_detector_delay_ps) * 1e-12
