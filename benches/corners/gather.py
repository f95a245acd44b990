"""Off-corner figures"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import vco_post  # noqa: E402

OUT = ROOT / "build" / "corners"
BENCHES = ("vco", "bias", "duty", "lock")


def corners():
    """Corners in the order of the configuration."""
    names = []
    for line in (ROOT / "benches" / "corners" / "corners.toml").read_text().splitlines():
        if line.startswith("name = "):
            names.append(line.split('"')[1])
    return names


def figures(corner, bench):
    """Figures of one run's summary line, its message when it failed, or None when it was not run."""
    path = OUT / f"{corner}.{bench}.log"
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        if line.startswith((f"{bench} {corner}: ", f"{bench} {corner} mismatch: ")):
            text = line.split(": ", 1)[1]
            found = dict(pair.split("=", 1) for pair in text.split(", ") if re.fullmatch(r"\w+=.+", pair))
            return found or {"failed": text}
    return {}


def slowest_slope(corner):
    """Band, tune span and value of the least local gain of the vco run."""
    path = OUT / f"{corner}.vco.run" / "spec" / "vco" / corner / vco_post.POINTS_FILE
    if not path.is_file():
        return None
    points = vco_post.read_points(path)
    slopes = vco_post.local_slopes(points["f_late"])
    band, step = np.unravel_index(int(np.argmin(slopes)), slopes.shape)
    frequency = points["f_late"][band, step:step + 2] / 1e9

    # Take the least gain again over the spans that lie inside the loop's ratio range
    ends = np.stack([points["f_late"][:, :-1], points["f_late"][:, 1:]])
    inside = np.all((ends >= vco_post.RATIO_LOW_HZ) & (ends <= vco_post.RATIO_HIGH_HZ), axis=0)
    used = float(np.min(slopes[inside])) / 1e6 if np.any(inside) else float("nan")
    return (int(band), vco_post.TUNES[step], vco_post.TUNES[step + 1], slopes[band, step] / 1e6,
            frequency.min(), frequency.max(), used)


def main():
    total = 0.0
    names = corners()

    # Print each bench's figures corner by corner
    for bench in BENCHES:
        print(f"== {bench}")
        for corner in names:
            found = figures(corner, bench)
            if found is None:
                print(f"{corner}: not run")
                continue
            print(f"{corner}: " + (", ".join(f"{k}={v}" for k, v in found.items()) or "no figures"))
            rows = OUT / f"{corner}.{bench}.log"
            for line in rows.read_text().splitlines():
                if line.startswith("row ") and " met " not in line:
                    print(f"  {line}")

    # Locate the least local gain in each vco run
    print("== vco least local gain")
    for corner in names:
        found = slowest_slope(corner)
        if found:
            print(f"{corner}: band {found[0]}, {found[1]:g}-{found[2]:g} V, {found[3]:.1f} MHz/V, "
                  f"{found[4]:.3f}-{found[5]:.3f} GHz; {found[6]:.1f} MHz/V inside the ratio range")

    # Sum the CPU time of every run
    print("== CPU time (s)")
    for corner in names:
        row = []
        for bench in BENCHES:
            path = OUT / f"{corner}.{bench}.cpu"
            if path.is_file():
                status, cpu, _ = path.read_text().split()
                total += float(cpu)
                row.append(f"{bench} {cpu} (exit {status})")
        if row:
            print(f"{corner}: " + ", ".join(row))
    print(f"total {total:.1f} s, {total / 60:.1f} min")


if __name__ == "__main__":
    main()
