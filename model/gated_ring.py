import math
from dataclasses import dataclass

import numpy as np

from model import clock_trim, edge_detector
from model.parameters import SAMPLERS, UNIT_INTERVAL

# a correction's shortfall tapers to none at this wanted shift
CORRECTION_LIMIT_UI = 0.5


@dataclass(frozen=True)
class Law:
    """The ring's correction law for one lane, times in seconds.

    pulse: slicer crossing to the edge pulse's rising edge, when the ring captures its window.
    landing: slicer crossing to the realigned sampling clock (lock_delay).
    late: edge pulse to the late pulse's rising edge, where the event starts.
    event: late pulse's rising edge to the event's end; the ring is held in between.
    busy_tail: event's end to busy's end, negative if busy ends first; a pulse up to then
        still takes the advance window.
    held_landing: edge pulse to the realigned ring phase, the trim left out.
    far_ui: arrival after the locked phase, in UI, from which the capture takes the far window.
    advance: window taken by a pulse during an event, counted from the held stage; 0 reads the
        held ring.
    residual_ui: shortfall of a small correction.
    far_residual_ui: shortfall of a correction of more than half a UI.
    """
    pulse: float
    landing: float
    late: float = 0.0
    event: float = 0.0
    busy_tail: float = 0.0
    held_landing: float = 0.0
    far_ui: float = CORRECTION_LIMIT_UI
    advance: int = 1
    residual_ui: float = 0.0
    far_residual_ui: float = 0.0

    @classmethod
    def ideal(cls, landing, residual_ui=0.0):
        """Windows of plus or minus half an interval and events of no duration."""
        return cls(pulse=0.0, landing=landing, residual_ui=residual_ui)


def ring_landing(parameters):
    """Slicer crossing to the realigned ring phase, the trim left out, in seconds.

    The gating deck's gating_landing_ui after the data transition at the edge detector, where
    it is given. Otherwise the event holds the due stage from the late pulse for
    gating_event_ui and the stage switches after its release, so the realigned phase is the
    first instant on the locked phase (gating_lock_ui, modulo 1 UI) from the event's end on.
    """
    ui = UNIT_INTERVAL
    if parameters.gating_landing_ui:
        return parameters.input_stage_data_delay_ps * 1e-12 + parameters.gating_landing_ui * ui
    end = (float(edge_detector.pulse_times(0.0, parameters))
           + (parameters.gating_late_delay_ui + parameters.gating_event_ui) * ui)
    locked = parameters.input_stage_data_delay_ps * 1e-12 + parameters.gating_lock_ui * ui
    return end + (locked - end) % ui


def lock_delay(parameters, place):
    """Slicer crossing to the first realigned sampling clock, the trim's delay included, in seconds."""
    return ring_landing(parameters) + clock_trim.delay_ui(parameters, place) * UNIT_INTERVAL


def law(parameters, place):
    """The correction law of a lane with these parameters at a trim place."""
    pulse = float(edge_detector.pulse_times(0.0, parameters))
    return Law(pulse=pulse, landing=lock_delay(parameters, place),
               late=parameters.gating_late_delay_ui * UNIT_INTERVAL,
               event=parameters.gating_event_ui * UNIT_INTERVAL,
               busy_tail=parameters.gating_busy_tail_ui * UNIT_INTERVAL,
               held_landing=ring_landing(parameters) - pulse,
               far_ui=parameters.gating_far_window_ui,
               advance=int(parameters.gating_event_advance),
               residual_ui=parameters.gating_dense_residual_max_ui,
               far_residual_ui=parameters.gating_sweep_residual_max_ui)


def correction(wanted_ui, residual_ui, far_residual_ui=0.0):
    """Shift that a correction applies to the instant it lands, for a wanted shift in UI.

    A hold (wanted > 0) or a force (wanted < 0) lands residual_ui short of a small wanted
    shift, so a ring near lock is moved the other way, and the shortfall tapers to none at
    0.5 UI. A larger shift, which a far window or a capture during an event asks for, lands
    far_residual_ui short.
    """
    if not math.isfinite(wanted_ui):
        raise ValueError(f"wanted shift {wanted_ui} is not finite")
    if abs(wanted_ui) > CORRECTION_LIMIT_UI:
        shortfall = far_residual_ui
    else:
        shortfall = residual_ui * (1 - abs(wanted_ui) / CORRECTION_LIMIT_UI)
    return wanted_ui - math.copysign(shortfall, wanted_ui) if wanted_ui else 0.0


def window(target, anchor, interval, pulse, event, rule):
    """Index from the anchor (the last event's due instant) of the instant that a pulse moves.

    A free ring: the instant whose arrival, target minus instant, lies in [far_ui - 1, far_ui)
    of an interval. A pulse while busy (event = (start, end), the capture to the event's end plus
    the busy tail), with advance >= 1: that many windows after the held stage. With advance 0 the
    capture reads the held ring, which stands at its due stage about to switch, as a free ring
    stands at the held stage's switching instant; it takes the window of a pulse there, which
    lies held_landing after the anchor.
    """
    if event is not None and event[0] <= pulse < event[1]:
        if rule.advance:
            return rule.advance
        return math.ceil(rule.held_landing / interval - rule.far_ui)
    return math.ceil((target - anchor) / interval - rule.far_ui)


def sampling_instants(transitions, rule, interval, start, stop):
    """Sampling clock edges of the ring, realigned on each transition that made a pulse.

    The ring runs free at interval from start, sampler 0 first. For each transition, at
    crossing c: the pulse at c + pulse captures a window (window()) and sets busy, the late
    pulse at c + pulse + late starts an event that holds the ring for event, busy lasts
    busy_tail past it, and the chosen instant
    lands at c + landing less the correction's shortfall. Every later instant follows it at
    the interval, and instants before it keep their old phase, so a window one step too far
    leaves a sampling instant twice in one bit or none in another. Returns the instants up to
    stop, in ring order, and the index of the sampler that each belongs to.
    """
    instants, samplers = [], []
    anchor, sampler, event = start, 0, None

    def run_until(count):
        instants.extend(anchor + interval * np.arange(count))
        samplers.extend((sampler + np.arange(count)) % SAMPLERS)

    for transition in np.asarray(transitions, dtype=float):
        pulse = transition + rule.pulse
        target = transition + rule.landing
        due = window(target, anchor, interval, pulse, event, rule)
        run_until(due)
        wanted = target - (anchor + due * interval)
        shift = correction(wanted / interval, rule.residual_ui, rule.far_residual_ui) * interval
        anchor = anchor + due * interval + shift
        sampler = (sampler + due) % SAMPLERS
        event = (pulse, pulse + rule.late + rule.event + rule.busy_tail)

    run_until(max(0, math.floor((stop - anchor) / interval) + 1))
    instants = np.array(instants)
    samplers = np.array(samplers, dtype=int)
    keep = (instants >= start) & (instants <= stop)
    return instants[keep], samplers[keep]
