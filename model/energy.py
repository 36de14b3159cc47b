import numpy as np


class EnergyError(ValueError):
    pass


def _value_right(time, values, instant):
    k = np.searchsorted(time, instant, side="right") - 1
    slope = (values[k + 1] - values[k]) / (time[k + 1] - time[k])
    return values[k] + slope * (instant - time[k])


def _value_left(time, values, instant):
    k = np.searchsorted(time, instant, side="left")
    slope = (values[k] - values[k - 1]) / (time[k] - time[k - 1])
    return values[k - 1] + slope * (instant - time[k - 1])


def integral(time, values, window):
    """Trapezoid integral of values over exactly window = (start, stop)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start, stop = window
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise EnergyError(f"time has shape {time.shape}, values {values.shape}")
    if np.any(np.diff(time) < 0):
        raise EnergyError("time decreases")
    if not stop > start:
        raise EnergyError(f"window {start:.6g} s to {stop:.6g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise EnergyError(
            f"window {start:.6g} s to {stop:.6g} s is outside the record "
            f"{time[0]:.6g} s to {time[-1]:.6g} s"
        )

    # ends take the value on the window's side of a repeated breakpoint
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    y = np.concatenate([[_value_right(time, values, start)], values[inside],
                        [_value_left(time, values, stop)]])
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def mean_power(time, voltage, current, window):
    """Mean power in watts delivered by a voltage source over window."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim and voltage.shape != np.shape(time):
        raise EnergyError(f"supply voltage has shape {voltage.shape}, time {np.shape(time)}")
    if current.shape != np.shape(time):
        raise EnergyError(f"supply current has shape {current.shape}, time {np.shape(time)}")

    # ngspice's i(vsource) flows into the positive terminal, so a delivering source reads negative
    power = -voltage * current

    start, stop = window
    mean = integral(time, power, window) / (stop - start)
    # a reversed source would give a negative energy that passes any upper limit
    if mean < 0:
        raise EnergyError(f"source absorbs {-mean:.4g} W on average, so it is no supply")
    return mean


def energy_per_bit(time, voltage, current, window, bit_rate=14e9):
    """Mean delivered power over window divided by the bit rate, in joules per bit."""
    return mean_power(time, voltage, current, window) / bit_rate
