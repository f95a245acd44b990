"""Datasheet plots"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

BAND_LINE = re.compile(r"^band (\d) at ([0-9.]+) V runs at ([0-9.]+) GHz")


def tuning_points(log):
    """Band, tune voltage and frequency from the vco bench's progress lines."""
    points = []
    with open(log) as handle:
        for line in handle:
            match = BAND_LINE.match(line.strip())
            if match:
                points.append((int(match[1]), float(match[2]), float(match[3])))
    if len(points) != 24:
        raise MeasureError(f"{log} holds {len(points)} tuning points, expected 24")
    return points


def lock_transient(path):
    """Time in µs and vtune in V from the settling run's lock.txt."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 100:
        raise MeasureError(f"{path} is not a lock transient")
    return data[:, 0], data[:, 1]


def plot_tuning(log, output, pyplot):
    points = tuning_points(log)
    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in range(8):
        voltages = [vtune for code, vtune, _ in points if code == band]
        frequencies = [frequency for code, _, frequency in points if code == band]
        axes.plot(voltages, frequencies, marker="o", markersize=3, label=f"band {band}")

    # Mark the range that every corner must cover
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0)
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("oscillator frequency (GHz)")
    axes.set_title("Tuning curves, tt, schematic (vco bench)", fontsize=9)
    axes.legend(fontsize=6, ncol=4, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def plot_lock(path, output, pyplot):
    time, vtune = lock_transient(path)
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


def main(arguments):
    if len(arguments) != 3 or arguments[0] not in ("tuning", "lock"):
        print("usage: plots.py tuning|lock INPUT OUTPUT.png", file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    kind, source, output = arguments
    try:
        if kind == "tuning":
            plot_tuning(source, output, pyplot)
        else:
            plot_lock(source, output, pyplot)
    except MeasureError as error:
        print(f"plots: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
