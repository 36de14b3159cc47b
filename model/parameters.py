import json
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

UNIT_INTERVAL = 1.0 / 14e9
POSITIONS = 32
SAMPLERS = 4


class ParameterError(ValueError):
    pass


def _uniform_trim():
    return tuple(position / POSITIONS for position in range(POSITIONS))


@dataclass(frozen=True)
class LaneParameters:
    """Figures of the behavioural lane, each named after the block-deck figure that supplies it.

    The defaults are the plan's nominal values. Where the plan gives none, the default is
    marked pending a deck below, and a corner's figures replace it through from_figures().

    vdd: corner supply in volts.
    dram_edge_2080_ps: 20 to 80% edge of the DRAM driver, 0.25 UI in the plan.
    dram_ohm, dram_pad_ff: the bench's DRAM model, 40 ohm and 0.5 pF, fixed at every corner.
    pad_term_ohm_mid, pad_term_cap_ff: termination and pad load, 60 ohm and 200 fF.
    input_stage_gain, input_stage_bw_ghz: 3 V/V and 8 GHz from outp - outn against pad - vref,
        two equal poles.
    input_stage_degeneration_zero_ghz, input_stage_degeneration_pole_ghz: zero and pole of the
        source degeneration, fitted to the AC deck's response; a zero of 0 leaves them out.
    input_stage_amplifier_pole_ghz, input_stage_amplifier_poles: the amplifier's own equal poles
        and their count, fitted with the degeneration; a pole of 0 places them so that the stage
        is 3 dB down at input_stage_bw_ghz, which with the defaults is the two-pole response.
    input_stage_swing_mv: limit of outp - outn either side, 400 mV; the step deck's swing
        figure (the pattern's amplitude) stands in for it.
    input_stage_data_delay_ps: slicer crossing to the CMOS data at the edge detector, pending
        a deck (default 10 ps).
    edge_detector_delay_ps: data transition to the edge pulse, pending a deck (default 1 UI,
        the two replica stages of 0.5 UI ahead of the pulse).
    edge_detector_width_ui: pulse width, 0.5 UI. A transition that comes less than one width
        after the last pulse's transition makes no pulse of its own, since the two pulses merge
        into one that rises at the first transition.
    edge_detector_shortest_bit_ui: a slicer bit shorter than this makes no pulse at either of
        its transitions, 0.6 UI in the plan; no deck measures it yet.
    gating_late_delay_ui: late pulse's rising edge after the edge pulse's, where the event
        starts, one pulse width (0.5 UI) in the plan. The edge deck's edge_late_delay_ui is the
        same delay.
    gating_event_ui: time the event holds the ring, from the late pulse's rising edge, one
        pulse width (0.5 UI) in the plan.
    gating_busy_tail_ui: busy's end after the event's end, 0 in the plan, negative where busy
        ends before its event does. Busy runs from the capture to this tail past the event; a
        pulse captured while busy takes the window gating_event_advance, since the ring it would
        read has not run free since the event.
    gating_event_advance: window that a pulse takes when it comes while an event holds the
        ring or busy lasts, counted in windows from the held stage. 1 takes the next window in
        Gray order (the default); 0 reads the held ring, which stands where its due stage is about to
        switch, as the ring of commit b76fbf6 did.
    gating_far_window_ui: arrival after the locked phase from which a capture takes the next
        window (a force of 1 - arrival) in place of a hold, 0.5 UI for ideal windows; the
        gating deck's sweep gives it in steps of 1/8 UI.
    gating_lock_ui: phase of the realigned sampling phase after a data transition at the edge
        detector, modulo 1 UI, pending a deck (default 0).
    gating_landing_ui: data transition at the edge detector to the first realigned sampling
        phase, not folded, from the gating deck's sweep; 0 (the default) places it on the
        locked phase at the first instant after the event's end.
    gating_dense_residual_max_ui: sampling phase after a correction against the locked phase
        in the gating deck's dense data, where every correction is small. It is the shortfall
        of a small correction, which tapers to none at 0.5 UI; 0.05 UI in the plan.
    gating_sweep_residual_max_ui: the same over the gating deck's sweep of arrivals, whose
        worst case is a far-window correction. A correction of more than 0.5 UI lands short by
        it; 0.05 UI in the plan.
    ring_free_ghz: free-running ring at the lane's DAC code, 3.5 GHz in the plan.
    fll_error_ppm: the FLL's residual on top of ring_free_ghz, 100 ppm design target; 0 when
        ring_free_ghz is measured at the code that the lane runs at.
    ring_gated_ppm: shift of the ring's frequency while transitions gate it, from the rail's
        response to holds and forces, pending a deck (0).
    clock_trim_delay_ui: delay of the 32 positions (16 x phase_sel + trim) from the ring
        phase to the sampling clock, in UI, uniform 1/32 UI steps pending a deck.
    sampler_aperture_ps: decision instant after the clock crossing, pending a deck (0).
    sampler_offset_mv: input offset of each sampler, pending the mismatch seeds (0).
    sampler_offset_sigma_mv: spread of the sampler offset over the mismatch seeds, 10 mV in the plan.
    ring_stage_jitter_ps: random timing jitter of one ring stage from its .noise, 0.1 ps in the plan.
    edge_path_jitter_ps: random jitter that the input stage and edge detector add to a correction,
        from the edge_path_noise deck (.noise over slope); 0.2 ps in the plan.
    ring_dac_lsb_ppm: ring frequency step of one DAC code, 1000 ppm or less in the plan.
    ring_supply_ppm_per_mv: ring frequency against supply at a fixed code, 150 ppm/mV in the plan.
    """

    vdd: float = 0.70
    dram_edge_2080_ps: float = 18.0
    dram_ohm: float = 40.0
    dram_pad_ff: float = 500.0
    pad_term_ohm_mid: float = 60.0
    pad_term_cap_ff: float = 200.0
    input_stage_gain: float = 3.0
    input_stage_bw_ghz: float = 8.0
    input_stage_degeneration_zero_ghz: float = 0.0
    input_stage_degeneration_pole_ghz: float = 0.0
    input_stage_amplifier_pole_ghz: float = 0.0
    input_stage_amplifier_poles: int = 2
    input_stage_swing_mv: float = 400.0
    input_stage_data_delay_ps: float = 10.0
    edge_detector_delay_ps: float = 1e12 * UNIT_INTERVAL
    edge_detector_width_ui: float = 0.5
    edge_detector_shortest_bit_ui: float = 0.6
    gating_late_delay_ui: float = 0.5
    gating_event_ui: float = 0.5
    gating_busy_tail_ui: float = 0.0
    gating_event_advance: int = 1
    gating_far_window_ui: float = 0.5
    gating_lock_ui: float = 0.0
    gating_landing_ui: float = 0.0
    gating_dense_residual_max_ui: float = 0.05
    gating_sweep_residual_max_ui: float = 0.05
    ring_free_ghz: float = 3.5
    fll_error_ppm: float = 100.0
    ring_gated_ppm: float = 0.0
    clock_trim_delay_ui: tuple = _uniform_trim()
    sampler_aperture_ps: float = 0.0
    sampler_offset_mv: tuple = (0.0,) * SAMPLERS
    sampler_offset_sigma_mv: float = 10.0
    ring_stage_jitter_ps: float = 0.1
    edge_path_jitter_ps: float = 0.2
    ring_dac_lsb_ppm: float = 1000.0
    ring_supply_ppm_per_mv: float = 150.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            for item in value if isinstance(value, tuple) else (value,):
                if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
                    raise ParameterError(f"{field.name} = {value!r} is not a finite number")
        if len(self.clock_trim_delay_ui) != POSITIONS:
            raise ParameterError(f"clock_trim_delay_ui holds {len(self.clock_trim_delay_ui)} positions, "
                                 f"not {POSITIONS}")
        if len(self.sampler_offset_mv) != SAMPLERS:
            raise ParameterError(f"sampler_offset_mv holds {len(self.sampler_offset_mv)} values, not {SAMPLERS}")
        positive = ("vdd", "dram_edge_2080_ps", "dram_ohm", "pad_term_ohm_mid", "input_stage_gain",
                    "input_stage_bw_ghz", "input_stage_swing_mv", "edge_detector_width_ui", "ring_free_ghz")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParameterError(f"{name} = {getattr(self, name)} is not positive")
        not_negative = ("sampler_offset_sigma_mv", "ring_stage_jitter_ps", "edge_path_jitter_ps",
                        "ring_dac_lsb_ppm", "ring_supply_ppm_per_mv")
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ParameterError(f"{name} = {getattr(self, name)} is negative")
        for name in ("gating_dense_residual_max_ui", "gating_sweep_residual_max_ui"):
            if not 0 <= getattr(self, name) < 0.5:
                raise ParameterError(f"{name} = {getattr(self, name)} is outside 0 to 0.5 UI")
        for name in ("edge_detector_shortest_bit_ui", "gating_late_delay_ui", "gating_event_ui", "gating_landing_ui"):
            if not 0 <= getattr(self, name) < 4:
                raise ParameterError(f"{name} = {getattr(self, name)} is outside 0 to 4 UI")
        if not -self.gating_event_ui <= self.gating_busy_tail_ui < 4:
            raise ParameterError(f"gating_busy_tail_ui = {self.gating_busy_tail_ui} ends busy before its event "
                                 f"starts or 4 UI after it ends")
        late_ui = self.edge_detector_delay_ps * 1e-12 / UNIT_INTERVAL + self.gating_late_delay_ui
        if self.gating_landing_ui and self.gating_landing_ui < late_ui:
            raise ParameterError(f"gating_landing_ui = {self.gating_landing_ui} comes before the late pulse "
                                 f"({late_ui:.4g} UI after the data transition)")
        if not 0 < self.gating_far_window_ui < 1:
            raise ParameterError(f"gating_far_window_ui = {self.gating_far_window_ui} is outside 0 to 1 UI")
        if self.gating_event_advance not in (0, 1, 2, 3) or int(self.gating_event_advance) != self.gating_event_advance:
            raise ParameterError(f"gating_event_advance = {self.gating_event_advance} is not a whole number "
                                 f"of windows from 0 to 3")

    @property
    def sampling_interval(self):
        """Spacing of the four sampling clocks between corrections, a quarter of the ring period."""
        return 1.0 / (4 * self.ring_free_ghz * 1e9 * (1 + (self.fll_error_ppm + self.ring_gated_ppm) * 1e-6))


