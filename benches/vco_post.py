# Oscillator bench figures

import math
import os
import sys
from pathlib import Path

import numpy as np

TUNES = (0.30, 0.39, 0.48, 0.57, 0.665, 0.76, 0.85)
BANDS = 8
MIDDLE = 0.57
COLUMNS = ("index_row", "band_code", "tune_v", "early_hz", "late_hz", "amplitude_v", "common_v", "tail_a",
           "tail_margin_v", "tail_least_v", "runs")
POINTS_FILE = "vco_points.txt"

# Two windows of a point may differ by this much, or the bench gives no figures. The windows
# are 1.2 ns long, and 0.6 MHz between them is the drift rate that 1 MHz was between windows
# of 2 ns.
SETTLE_LIMIT_HZ = 0.6e6

# Ratio ends with spreading, 12.94 x 2 x 150 MHz less the 0.5 % spread and 13.67 x 2 x 150 MHz
RATIO_LOW_HZ = 3863e6
RATIO_HIGH_HZ = 4101e6


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"vco_post: {text}", flush=True)


def read_table(path, columns):
    """Rows of a wrdata table with exactly these column names, every value finite."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no bench output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or tuple(lines[0]) != tuple(columns):
        raise BenchError(f"{path}: expected the columns {' '.join(columns)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: garbled bench output ({error})") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(columns):
        raise BenchError(f"{path}: expected rows of {len(columns)} values")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return data


def grid(data, names, bands, tunes, columns):
    """Arrays indexed [band, tune] of the named columns, each point present exactly once."""
    index = {name: columns.index(name) for name in names}
    result = {name: np.full((len(bands), len(tunes)), np.nan) for name in names}
    seen = set()
    for row in data:
        code, volts = row[columns.index("band_code")], row[columns.index("tune_v")]
        band = int(round(code))
        matches = [k for k, tune in enumerate(tunes) if abs(volts - tune) < 1e-6]
        if band not in bands or abs(code - band) > 1e-9 or len(matches) != 1:
            raise BenchError(f"a point at band {code:g}, {volts:g} V is not in the sweep")
        key = (bands.index(band), matches[0])
        if key in seen:
            raise BenchError(f"band {band} at {tunes[matches[0]]:g} V is given twice")
        seen.add(key)
        for name, column in index.items():
            result[name][key] = row[column]
    missing = [(bands[b], tunes[t]) for b in range(len(bands)) for t in range(len(tunes)) if (b, t) not in seen]
    if missing:
        raise BenchError(f"{len(missing)} points are missing, the first band {missing[0][0]} at {missing[0][1]:g} V")
    return result


def read_points(path):
    data = read_table(path, COLUMNS)
    names = ("early_hz", "late_hz", "amplitude_v", "common_v", "tail_a", "tail_margin_v", "tail_least_v")
    points = grid(data, names, list(range(BANDS)), TUNES, COLUMNS)
    return {"f_early": points["early_hz"], "f_late": points["late_hz"], "amplitude": points["amplitude_v"],
            "common": points["common_v"], "tail": points["tail_a"], "tail_margin": points["tail_margin_v"],
            "tail_least": points["tail_least_v"]}


def settle(points, limit=SETTLE_LIMIT_HZ):
    """Largest difference of a point's two windows; a point without frequency or past the limit stops the bench."""
    early, late = points["f_early"], points["f_late"]
    dead = np.argwhere((early <= 0) | (late <= 0))
    if len(dead):
        band, tune = dead[0]
        raise BenchError(f"{len(dead)} points did not oscillate, the first band {band} at {TUNES[tune]:g} V")
    worst = float(np.max(np.abs(late - early)))
    if worst > limit:
        band, tune = np.unravel_index(int(np.argmax(np.abs(late - early))), late.shape)
        raise BenchError(f"band {band} at {TUNES[tune]:g} V was still moving by {worst / 1e6:.3f} MHz")
    return worst


def local_slopes(frequency, tunes=TUNES):
    """Local gain between adjacent tune points, positive where the frequency falls as vtune rises."""
    steps = np.diff(np.asarray(tunes, dtype=float))
    return -np.diff(frequency, axis=-1) / steps


def figures(points, tunes=TUNES):
    """The bench's figures from the late window of every point."""
    frequency = points["f_late"]
    middle = tunes.index(MIDDLE)
    top, bottom, centre = frequency[:, 0], frequency[:, -1], frequency[:, middle]
    slopes = local_slopes(frequency, tunes)
    mean = (top - bottom) / (tunes[-1] - tunes[0])
    if np.any(mean <= 0):
        raise BenchError(f"band {int(np.argmax(mean <= 0))} does not fall in frequency across the window")
    spread = np.max(np.abs(slopes / mean[:, None] - 1), axis=1)
    fine = (top - bottom) / ((top + bottom) / 2) * 100
    return {
        "f_low_ghz": bottom[0] / 1e9,
        "f_high_ghz": top[-1] / 1e9,
        "overlap_min_mhz": float(np.min(top[:-1] - bottom[1:])) / 1e6,
        "step_max_pct": float(np.max(frequency[1:] / frequency[:-1] - 1)) * 100,
        "fine_min_pct": float(np.min(fine)),
        "kvco_min_mhz_v": float(np.min(slopes)) / 1e6,
        "kvco_max_mhz_v": float(np.max(slopes)) / 1e6,
        "kvco_spread_pct": float(np.max(spread)) * 100,
        "room_below_pct": float(np.min(top / centre - 1)) * 100,
        "room_above_pct": float(np.min(1 - bottom / centre)) * 100,
        "margin_low_mhz": (RATIO_LOW_HZ - bottom[0]) / 1e6,
        "margin_high_mhz": (top[-1] - RATIO_HIGH_HZ) / 1e6,
        "tail_ma": float(np.max(points["tail"])) * 1e3,
        "tail_margin_mv": float(np.min(points["tail_margin"])) * 1e3,
        "tail_margin_least_mv": float(np.min(points["tail_least"])) * 1e3,
        "amp_min_v": float(np.min(points["amplitude"])),
        "amp_max_v": float(np.max(points["amplitude"])),
        "cm_min_v": float(np.min(points["common"])),
        "cm_max_v": float(np.max(points["common"])),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set; run through signoff")
    path = Path(folder) / POINTS_FILE
    say(f"reading {path}")

    # Leave the plot's sweep without figures
    tunes = sorted({round(float(volts), 6) for volts in read_table(path, COLUMNS)[:, COLUMNS.index("tune_v")]})
    if len(tunes) != len(TUNES) and len(tunes) >= 12:
        say(f"a tuning sweep of {len(tunes)} tune points a band, for the plot alone, so no figures")
        return
    points = read_points(path)
    worst = settle(points)
    say(f"{BANDS * len(TUNES)} points, windows at most {worst / 1e6:.3f} MHz apart")
    band, tune = np.unravel_index(int(np.argmin(points["tail_margin"])), points["tail_margin"].shape)
    say(f"the tail is nearest triode in band {band} at {TUNES[tune]:g} V")
    for name, value in figures(points).items():
        print(f"{name} = {value:.6g}")
    print(f"settle_max_mhz = {worst / 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"vco_post: failed: {error}", file=sys.stderr)
        sys.exit(1)
