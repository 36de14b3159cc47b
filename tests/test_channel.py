import importlib.util
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402
from model.channel import Series, Shunt  # noqa: E402

spec = importlib.util.spec_from_file_location("channel_check", ROOT / "bench" / "channel_check.py")
channel_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel_check)

CASES = ROOT / "tests" / "cases"
FREQUENCIES = np.array([0.0, 1e9, 7e9, 20e9])


@dataclass(frozen=True)
class ShuntResistor:
    resistance: float

    def admittance(self, omega):
        return np.full_like(omega, 1 / self.resistance, dtype=complex)


@pytest.mark.parametrize("resistance", [10.0, 50.0, 300.0])
def test_series_resistor(resistance):
    values = channel.s21(FREQUENCIES, [Series(resistance, 0.0, ())])
    assert np.allclose(values, 100 / (100 + resistance), rtol=1e-12)


@pytest.mark.parametrize("resistance", [10.0, 25.0, 200.0])
def test_shunt_resistor(resistance):
    values = channel.s21(FREQUENCIES, [ShuntResistor(resistance)])
    assert np.allclose(values, 2 * resistance / (2 * resistance + 50), rtol=1e-12)


def test_series_inductor_lags():
    inductance = 1e-9
    values = channel.s21(FREQUENCIES, [Series(0.0, inductance, ())])
    expected = 100 / (100 + 2j * math.pi * FREQUENCIES * inductance)
    assert np.allclose(values, expected, rtol=1e-12)
    assert np.all(np.angle(values[1:]) < 0)


def test_lossless_section():
    elements = [Series(0.0, 1e-10, ()), Shunt(4e-14, ()), Series(0.0, 1e-10, ())]
    a, b, c, d = channel.abcd(FREQUENCIES, elements)
    through = channel.s21(FREQUENCIES, elements)
    reflected = (a + b / 50 - c * 50 - d) / (a + b / 50 + c * 50 + d)
    assert abs(through[0]) == pytest.approx(1.0, abs=1e-12)
    assert np.allclose(np.abs(through) ** 2 + np.abs(reflected) ** 2, 1.0, atol=1e-12)
    assert np.allclose(a * d - b * c, 1.0, atol=1e-12)


def test_skin_and_dielectric_branches_grow():
    series, shunt = channel.section_elements(channel.SEGMENTS[1])
    low, high = 2 * math.pi * np.array([1e9, 16e9])
    resistance = series.impedance(np.array([low, high])).real - series.resistance
    conductance = shunt.admittance(np.array([low, high])).real
    assert resistance[1] / resistance[0] == pytest.approx(4.0, rel=0.15)
    assert conductance[1] / conductance[0] == pytest.approx(16.0, rel=0.15)


def test_channel_loss_in_band():
    assert 7.0 <= channel.insertion_loss_db(7e9) <= 7.5


def test_spice_view_is_current():
    text = (ROOT / "bench" / "models" / "channel.sp").read_text()
    assert text == channel.netlist(), "regenerate with " + channel.COMMAND


def test_pulse_through_and_delay():
    frequencies = np.arange(0, 100e9 + 1, 50e6)
    time, volts = channel.pulse_from_s21(frequencies, np.ones_like(frequencies, dtype=complex))
    expected = channel.pulse_source(time) / 2
    assert volts.max() == pytest.approx(0.5, abs=0.005)
    assert np.abs(volts - expected).max() < 0.01

    delay = 200e-12
    time, late = channel.pulse_from_s21(frequencies, np.exp(-2j * math.pi * frequencies * delay))
    assert time[np.argmax(late)] == pytest.approx(time[np.argmax(volts)] + delay, abs=2e-12)


def test_pulse_needs_grid_from_zero():
    frequencies = np.arange(1, 101) * 50e6
    with pytest.raises(ValueError):
        channel.pulse_from_s21(frequencies, np.ones(100))


def test_pulse_error_takes_worst_in_both_orders():
    time = np.linspace(0, 1e-9, 101)
    volts = np.sin(np.pi * time / 1e-9)
    close = (time, volts + 0.01)
    far = (time, volts - 0.04)
    assert channel_check.pulse_error_pct(time, volts, [close, far]) == pytest.approx(4.0)
    assert channel_check.pulse_error_pct(time, volts, [far, close]) == pytest.approx(4.0)


def test_reader_takes_wrdata():
    data = channel_check.read_waveform(CASES / "channel_ac_good.txt", 3)
    assert data.shape == (3, 3)
    assert data[2, 0] == 1e8


@pytest.mark.parametrize("name", ["channel_ac_garbled.txt", "channel_ac_short_row.txt", "no_such_file.txt"])
def test_reader_rejects_bad_files(name):
    with pytest.raises(channel_check.WaveformError, match=name):
        channel_check.read_waveform(CASES / name, 3)


def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("broken deck\n.include no_such_model.sp\n.op\n.end\n")
    monkeypatch.setattr(channel_check, "DECKS", tmp_path)
    rundir = tmp_path / "run"
    rundir.mkdir()
    with pytest.raises(channel_check.CheckError, match="ngspice failed"):
        channel_check.run_deck(rundir, "broken.sp", ["broken.txt"])