SCALAR_FIGURES = tuple(field.name for field in fields(LaneParameters)
                       if field.name not in ("clock_trim_delay_ui", "sampler_offset_mv"))


def _indexed(figures, stem, count):
    found = {name for name in figures if name.startswith(stem + "_") and name[len(stem) + 1:].isdigit()}
    if not found:
        return None
    wanted = [f"{stem}_{k}" for k in range(count)]
    missing = [name for name in wanted if name not in figures]
    if missing or len(found) != count:
        raise ParameterError(f"{stem} needs exactly {stem}_0 to {stem}_{count - 1}; missing {', '.join(missing) or 'none'}")
    return tuple(figures[name] for name in wanted)


def from_figures(figures, base=None):
    """Parameters from a dict of block figures; names that the model does not use are ignored."""
    if not isinstance(figures, dict):
        raise ParameterError(f"figures are a {type(figures).__name__}, not a mapping of name to value")
    values = {name: figures[name] for name in SCALAR_FIGURES if name in figures}
    trim = _indexed(figures, "clock_trim_delay_ui", POSITIONS)
    if trim is not None:
        values["clock_trim_delay_ui"] = trim
    offsets = _indexed(figures, "sampler_offset_mv", SAMPLERS)
    if offsets is not None:
        values["sampler_offset_mv"] = offsets
    return replace(base or LaneParameters(), **values)


