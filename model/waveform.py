from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class Waveform:
    def __init__(self, path, names, columns):
        self.path = str(path)
        self.names = list(names)
        self.time = columns[0]
        self._columns = {name.lower(): column for name, column in zip(self.names, columns)}

    def __getitem__(self, name):
        try:
            return self._columns[name.lower()]
        except KeyError:
            raise WaveformError(
                f"{self.path}: no vector '{name}' (vectors: {', '.join(self.names)})"
            ) from None

    def __contains__(self, name):
        return name.lower() in self._columns

    def keys(self):
        return list(self.names)

    def __len__(self):
        return len(self.names)


def read_wrdata(path):
    """Read ngspice wrdata output written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")

    lines = [
        (number, line.split())
        for number, line in enumerate(path.read_text().splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # header
    names = lines[0][1]
    if _is_number(names[0]):
        raise WaveformError(f"{path}: no header line of vector names (set wr_vecnames)")
    if names[0].lower() != "time":
        raise WaveformError(f"{path}: first vector is '{names[0]}', not time")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise WaveformError(f"{path}: repeated vector name in header")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header but no data rows")

    # rows
    data = np.empty((len(lines) - 1, len(names)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}"
            )
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            field = next(field for field in fields if not _is_number(field))
            raise WaveformError(f"{path}: line {number}: '{field}' is not a number") from None
        if not np.all(np.isfinite(data[row])):
            raise WaveformError(f"{path}: line {number}: value is not finite")

    # ngspice repeats a time point at a breakpoint, so only a decrease is an error
    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps < 0):
        row = int(np.argmax(steps < 0)) + 1
        raise WaveformError(f"{path}: line {lines[row + 1][0]}: time decreases")

    return Waveform(path, names, [data[:, k].copy() for k in range(len(names))])


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise WaveformError(f"time has shape {time.shape}, values {values.shape}")
    if len(time) < 2:
        raise WaveformError(f"waveform has {len(time)} points, needs 2 or more")
    if np.any(np.diff(time) < 0):
        raise WaveformError("time decreases")
    return time, values


def crossings(time, values, level, direction="both"):
    """Times at which values cross level, by linear interpolation between samples."""
    if direction not in ("both", "rise", "fall"):
        raise WaveformError(f"direction '{direction}' is not both, rise or fall")
    time, values = _checked(time, values)

    above = values >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    if direction == "rise":
        selected = rise
    elif direction == "fall":
        selected = fall
    else:
        selected = rise | fall

    k = np.flatnonzero(selected)
    t0, t1 = time[k], time[k + 1]
    v0, v1 = values[k], values[k + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, values, instants):
    """Values linearly interpolated at instants, which must lie within the record."""
    time, values = _checked(time, values)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise WaveformError(
            f"instant outside the record {time[0]:.6g} s to {time[-1]:.6g} s"
        )
    return np.interp(instants, time, values)
