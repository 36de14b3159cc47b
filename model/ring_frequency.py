import bisect
import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np

TARGET_HZ = 3.5e9
CODE_MAX = 1023

# ring deck figures, the frequency at each sample code in GHz
SAMPLE_FIGURES = {
    200: "ring_freq_200_ghz",
    512: "ring_freq_512_ghz",
    820: "ring_freq_820_ghz",
    1023: "ring_freq_1023_ghz",
}
CODE_FIGURE = "ring_code_3g5"
SUPPLY_FIGURE = "ring_supply_ppm_per_mv"

# the ring's rail follows a code step within a few tenths of a ns in the ring deck, and the DAC's
# rail copies within about 1 ns (ring_dac_copy_settle_ns of the rails deck). 1 ns is taken as the
# time constant, so the model's rail is the slower one and a code step reaches the count later
# than in the circuit. it also smooths the dither more than the circuit does, which leaves the
# mean over a window, the figure that the loop counts, unchanged.
RAIL_TIME_CONSTANT = 1e-9


class RingFigureError(ValueError):
    pass


def _figure(figures, name):
    if name not in figures:
        raise RingFigureError(f"the ring deck printed no {name}")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise RingFigureError(f"{name} = {figures[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise RingFigureError(f"{name} = {value} is not finite")
    return value


def hermite_slopes(codes, frequencies):
    """Derivatives at the points of a monotone cubic (Fritsch and Carlson, harmonic means).

    The end points take the slope of their own interval, which keeps the curve monotone there
    and is the slope used beyond the last points.
    """
    widths = np.diff(codes)
    secants = np.diff(frequencies) / widths
    slopes = np.empty_like(frequencies)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    for k in range(1, len(codes) - 1):
        left, right = secants[k - 1], secants[k]
        if left * right <= 0:
            slopes[k] = 0.0
            continue
        weight_left = 2 * widths[k] + widths[k - 1]
        weight_right = widths[k] + 2 * widths[k - 1]
        slopes[k] = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    return slopes


@dataclass(frozen=True)
class RingCurve:
    """Free-running ring frequency against DAC code and supply.

    codes, frequencies: the points of the curve in code and Hz, increasing in both.
    vdd: supply at which the ring deck ran.
    supply_ppm_per_mv: frequency change for a supply change of 1 mV at fixed code. The supply
        deck prints its size only, and the frequency is taken to rise with the supply.
    """

    codes: tuple
    frequencies: tuple
    vdd: float
    supply_ppm_per_mv: float = 0.0

    def __post_init__(self):
        object.__setattr__(self, "codes", tuple(float(code) for code in self.codes))
        object.__setattr__(self, "frequencies", tuple(float(frequency) for frequency in self.frequencies))
        codes = np.asarray(self.codes, dtype=float)
        frequencies = np.asarray(self.frequencies, dtype=float)
        if codes.size < 2 or codes.size != frequencies.size:
            raise RingFigureError("the ring curve needs at least two points of code and frequency")
        if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies))):
            raise RingFigureError("the ring curve has a point that is not finite")
        if np.any(np.diff(codes) <= 0) or np.any(np.diff(frequencies) <= 0):
            raise RingFigureError("the ring's frequency does not rise with its code: "
                                  + ", ".join(f"{c:.1f}: {f / 1e9:.5f} GHz" for c, f in zip(codes, frequencies)))
        if np.any(frequencies <= 0):
            raise RingFigureError("the ring curve has a frequency that is not positive")

    @cached_property
    def slopes(self):
        return tuple(hermite_slopes(np.asarray(self.codes, dtype=float), np.asarray(self.frequencies, dtype=float)))

    def frequency(self, code, vdd=None):
        """Frequency in Hz at a code (integer or filtered, or an array of them) and a supply.

        A monotone cubic Hermite curve through the points, continued as a straight line with the
        end intervals' slopes beyond them, times 1 + s (vdd - vdd_deck) for the supply.
        """
        if not isinstance(code, (int, float)) and np.ndim(code):
            return np.array([self.frequency(each, vdd) for each in np.ravel(code)]).reshape(np.shape(code))
        codes, frequencies, slopes = self.codes, self.frequencies, self.slopes
        x = float(code)

        if x < codes[0]:
            result = frequencies[0] + slopes[0] * (x - codes[0])
        elif x > codes[-1]:
            result = frequencies[-1] + slopes[-1] * (x - codes[-1])
        else:
            k = min(bisect.bisect_right(codes, x) - 1, len(codes) - 2)
            width = codes[k + 1] - codes[k]
            t = (x - codes[k]) / width
            h00 = (1 + 2 * t) * (1 - t) ** 2
            h10 = t * (1 - t) ** 2
            h01 = t ** 2 * (3 - 2 * t)
            h11 = t ** 2 * (t - 1)
            result = (h00 * frequencies[k] + h10 * width * slopes[k]
                      + h01 * frequencies[k + 1] + h11 * width * slopes[k + 1])

        if vdd is not None:
            result *= 1 + self.supply_ppm_per_mv * 1e-6 * (vdd - self.vdd) * 1e3
        return result

    def code_for(self, frequency, vdd=None):
        """Code (real) at which the ring runs at frequency, by bisection on the monotone curve."""
        low, high = -CODE_MAX, 2 * CODE_MAX
        if not self.frequency(low, vdd) < frequency < self.frequency(high, vdd):
            raise RingFigureError(f"the ring curve does not reach {frequency / 1e9:.4f} GHz")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.frequency(middle, vdd) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def lsb_ppm(self, code, vdd=None):
        """Frequency step of one code at a code, in ppm of the frequency there."""
        return (self.frequency(code + 0.5, vdd) - self.frequency(code - 0.5, vdd)) / self.frequency(code, vdd) * 1e6


def curve_from_figures(figures, vdd, supply_ppm_per_mv=None):
    """The ring curve through the ring deck's figures at one corner.

    The points are the frequencies at codes 200, 512, 820 and 1023, and 3.5 GHz at
    ring_code_3g5. That code comes from a quadratic through the sample codes around it, so it
    is left out where it falls within half a code of a sample code, where it adds nothing.
    supply_ppm_per_mv is taken from figures when not given, and is 0 when neither has it.
    """
    points = {code: _figure(figures, name) * 1e9 for code, name in SAMPLE_FIGURES.items()}
    code_3g5 = _figure(figures, CODE_FIGURE)
    if all(abs(code_3g5 - code) >= 0.5 for code in points):
        points[code_3g5] = TARGET_HZ
    if supply_ppm_per_mv is None:
        supply_ppm_per_mv = _figure(figures, SUPPLY_FIGURE) if SUPPLY_FIGURE in figures else 0.0
    codes = sorted(points)
    return RingCurve(tuple(codes), tuple(points[code] for code in codes), float(vdd), float(supply_ppm_per_mv))


class Rail:
    """First-order low pass from the DAC code to the code that sets the ring.

    The DAC code is held for each interval. The rail's code moves towards it as
    c(t) = code + (c0 - code) exp(-t / tau), and step() returns the mean of c over the interval,
    which sets the ring's mean frequency there to first order.
    """

    def __init__(self, code, time_constant=RAIL_TIME_CONSTANT):
        if time_constant <= 0:
            raise ValueError("the rail's time constant must be positive")
        self.time_constant = time_constant
        self.code = float(code)

    def step(self, code, interval):
        decay = math.exp(-interval / self.time_constant)
        start = self.code - code
        mean = code + start * self.time_constant / interval * (1 - decay)
        self.code = code + start * decay
        return mean
