# Oscillator drift figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from vco_post import BenchError, grid, read_table  # noqa: E402
from vco_post import settle as settle_band_grid  # noqa: E402

TEMPERATURES = (-40.0, 125.0)
TUNES = (0.30, 0.57, 0.85)
BANDS = 8
COLUMNS = ("index_row", "temp_c", "band_code", "tune_v", "early_hz", "late_hz", "runs")
POINTS_FILE = "drift_points.txt"
# The windows are 1.75 ns long, and 0.875 MHz is the drift rate of 1 MHz between windows of 2 ns
SETTLE_LIMIT_HZ = 0.875e6

# Reference, ratios and spreading that calibration must serve
REFERENCE_HZ = 150e6
RATIOS = np.round(np.arange(12.94, 13.67 + 1e-9, 0.01), 2)
HALF_SPREAD = 0.0025


def say(text):
    print(f"drift_post: {text}", flush=True)


def read_points(path):
    """Late and early frequencies indexed [temperature, band, tune]."""
    data = read_table(path, COLUMNS)
    result = {"f_early": [], "f_late": []}
    for temperature in TEMPERATURES:
        rows = data[np.abs(data[:, COLUMNS.index("temp_c")] - temperature) < 1e-6]
        if len(rows) != BANDS * len(TUNES):
            raise BenchError(f"{len(rows)} points at {temperature:g} C, expected {BANDS * len(TUNES)}")
        points = grid(rows, ("early_hz", "late_hz"), list(range(BANDS)), TUNES, COLUMNS)
        result["f_early"].append(points["early_hz"])
        result["f_late"].append(points["late_hz"])
    if len(data) != len(TEMPERATURES) * BANDS * len(TUNES):
        raise BenchError(f"{len(data)} points, some at a temperature outside the run")
    return {name: np.array(values) for name, values in result.items()}


def settle(points):
    """Largest difference of a point's two windows at either temperature, judged as the vco bench judges it."""
    worst = 0.0
    for temperature, early, late in zip(TEMPERATURES, points["f_early"], points["f_late"]):
        try:
            worst = max(worst, settle_band_grid({"f_early": early, "f_late": late}, SETTLE_LIMIT_HZ))
        except BenchError as error:
            raise BenchError(f"at {temperature:g} C, {error}") from None
    return worst


def pick_band(middle, centre):
    """Band whose 0.57 V frequency lies nearest the spread's centre, the lower band on a tie."""
    miss = np.abs(np.asarray(middle, dtype=float) - centre)
    return int(np.flatnonzero(miss == miss.min())[0])


def room(frequency, ratios=RATIOS):
    """Least room past the spread's ends, calibrated at one temperature and run at the other.

    frequency is indexed [temperature, band, tune]. Returns the room in % of the centre, the
    ratio, the calibration temperature's index and the side (+1 past the top end toward 0.30 V,
    -1 past the bottom end toward 0.85 V)."""
    middle = TUNES.index(0.57)
    worst = None
    for calibrated in range(len(TEMPERATURES)):
        running = 1 - calibrated
        for ratio in ratios:
            centre = 2 * REFERENCE_HZ * ratio * (1 - HALF_SPREAD)
            band = pick_band(frequency[calibrated, :, middle], centre)
            above = (frequency[running, band, 0] - centre * (1 + HALF_SPREAD)) / centre * 100
            below = (centre * (1 - HALF_SPREAD) - frequency[running, band, -1]) / centre * 100
            for value, side in ((above, 1), (below, -1)):
                if worst is None or value < worst[0]:
                    worst = (float(value), float(ratio), calibrated, side)
    return worst


def shifts(frequency):
    """Frequency shift from -40 to 125 C at each point, and the shift of the gain on each side of 0.57 V, in %."""
    cold, hot = frequency
    shift = (hot / cold - 1) * 100
    steps = np.diff(np.asarray(TUNES))
    gain_cold = -np.diff(cold, axis=1) / steps
    gain_hot = -np.diff(hot, axis=1) / steps
    return shift, (gain_hot / gain_cold - 1) * 100


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run through signoff")
    path = Path(folder) / POINTS_FILE
    say(f"reading {path}")
    points = read_points(path)
    worst = settle(points)
    frequency = points["f_late"]
    shift, gain_shift = shifts(frequency)
    for band in range(BANDS):
        say(f"band {band} shifts {shift[band, 0]:+.3f}, {shift[band, 1]:+.3f}, {shift[band, 2]:+.3f} % at 0.30, 0.57, "
            f"0.85 V and its gain {gain_shift[band, 0]:+.2f}, {gain_shift[band, 1]:+.2f} % below and above 0.57 V")
    least, ratio, calibrated, side = room(frequency)
    running = 1 - calibrated
    say(f"least room when calibrated at {TEMPERATURES[calibrated]:g} C and run at {TEMPERATURES[running]:g} C, "
        + ("above the spread, toward 0.30 V" if side > 0 else "below the spread, toward 0.85 V") + f", at ratio {ratio:.2f}")
    print(f"shift_max_pct = {float(np.max(np.abs(shift))):.6g}")
    print(f"kvco_shift_max_pct = {float(np.max(np.abs(gain_shift))):.6g}")
    print(f"room_min_pct = {least:.6g}")
    print(f"room_ratio = {ratio:.6g}")
    print(f"settle_max_mhz = {worst / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"drift_post: failed: {error}", file=sys.stderr)
        sys.exit(1)
