import math
from dataclasses import dataclass

import numpy as np

from model.parameters import UNIT_INTERVAL, ParameterError

VREF_CODES = 64
VREF_NOMINAL_CODE = 32

# frequencies of the AC deck's input_stage_db_NNghz and input_stage_deg_NNghz figures
RESPONSE_POINTS_GHZ = (1, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 18, 20, 25, 30, 35, 40)

# the fit takes one amplifier pole for each of the three gain stages, weighs each point's error
# in units of the match that the lane needs (0.5 dB and 10 degrees), and reports its worst error
# up to 20 GHz, above which the pattern carries little energy
FIT_POLES = 3
FIT_TOLERANCE_DB = 0.5
FIT_TOLERANCE_DEG = 10.0
FIT_TOP_GHZ = 20.0
FIT_ITERATIONS = 200
FIT_STARTS = 8
FIT_STEP = 1e-6


def vref(code, vdd):
    """Vref ladder, 0.5 vdd to 0.894 vdd in 64 steps of 0.00625 vdd."""
    if not 0 <= code < VREF_CODES or int(code) != code:
        raise ValueError(f"vref code {code} is outside 0 to {VREF_CODES - 1}")
    return (0.5 + 0.00625 * code) * vdd


def response(frequencies, parameters, poles=None):
    """outp - outn against pad - vref, relative to DC.

    H(f) = (1 + jf/fz) / (1 + jf/fp) / (1 + jf/fa)^n, the source degeneration's zero fz and
    pole fp, then the amplifier's own n equal poles fa. With no degeneration zero that factor
    is left out, and with no amplifier pole the n poles are placed so that the cascade is
    3 dB down at input_stage_bw_ghz.
    """
    f = np.asarray(frequencies)
    zero = parameters.input_stage_degeneration_zero_ghz * 1e9
    degeneration_pole = parameters.input_stage_degeneration_pole_ghz * 1e9
    count = parameters.input_stage_amplifier_poles if poles is None else poles
    if count < 1 or count != int(count):
        raise ParameterError(f"input stage amplifier poles = {count} is not a whole number of 1 or more")
    count = int(count)
    if parameters.input_stage_amplifier_pole_ghz < 0 or zero < 0:
        raise ParameterError("input stage zero and pole frequencies must not be negative")

    pole = parameters.input_stage_amplifier_pole_ghz * 1e9
    if pole == 0:
        pole = parameters.input_stage_bw_ghz * 1e9 / math.sqrt(2 ** (1 / count) - 1)
    amplifier = 1 / (1 + 1j * f / pole) ** count
    if zero == 0:
        return amplifier
    if degeneration_pole <= 0:
        raise ParameterError(f"input stage degeneration zero at {zero / 1e9} GHz has no pole")
    return (1 + 1j * f / zero) / (1 + 1j * f / degeneration_pole) * amplifier


def slicer(pad_filtered, vref_volts, parameters):
    """outp - outn: gain times pad - vref, limited to the swing either side."""
    swing = parameters.input_stage_swing_mv * 1e-3
    return swing * np.tanh(parameters.input_stage_gain * (pad_filtered - vref_volts) / swing)


@dataclass(frozen=True)
class Fit:
    zero_ghz: float
    degeneration_pole_ghz: float
    amplifier_pole_ghz: float
    poles: int
    error_db: float
    error_deg: float


def zero_pole_db_deg(frequencies, zero, degeneration_pole, amplifier_pole, poles):
    """Magnitude in dB and continuous phase in degrees of the zero, pole and n amplifier poles."""
    f = np.asarray(frequencies, dtype=float)

    def term_db(corner):
        return 10 * np.log10(1 + (f / corner) ** 2)

    def term_deg(corner):
        return np.degrees(np.arctan(f / corner))

    db = term_db(zero) - term_db(degeneration_pole) - poles * term_db(amplifier_pole)
    deg = term_deg(zero) - term_deg(degeneration_pole) - poles * term_deg(amplifier_pole)
    return db, deg


