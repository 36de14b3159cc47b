"""Read channel, an RLGC ladder of a DRAM package section and a board trace.

The element values are made here alone. bench/models/channel.sp is written
from them, and the ABCD evaluation below uses the same rounded values.
"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

PORT_OHM = 50.0
UNIT_INTERVAL = 1.0 / 14e9
EDGE_2080 = 18e-12
LOSS_FREQUENCY = 7e9
COMMAND = "python3 -m model.channel --write bench/models/channel.sp"


@dataclass(frozen=True)
class Segment:
    name: str
    impedance: float
    delay: float
    sections: int
    resistance_dc: float
    skin_ohm_1ghz: float
    loss_tangent: float


# near end (DRAM) first
SEGMENTS = (
    Segment("package", impedance=40.0, delay=40e-12, sections=8,
            resistance_dc=0.3, skin_ohm_1ghz=4.5, loss_tangent=0.02),
    Segment("board", impedance=46.0, delay=210e-12, sections=42,
            resistance_dc=0.5, skin_ohm_1ghz=17.4, loss_tangent=0.025),
)

# Geometric branch corners make the skin resistance follow sqrt(f) within 6%
# and the dielectric conductance follow f within 8%, from 0.5 to 25 GHz.
SKIN_CORNERS = tuple(45e6 * 8.5 ** k for k in range(4))
DIELECTRIC_CORNERS = tuple(450e6 * 7.75 ** k for k in range(3))
FIT_BAND = (0.5e9, 25e9)
DIGITS = 5


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


@dataclass(frozen=True)
class Series:
    resistance: float
    inductance: float
    branches: tuple

    def impedance(self, omega):
        total = self.resistance + 1j * omega * self.inductance
        for resistance, inductance in self.branches:
            total = total + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
        return total

    def half(self):
        return Series(rounded(self.resistance / 2), rounded(self.inductance / 2),
                      tuple((rounded(r / 2), rounded(l / 2)) for r, l in self.branches))


@dataclass(frozen=True)
class Shunt:
    capacitance: float
    branches: tuple

    def admittance(self, omega):
        total = 1j * omega * self.capacitance
        for resistance, capacitance in self.branches:
            total = total + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
        return total


def _band():
    return np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 200)


def _branch_scale(corners, exponent):
    frequencies = _band()
    ratio = (frequencies[:, None] / np.array(corners)) ** 2
    weights = (np.array(corners) / 1e9) ** exponent
    shape = (weights * ratio / (1 + ratio)).sum(axis=1)
    target = (frequencies / 1e9) ** exponent
    return float(np.exp(np.mean(np.log(target / shape)))), weights


def section_elements(segment):
    step = segment.delay / segment.sections
    scale, weights = _branch_scale(SKIN_CORNERS, 0.5)
    skin = []
    for corner, weight in zip(SKIN_CORNERS, weights):
        resistance = segment.skin_ohm_1ghz / segment.sections * scale * weight
        skin.append((rounded(resistance), rounded(resistance / (2 * math.pi * corner))))

    # external inductor makes up the section's inductance at the loss frequency
    omega = 2 * math.pi * LOSS_FREQUENCY
    internal = sum(l / (1 + (omega * l / r) ** 2) for r, l in skin)
    series = Series(rounded(segment.resistance_dc / segment.sections),
                    rounded(segment.impedance * step - internal), tuple(skin))

    # conductance target at 1 GHz is omega C tan(delta) of the section
    capacitance = step / segment.impedance
    scale, weights = _branch_scale(DIELECTRIC_CORNERS, 1.0)
    conductance_1ghz = 2 * math.pi * 1e9 * capacitance * segment.loss_tangent
    dielectric = []
    for corner, weight in zip(DIELECTRIC_CORNERS, weights):
        conductance = conductance_1ghz * scale * weight
        dielectric.append((rounded(1 / conductance), rounded(conductance / (2 * math.pi * corner))))

    # main capacitor makes up the section's capacitance at the loss frequency
    branch_part = sum(c / (1 + (omega * r * c) ** 2) for r, c in dielectric)
    shunt = Shunt(rounded(capacitance - branch_part), tuple(dielectric))
    return series, shunt


def chain(segment):
    """T sections in a row, so the segment starts and ends on half a series element."""
    series, shunt = section_elements(segment)
    half = series.half()
    elements = [half]
    for index in range(segment.sections):
        elements += [shunt, series if index < segment.sections - 1 else half]
    return elements


def ladder(segments=SEGMENTS):
    return [element for segment in segments for element in chain(segment)]


def abcd(frequencies, elements=None):
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    a = np.ones_like(omega, dtype=complex)
    b = np.zeros_like(a)
    c = np.zeros_like(a)
    d = np.ones_like(a)
    for element in ladder() if elements is None else elements:
        if hasattr(element, "impedance"):
            z = element.impedance(omega)
            b = a * z + b
            d = c * z + d
        else:
            y = element.admittance(omega)
            a = a + b * y
            c = c + d * y
    return a, b, c, d


def s21(frequencies, elements=None, port=PORT_OHM):
    a, b, c, d = abcd(frequencies, elements)
    return 2 / (a + b / port + c * port + d)


def insertion_loss_db(frequency=LOSS_FREQUENCY, elements=None):
    return float(-20 * np.log10(np.abs(s21(np.atleast_1d(frequency), elements))[0]))


def _ramp(edge):
    return edge / 0.6


def pulse_source(time, amplitude=1.0, width=UNIT_INTERVAL, edge=EDGE_2080, start=50e-12):
    """Open-circuit source pulse with linear edges, width at 50%."""
    ramp = _ramp(edge)
    corners = [start, start + ramp, start + width, start + width + ramp]
    return np.interp(time, corners, [0, amplitude, amplitude, 0])


def pulse_spectrum(frequencies, amplitude=1.0, width=UNIT_INTERVAL, edge=EDGE_2080, start=50e-12):
    ramp = _ramp(edge)
    centre = start + ramp / 2 + width / 2
    f = np.asarray(frequencies, dtype=float)
    return amplitude * width * np.sinc(f * width) * np.sinc(f * ramp) * np.exp(-2j * np.pi * f * centre)


def pulse_from_s21(frequencies, values, step=1e-12, **pulse):
    """Load voltage for a pulse from a 50 ohm source, given S21 on a grid 0, df, 2 df, ..."""
    frequencies = np.asarray(frequencies, dtype=float)
    spacing = frequencies[1] - frequencies[0]
    if frequencies[0] != 0 or not np.allclose(np.diff(frequencies), spacing, rtol=1e-6, atol=0):
        raise ValueError("pulse_from_s21 needs a uniform frequency grid from 0")
    period = 1 / spacing
    count = int(round(period / step))
    bins = count // 2 + 1
    if len(frequencies) > bins:
        raise ValueError("time step too coarse for the frequency grid")
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[:len(frequencies)] = np.asarray(values) * pulse_spectrum(frequencies, **pulse) / 2
    volts = np.fft.irfft(spectrum, n=count) / (period / count)
    return np.arange(count) * (period / count), volts


def pulse_response(spacing=50e6, top=100e9, step=1e-12, elements=None, **pulse):
    frequencies = np.arange(0, top + spacing / 2, spacing)
    return pulse_from_s21(frequencies, s21(frequencies, elements), step=step, **pulse)


def netlist(segments=SEGMENTS):
    lines = [f"* generated by {COMMAND}",
             "* do not edit, change model/channel.py and regenerate",
             ".subckt channel near far vss"]
    node = "near"
    count = 0
    for segment_index, segment in enumerate(segments):
        last = segment_index == len(segments) - 1
        lines.append(f"* {segment.name}: {segment.impedance:g} ohm, {segment.delay * 1e12:g} ps, "
                     f"{segment.sections} sections")
        elements = chain(segment)
        for position, element in enumerate(elements):
            count += 1
            tag = f"{segment.name[0]}{count}"
            if isinstance(element, Series):
                end = "far" if last and position == len(elements) - 1 else f"n{count}"
                lines += _series_lines(tag, node, end, element)
                node = end
            else:
                lines += _shunt_lines(tag, node, element)
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def _series_lines(tag, start, end, element):
    inner = [f"{tag}_{k}" for k in range(len(element.branches) + 1)]
    lines = [f"R{tag} {start} {inner[0]} {element.resistance:.{DIGITS}g}"]
    for k, (resistance, inductance) in enumerate(element.branches):
        lines.append(f"R{tag}_{k} {inner[k]} {inner[k + 1]} {resistance:.{DIGITS}g}")
        lines.append(f"L{tag}_{k} {inner[k]} {inner[k + 1]} {inductance:.{DIGITS}g}")
    lines.append(f"L{tag} {inner[-1]} {end} {element.inductance:.{DIGITS}g}")
    return lines


def _shunt_lines(tag, node, element):
    lines = [f"C{tag} {node} vss {element.capacitance:.{DIGITS}g}"]
    for k, (resistance, capacitance) in enumerate(element.branches):
        lines.append(f"R{tag}_{k} {node} {tag}_g{k} {resistance:.{DIGITS}g}")
        lines.append(f"C{tag}_{k} {tag}_g{k} vss {capacitance:.{DIGITS}g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.channel")
    parser.add_argument("--write", metavar="PATH", help="write the SPICE subcircuit")
    args = parser.parse_args(argv)
    if args.write:
        Path(args.write).write_text(netlist())
    delay = sum(segment.delay for segment in SEGMENTS)
    print(f"channel_loss_model_db = {insertion_loss_db():.4f}")
    print(f"channel_delay_ps = {delay * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
