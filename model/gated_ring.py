import math

import numpy as np

from model import clock_trim, edge_detector
from model.parameters import SAMPLERS, UNIT_INTERVAL

CORRECTION_LIMIT_UI = 0.5


def lock_delay(parameters, place):
    """Slicer crossing to the first realigned sampling clock, in seconds.

    The due stage moves when the late pulse, one pulse width after the edge pulse, arrives, so
    the first realigned clock is the first instant on the locked phase (gating_lock_ui after
    the data transition, modulo 1 UI) from the late pulse on, plus the trim's delay.
    """
    ui = UNIT_INTERVAL
    late = float(edge_detector.pulse_times(0.0, parameters)) + parameters.edge_detector_width_ui * ui
    locked = parameters.input_stage_data_delay_ps * 1e-12 + parameters.gating_lock_ui * ui
    return late + (locked - late) % ui + clock_trim.delay_ui(parameters, place) * ui


def correction(wanted_ui, residual_ui):
    """Shift that a correction applies, for a wanted shift within 0.5 UI either way.

    A hold (wanted > 0) or a force (wanted < 0) lands residual_ui short of a small wanted
    shift, so a ring near lock is moved the other way, and the shortfall tapers to none at
    the largest shift of 0.5 UI.
    """
    if abs(wanted_ui) > CORRECTION_LIMIT_UI + 1e-9:
        raise ValueError(f"wanted shift {wanted_ui:.4g} UI is beyond {CORRECTION_LIMIT_UI} UI")
    shortfall = residual_ui * (1 - min(abs(wanted_ui), CORRECTION_LIMIT_UI) / CORRECTION_LIMIT_UI)
    return wanted_ui - math.copysign(shortfall, wanted_ui) if wanted_ui else 0.0


def sampling_instants(transitions, delay, interval, residual_ui, start, stop):
    """Sampling clock edges of the ring, realigned on each transition that made a pulse.

    The ring runs free at interval from start, sampler 0 first. For each transition it finds
    the due instant, the one within half an interval of transition + delay (each of the four
    windows is one interval wide), and moves it and every later instant by the correction.
    Instants before the due one keep their old phase. Returns the instants up to stop and the
    index of the sampler that each belongs to.
    """
    instants, samplers = [], []
    anchor, sampler = start, 0

    def run_until(count):
        instants.extend(anchor + interval * np.arange(count))
        samplers.extend((sampler + np.arange(count)) % SAMPLERS)

    for transition in np.asarray(transitions, dtype=float):
        target = transition + delay
        due = math.ceil((target - anchor) / interval - CORRECTION_LIMIT_UI)
        run_until(due)
        wanted = target - (anchor + due * interval)
        anchor = anchor + due * interval + correction(wanted / interval, residual_ui) * interval
        sampler = (sampler + due) % SAMPLERS

    run_until(max(0, math.floor((stop - anchor) / interval) + 1))
    instants = np.array(instants)
    samplers = np.array(samplers, dtype=int)
    keep = (instants >= start) & (instants <= stop)
    return instants[keep], samplers[keep]
