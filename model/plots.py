"""Datasheet plots"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

BAND_LINE = re.compile(r"^band (\d) at ([0-9.]+) V runs at ([0-9.]+) GHz")
BANDS = 8


def tuning_points(log, least=12):
    """Band, tune voltage and frequency from the vco bench's progress lines, at least LEAST in every band."""
    points = []
    with open(log) as handle:
        for line in handle:
            match = BAND_LINE.match(line.strip())
            if match:
                points.append((int(match[1]), float(match[2]), float(match[3])))
    counts = [sum(1 for code, _, _ in points if code == band) for band in range(BANDS)]
    if min(counts) < least or any(frequency <= 0 for _, _, frequency in points):
        raise MeasureError(f"{log} holds {counts} tuning points a band, expected at least {least} in each "
                           "with a frequency")
    return points, min(counts)


STATE_NAMES = ("off", "bias", "vco", "cal", "settle", "close", "lock", "spread", "fault")


def lock_transient(path):
    """Columns of a lock.txt: time in µs and vtune in V, and band and state when the model wrote it."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] not in (2, 4) or len(data) < 100:
        raise MeasureError(f"{path} is not a lock transient")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} holds a garbled lock transient")
    return [data[:, column] for column in range(data.shape[1])]


NOTE_LINE = re.compile(r"^# corner (\S+), .*clock ([0-9.]+) GHz")


def phase_noise_spectra(path):
    """Corner, clock (GHz), offset frequencies and L(f) by source name from noise.py's phase_noise.txt."""
    try:
        with open(path) as handle:
            note = handle.readline()
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=2, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    match = NOTE_LINE.match(note)
    if not match or len(names) < 3 or names[0] != "frequency_hz" or names[-1] != "total":
        raise MeasureError(f"{path} is not a phase noise table from noise.py")
    if data.shape[1] != len(names) or len(data) < 10:
        raise MeasureError(f"{path} holds {data.shape[1]} columns of {len(data)} rows for {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path} holds a garbled phase noise table")
    spectra = {name.replace("_", " "): data[:, k] for k, name in enumerate(names[1:], start=1)}
    return match[1], float(match[2]), data[:, 0], spectra


def plot_tuning(log, output, pyplot):
    """Tuning curves from the vco bench's progress lines."""
    points, least = tuning_points(log)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(BANDS):
        curve = sorted((vtune, frequency) for code, vtune, frequency in points if code == band)
        axes.plot(*zip(*curve), marker="o", markersize=2.5, linewidth=1, label=f"band {band}")

    # Mark the range that every corner must cover
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_title(f"Tuning curves at tt, schematic oscillator, extracted divider ({least} points a band)", fontsize=9)
    axes.legend(fontsize=6, ncol=4, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def plot_lock(path, output, pyplot):
    columns = lock_transient(path)
    if len(columns) == 2:
        time, vtune = columns
        figure, axes = pyplot.subplots(figsize=(5.5, 3.2), dpi=110)
        axes.plot(time, vtune, linewidth=0.8)
        axes.set_xlabel("time (µs)")
        axes.set_ylabel("vtune (V)")
        axes.set_title("Lock transient, tt, settling run (fitted oscillator and dividers,\n"
                       "transistor detector, pump, filter and bias)", fontsize=9)
        axes.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(output)
        print(f"plots: wrote {output}")
        return

    # Stack vtune, band and state of the model's lock from reset
    time, vtune, band, state = columns
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, figsize=(5.5, 5.0), dpi=110, sharex=True,
                                                    gridspec_kw={"height_ratios": [3, 1.2, 1.6]})
    top.plot(time, vtune, linewidth=0.8)
    top.axhspan(0.30, 0.85, color="0.93", zorder=0)
    top.set_ylabel("vtune (V)")
    top.set_title("Lock from reset, tt, model (fitted blocks, lpf3 cell, logic co-simulated)", fontsize=9)
    middle.step(time, band, where="post", linewidth=0.8, color="C1")
    middle.set_ylabel("band")
    middle.set_yticks(range(0, 8, 2))
    bottom.step(time, state, where="post", linewidth=0.8, color="C2")
    visited = sorted(set(int(code) for code in state))
    bottom.set_yticks(visited)
    bottom.set_yticklabels([STATE_NAMES[code] if code < len(STATE_NAMES) else str(code) for code in visited],
                           fontsize=7)
    bottom.set_xlabel("time from the reset's release (µs)")
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def plot_phase_noise(path, output, pyplot):
    corner, clock, f, spectra = phase_noise_spectra(path)
    total = spectra.pop("total")
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    colours = pyplot.get_cmap("tab10").colors
    for k, (name, level) in enumerate(spectra.items()):
        style = {"color": colours[k]} if k < len(colours) else {"color": "black", "linestyle": "--"}
        axes.semilogx(f, level, linewidth=0.9, label=name, **style)
    axes.semilogx(f, total, linewidth=1.8, color="black", label="total")

    # Leave room below the sources for the legend
    axes.set_ylim(np.floor((total.min() - 55) / 10) * 10, np.ceil((total.max() + 5) / 10) * 10)
    axes.set_xlim(f[0], f[-1])
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    run = os.path.relpath(os.path.dirname(os.path.abspath(path)))
    axes.set_title(f"Phase noise at the {clock:g} GHz core clock by source, {corner}, model estimate (noise.py)\n"
                   f"run {run}, random sources only, MASH quantisation not included", fontsize=8)
    axes.legend(fontsize=5.5, ncol=3, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


PLOTS = {"tuning": plot_tuning, "lock": plot_lock, "phase-noise": plot_phase_noise}


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in PLOTS:
        print("usage: plots.py tuning|lock|phase-noise INPUT OUTPUT.png", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    kind, source, output = arguments
    try:
        PLOTS[kind](source, output, pyplot)
    except MeasureError as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
