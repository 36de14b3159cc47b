import math

import numpy as np

VREF_CODES = 64
VREF_NOMINAL_CODE = 32


def vref(code, vdd):
    """Vref ladder, 0.5 vdd to 0.894 vdd in 64 steps of 0.00625 vdd."""
    if not 0 <= code < VREF_CODES or int(code) != code:
        raise ValueError(f"vref code {code} is outside 0 to {VREF_CODES - 1}")
    return (0.5 + 0.00625 * code) * vdd


def response(frequencies, parameters, poles=2):
    """Equal real poles placed so that the cascade is 3 dB down at input_stage_bw_ghz."""
    pole = parameters.input_stage_bw_ghz * 1e9 / math.sqrt(2 ** (1 / poles) - 1)
    return 1 / (1 + 1j * np.asarray(frequencies) / pole) ** poles


def slicer(pad_filtered, vref_volts, parameters):
    """outp - outn: gain times pad - vref, limited to the swing either side."""
    swing = parameters.input_stage_swing_mv * 1e-3
    return swing * np.tanh(parameters.input_stage_gain * (pad_filtered - vref_volts) / swing)
