import numpy as np

from model.waveform import value_at


def decide(time, v, instants, samplers, parameters):
    """Each sampler's bit, v at its clock plus the aperture delay against its own offset."""
    at = np.asarray(instants) + parameters.sampler_aperture_ps * 1e-12
    offsets = np.asarray(parameters.sampler_offset_mv)[np.asarray(samplers)] * 1e-3
    return (value_at(time, v, at) > offsets).astype(np.int8)
