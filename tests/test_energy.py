import numpy as np
import pytest

from model.energy import EnergyError, energy_per_bit, integral, mean_power
from model.waveform import read_wrdata

NS = 1e-9


def test_constant_current():
    time = np.array([0.0, 0.3, 1.1, 4.0, 10.0]) * NS
    current = np.full(time.size, -1e-3)

    energy = energy_per_bit(time, 0.7, current, (1.7 * NS, 8.2 * NS))

    assert energy == pytest.approx(0.05e-12, rel=1e-9, abs=0)


def test_time_average_on_uneven_grid():
    # dense in the half that draws 2 mA, sparse in the idle half, repeated point at the step
    busy = np.linspace(0.0, 5.0, 41)
    idle = np.array([5.0, 7.0, 10.0])
    time = np.concatenate([busy, idle]) * NS
    current = np.concatenate([np.full(busy.size, -2e-3), np.zeros(idle.size)])

    energy = energy_per_bit(time, 0.7, current, (0.0, 10.0 * NS))

    assert energy == pytest.approx(0.05e-12, rel=1e-9, abs=0)


def test_window_ends_are_interpolated():
    time = np.array([0.0, 10.0]) * NS
    current = np.array([0.0, -2e-3])

    power = mean_power(time, 0.7, current, (2.0 * NS, 4.0 * NS))

    assert power == pytest.approx(0.7 * 0.6e-3, rel=1e-9, abs=0)


def test_window_ends_on_repeated_point():
    time = np.array([0.0, 5.0, 5.0, 10.0]) * NS
    values = np.array([7.0, 7.0, 1.0, 3.0])

    after_step = integral(time, values, (5.0 * NS, 10.0 * NS))
    before_step = integral(time, values, (0.0, 5.0 * NS))

    assert after_step == pytest.approx(10.0 * NS, rel=1e-9, abs=0)
    assert before_step == pytest.approx(35.0 * NS, rel=1e-9, abs=0)


def test_pulse_outside_window_does_not_count():
    time = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 3.0, 4.0, 10.0]) * NS
    current = np.full(time.size, -1e-3)
    current[[2, 3]] = -100e-3

    energy = energy_per_bit(time, 0.7, current, (3.0 * NS, 10.0 * NS))

    assert energy == pytest.approx(0.05e-12, rel=1e-9, abs=0)


def test_supply_voltage_waveform():
    time = np.array([0.0, 1.0, 2.0]) * NS
    voltage = np.array([0.7, 0.7, 0.7])
    current = np.array([-1e-3, -1e-3, -1e-3])

    energy = energy_per_bit(time, voltage, current, (0.0, 2.0 * NS), bit_rate=7e9)

    assert energy == pytest.approx(0.1e-12, rel=1e-9, abs=0)


def test_reads_supply_from_ngspice_rows(cases):
    wave = read_wrdata(cases / "ngspice_rows.txt")

    # i(vdd_slice) falls linearly from -70 uA at 50 ps to 0 at 70 ps in this file
    energy = energy_per_bit(wave.time, 0.7, wave["i(vdd_slice)"], (50e-12, 70e-12))

    assert energy == pytest.approx(0.7 * 35e-6 / 14e9, rel=1e-6, abs=0)


def test_termination_apart():
    time = np.array([0.0, 2.0, 4.0]) * NS
    slice_current = np.full(time.size, -1e-3)
    termination_current = np.full(time.size, -4e-3)
    window = (0.5 * NS, 3.5 * NS)

    slice_energy = energy_per_bit(time, 0.7, slice_current, window)
    termination_energy = energy_per_bit(time, 0.7, termination_current, window)

    assert slice_energy == pytest.approx(0.05e-12, rel=1e-9, abs=0)
    assert termination_energy == pytest.approx(0.2e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("window, message", [
    ((-1.0 * NS, 2.0 * NS), "outside the record"),
    ((2.0 * NS, 11.0 * NS), "outside the record"),
    ((12.0 * NS, 14.0 * NS), "outside the record"),
    ((3.0 * NS, 3.0 * NS), "is empty"),
])
def test_bad_window_raises(window, message):
    time = np.array([0.0, 5.0, 10.0]) * NS
    current = np.full(time.size, -1e-3)

    with pytest.raises(EnergyError, match=message):
        energy_per_bit(time, 0.7, current, window)


def test_absorbing_source_raises():
    time = np.array([0.0, 5.0, 10.0]) * NS

    with pytest.raises(EnergyError, match="absorbs"):
        energy_per_bit(time, 0.7, np.full(time.size, 1e-3), (0.0, 10.0 * NS))


def test_mismatched_arrays_raise():
    time = np.array([0.0, 5.0, 10.0]) * NS

    with pytest.raises(EnergyError, match="supply current has shape"):
        energy_per_bit(time, 0.7, np.full(4, -1e-3), (0.0, 10.0 * NS))
    with pytest.raises(EnergyError, match="supply voltage has shape"):
        energy_per_bit(time, np.full(2, 0.7), np.full(3, -1e-3), (0.0, 10.0 * NS))