def fit_response(frequencies_ghz, db, deg, poles=FIT_POLES):
    """Zero, degeneration pole and amplifier pole that best match a measured response.

    The errors are weighed in units of FIT_TOLERANCE_DB and FIT_TOLERANCE_DEG. A coarse grid
    with the degeneration pole below the amplifier's poles, as the stage is built, gives the
    starts, and damped Gauss-Newton steps on the logarithms of the three frequencies refine the
    best few of them. The fitted zero and pole also take up the stage's other slow effects, so
    they need not sit at the degeneration network's own corners.
    """
    f = np.asarray(frequencies_ghz, dtype=float)
    db = np.asarray(db, dtype=float)
    deg = np.asarray(deg, dtype=float)
    if not (f.shape == db.shape == deg.shape) or f.ndim != 1 or len(f) < 4:
        raise ParameterError("the fit needs four or more points of frequency, magnitude and phase")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(db)) and np.all(np.isfinite(deg))) or np.any(f <= 0):
        raise ParameterError("the fit's points must be finite with positive frequencies")

    def errors(logs):
        model_db, model_deg = zero_pole_db_deg(f, *np.exp(logs), poles)
        return np.concatenate([(model_db - db) / FIT_TOLERANCE_DB, (model_deg - deg) / FIT_TOLERANCE_DEG])

    # coarse starts
    z, r, a = (axis.ravel() for axis in np.meshgrid(np.geomspace(0.5, 50.0, 31), np.geomspace(1.0, 10.0, 21),
                                                     np.geomspace(2.0, 400.0, 41), indexing="ij"))
    below = z * r < a
    z, p, a = z[below], (z * r)[below], a[below]
    grid_db, grid_deg = zero_pole_db_deg(f[:, None], z, p, a, poles)
    cost = (((grid_db - db[:, None]) / FIT_TOLERANCE_DB) ** 2
            + ((grid_deg - deg[:, None]) / FIT_TOLERANCE_DEG) ** 2).sum(axis=0)
    starts = np.argsort(cost, kind="stable")[:FIT_STARTS]

    # damped refinement of each start
    best = None
    for start in starts:
        logs = np.log([z[start], p[start], a[start]])
        residual = errors(logs)
        damping = 1e-3
        for _ in range(FIT_ITERATIONS):
            jacobian = np.column_stack([(errors(logs + FIT_STEP * unit) - errors(logs - FIT_STEP * unit))
                                        / (2 * FIT_STEP) for unit in np.eye(3)])
            normal = jacobian.T @ jacobian
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ residual)
            trial = errors(logs + step)
            if trial @ trial < residual @ residual:
                logs, residual = logs + step, trial
                damping = max(damping / 3, 1e-9)
            else:
                damping *= 10
            if damping > 1e9 or np.max(np.abs(step)) < 1e-10:
                break
        if np.all(np.isfinite(logs)) and (best is None or residual @ residual < best[1]):
            best = (logs, residual @ residual)
    if best is None:
        raise ParameterError("the input stage fit did not converge")

    zero, degeneration_pole, amplifier_pole = np.exp(best[0])
    model_db, model_deg = zero_pole_db_deg(f, zero, degeneration_pole, amplifier_pole, poles)
    low = f <= FIT_TOP_GHZ
    return Fit(float(zero), float(degeneration_pole), float(amplifier_pole), poles,
               float(np.max(np.abs(model_db - db)[low], initial=0.0)),
               float(np.max(np.abs(model_deg - deg)[low], initial=0.0)))


def measured_response(figures):
    """Frequencies in GHz, magnitudes in dB and phases in degrees from the AC deck's figures,
    or None when the figures hold none of them."""
    names = [(f"input_stage_db_{point}ghz", f"input_stage_deg_{point}ghz") for point in RESPONSE_POINTS_GHZ]
    present = [name for pair in names for name in pair if name in figures]
    if not present:
        return None
    missing = [name for pair in names for name in pair if name not in figures]
    if missing:
        raise ParameterError(f"the input stage response lacks {', '.join(missing)}")
    values = {}
    for name in present:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is not a finite number")
        values[name] = float(value)
    db = [values[magnitude] for magnitude, _ in names]
    deg = [values[phase] for _, phase in names]
    return np.array(RESPONSE_POINTS_GHZ, dtype=float), np.array(db), np.array(deg)


def fitted_figures(figures):
    """The fitted response as figures for LaneParameters, with the fit's worst errors up to
    FIT_TOP_GHZ; none when the figures hold no measured response."""
    measured = measured_response(figures)
    if measured is None:
        return {}
    fit = fit_response(*measured)
    return {
        "input_stage_degeneration_zero_ghz": fit.zero_ghz,
        "input_stage_degeneration_pole_ghz": fit.degeneration_pole_ghz,
        "input_stage_amplifier_pole_ghz": fit.amplifier_pole_ghz,
        "input_stage_amplifier_poles": fit.poles,
        "input_stage_fit_db": fit.error_db,
        "input_stage_fit_deg": fit.error_deg,
    }


def data_delay_figures(figures):
    """Slicer crossing to the CMOS data at the edge detector, from two decks at one corner.

    The edge deck times the pulse from the slicer crossing (edge_latency_ui), the gating deck
    from the data at the detector's own input (edge_detector_delay_ps); the difference is the
    input stage's converter and output inverter. None when either figure is missing.
    """
    if "edge_latency_ui" not in figures or "edge_detector_delay_ps" not in figures:
        return {}
    delay = figures["edge_latency_ui"] * UNIT_INTERVAL * 1e12 - figures["edge_detector_delay_ps"]
    if not np.isfinite(delay) or delay <= 0:
        raise ParameterError(f"slicer to detector input is {delay:.4g} ps (edge latency "
                             f"{figures['edge_latency_ui']:.4g} UI, detector delay "
                             f"{figures['edge_detector_delay_ps']:.4g} ps), not a positive delay")
    return {"input_stage_data_delay_ps": float(delay)}


def model_figures(figures):
    """The fitted response and the data delay, the input stage's figures that the lane model reads."""
    fitted = fitted_figures(figures)
    return {**fitted, **data_delay_figures(figures)}