def as_figures(parameters):
    """The figures from which from_figures() gives these parameters again."""
    figures = {name: getattr(parameters, name) for name in SCALAR_FIGURES}
    figures.update({f"clock_trim_delay_ui_{k}": value for k, value in enumerate(parameters.clock_trim_delay_ui)})
    figures.update({f"sampler_offset_mv_{k}": value for k, value in enumerate(parameters.sampler_offset_mv)})
    return figures


def read_figures(path, base=None):
    """Parameters from a JSON object of block figures, as the benches write them."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        figures = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return from_figures(figures, base)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


# Gates outside the replica and trim rails scale with process, while every delay cell on a
# rail fed by the DAC keeps its delay in UI because the FLL holds the ring at 3.5 GHz.
CORNER_LIKE = {
    "tt": {"vdd": 0.70, "passives": 1.0, "gates": 1.0, "ppm": 100.0},
    "ss": {"vdd": 0.665, "passives": 1.15, "gates": 1.3, "ppm": -300.0},
    "ff": {"vdd": 0.735, "passives": 0.85, "gates": 0.8, "ppm": 300.0},
}


def corner_like(name):
    """Plan values moved as the architecture suggests for a corner, until its decks supply figures.

    Passives follow rfactor and cfactor, gate delays outside the DAC-fed rails follow process
    (half of the edge detector's delay is taken as gates, the other half as replica stages),
    and the FLL leaves the ring at the residual-error limit of 300 ppm.
    """
    if name not in CORNER_LIKE:
        raise ParameterError(f"no corner-like set '{name}' (sets: {', '.join(CORNER_LIKE)})")
    corner = CORNER_LIKE[name]
    nominal = LaneParameters()
    gates = corner["gates"]
    return replace(
        nominal,
        vdd=corner["vdd"],
        pad_term_ohm_mid=nominal.pad_term_ohm_mid * corner["passives"],
        pad_term_cap_ff=nominal.pad_term_cap_ff * corner["passives"],
        input_stage_bw_ghz=nominal.input_stage_bw_ghz / corner["passives"],
        input_stage_data_delay_ps=nominal.input_stage_data_delay_ps * gates,
        edge_detector_delay_ps=nominal.edge_detector_delay_ps * (1 + gates) / 2,
        fll_error_ppm=corner["ppm"],
    )
