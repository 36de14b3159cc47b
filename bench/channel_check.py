#!/usr/bin/env python3
"""Channel loss at 7 GHz and pulse response, ngspice against the ABCD model."""
import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel  # noqa: E402

DECKS = ROOT / "bench" / "decks"
AC_DECK = "channel_ac.sp"
PULSE_DECK = "channel_pulse.sp"
AC_DATA = "channel_ac.txt"
PULSE_DATA = "channel_pulse.txt"
STEP = 1e-12
FAILURE = re.compile(r"(?i)^\s*error|aborted|timestep too small|unable to open|could not find|undefined")


class CheckError(RuntimeError):
    pass


class WaveformError(CheckError):
    pass


def read_waveform(path, columns):
    """Numbers of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")
    if len(lines[0].split()) != columns:
        raise WaveformError(f"{path}: header '{lines[0].strip()}' does not name {columns} columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != columns:
            raise WaveformError(f"{path}: garbled waveform data at line {number}, expected {columns} numbers")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: waveform file holds {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: waveform data holds nan or inf")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: first column does not rise monotonically")
    return data


def stage(deck, rundir):
    """Copy a deck into the run folder with the project's own includes made absolute."""
    lines = []
    for line in (DECKS / deck).read_text().splitlines():
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".include" and (ROOT / words[1].strip()).is_file():
            line = f".include {ROOT / words[1].strip()}"
        lines.append(line)
    (rundir / deck).write_text("\n".join(lines) + "\n")


def run_deck(rundir, deck, outputs):
    rundir = Path(rundir)
    for name in outputs:
        (rundir / name).unlink(missing_ok=True)
    stage(deck, rundir)
    log = rundir / (Path(deck).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=rundir, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CheckError(f"ngspice on {deck} did not run: {error}") from None
    log.write_text(done.stdout + done.stderr)
    bad = [line.strip() for line in (done.stdout + done.stderr).splitlines() if FAILURE.search(line)]
    if done.returncode or bad:
        detail = "; ".join(bad[:3]) or f"exit code {done.returncode}"
        raise CheckError(f"ngspice failed on {deck} ({detail}), see {log}")


def ac_response(rundir):
    data = read_waveform(Path(rundir) / AC_DATA, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loss_at(frequencies, values, frequency=channel.LOSS_FREQUENCY):
    index = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-9, atol=0))
    if index.size != 1:
        raise CheckError(f"the ac data hold no point at {frequency / 1e9:g} GHz")
    return float(-20 * np.log10(abs(values[index[0]])))


def pulse_error_pct(time, volts, references):
    """Largest difference from any reference, in percent of the transient peak."""
    peak = np.max(np.abs(volts))
    worst = 0.0
    for reference_time, reference_volts in references:
        difference = np.abs(volts - np.interp(time, reference_time, reference_volts))
        worst = max(worst, float(difference.max()))
    return 100 * worst / peak


def measure(rundir):
    rundir = Path(rundir)
    run_deck(rundir, AC_DECK, [AC_DATA])
    run_deck(rundir, PULSE_DECK, [PULSE_DATA])

    frequencies, values = ac_response(rundir)
    pulse = read_waveform(rundir / PULSE_DATA, 3)
    time, volts, source = pulse[:, 0], pulse[:, 1], pulse[:, 2]

    # The FFT side uses the model's pulse, so the deck's source must be the same one.
    mismatch = np.abs(source - channel.pulse_source(time)).max()
    if mismatch > 0.01:
        raise CheckError(f"{PULSE_DECK} drives a pulse {mismatch:.3f} V away from the model's pulse")

    try:
        from_ac = channel.pulse_from_s21(frequencies, values, step=STEP)
    except ValueError as error:
        raise CheckError(f"{AC_DATA}: {error}") from None
    from_model = channel.pulse_response(step=STEP)

    return {
        "channel_loss_db": loss_at(frequencies, values),
        "channel_loss_model_db": channel.insertion_loss_db(),
        "channel_pulse_error_pct": pulse_error_pct(time, volts, [from_ac, from_model]),
        "channel_pulse_peak_v": float(volts.max()),
    }, (frequencies, values, time, volts, from_ac, from_model)


def plot(path, waves):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequencies, values, time, volts, from_ac, from_model = waves
    shown = frequencies <= 20e9
    figure, (loss_axis, pulse_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    model_loss = -20 * np.log10(np.abs(channel.s21(frequencies[shown])))
    loss_axis.plot(frequencies[shown] / 1e9, model_loss, label="ABCD model")
    loss_axis.plot(frequencies[shown][::8] / 1e9, -20 * np.log10(np.abs(values[shown][::8])), "o",
                   markersize=3, label="ngspice ac")
    loss_axis.axvline(7, color="grey", linewidth=0.5)
    loss_axis.set_xlabel("frequency (GHz)")
    loss_axis.set_ylabel("insertion loss (dB)")
    loss_axis.legend(frameon=False)
    loss_axis.grid(alpha=0.3)

    window = time <= 1.5e-9
    pulse_axis.plot(time[window] * 1e9, volts[window], label="ngspice transient")
    for (reference_time, reference_volts), label, style in ((from_ac, "FFT of ngspice S21", "--"),
                                                            (from_model, "FFT of model S21", ":")):
        keep = reference_time <= 1.5e-9
        pulse_axis.plot(reference_time[keep] * 1e9, reference_volts[keep], style, label=label)
    pulse_axis.set_xlabel("time (ns)")
    pulse_axis.set_ylabel("load voltage (V), 1 V source")
    pulse_axis.legend(frameon=False, fontsize=8)
    pulse_axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="channel_check.py")
    parser.add_argument("rundir", help="run folder, where the decks run and write their data")
    parser.add_argument("--plot", metavar="PATH", help="write the loss and pulse plot as PNG")
    args = parser.parse_args(argv)
    rundir = Path(args.rundir)
    if not rundir.is_dir():
        print(f"channel_check: no run folder {rundir}", file=sys.stderr)
        return 1
    try:
        figures, waves = measure(rundir.resolve())
    except CheckError as error:
        print(f"channel_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.plot:
        plot(args.plot, waves)
    return 0


if __name__ == "__main__":
    sys.exit(main())
