"""Waveform measurements"""

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or too short to measure."""


def read_lines(path, what=None):
    """Lines of a text file, refusing a missing or unreadable one."""
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {what + ' ' if what else ''}{path}: {error}") from None


def read_wrdata(path, names, repeats=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With repeats, a row at the same time as the row before is dropped, as ngspice writes at
    some breakpoints of a mixed-signal run.
    """
    lines = read_lines(path)
    if not lines:
        raise MeasureError(f"{path} is empty")

    # Map the header to columns
    header = lines[0].split()
    columns = {name.lower(): index for index, name in enumerate(header)}
    wanted = ["time"] + [name.lower() for name in names]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    # Parse every row, refusing anything that is not a number
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    step = np.diff(data[:, columns["time"]])
    if repeats:
        data = data[np.concatenate(([True], step > 0))]
        step = np.diff(data[:, columns["time"]])
    if np.any(step <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, columns[name]] for name in wanted}


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def mean_frequency(edges, cycles=None):
    """Mean frequency over the last `cycles` periods of a list of edge times."""
    edges = np.asarray(edges, dtype=float)
    if cycles is None:
        cycles = len(edges) - 1
    if cycles < 1 or len(edges) < cycles + 1:
        raise MeasureError(f"{len(edges)} edges cannot give {cycles} periods")
    return cycles / (edges[-1] - edges[-1 - cycles])


def cycle_counts(clock_edges, divider_edges):
    """Clock edges that fall in each divider period."""
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    divider_edges = np.asarray(divider_edges, dtype=float)
    if len(divider_edges) < 2:
        raise MeasureError("fewer than two divider edges")
    positions = np.searchsorted(clock_edges, divider_edges)
    return np.diff(positions)


def mean_power(time, current, supply, start, stop):
    """Mean power drawn from a supply of fixed voltage over a window, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g}..{stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return supply * charge / (stop - start)


def read_vcd(path):
    """Change times and values of every one-bit signal in a VCD file, by name."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    header, separator, body = text.partition("$enddefinitions")
    if not separator:
        raise MeasureError(f"{path} has no $enddefinitions")
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    words = header.replace("$end", " $end ").split()
    scale, names = None, {}
    for index, word in enumerate(words):
        if word == "$timescale":
            value = "".join(words[index + 1:words.index("$end", index)])
            number = value.rstrip("mnupfs")
            unit = value[len(number):]
            if unit not in units or not number.isdigit():
                raise MeasureError(f"{path}: unreadable timescale {value!r}")
            scale = int(number) * units[unit]
        elif word == "$var":
            fields = words[index + 1:words.index("$end", index)]
            if len(fields) < 4 or fields[1] != "1":
                raise MeasureError(f"{path}: unreadable variable {' '.join(fields)}")
            names[fields[2]] = fields[3]
    if scale is None or not names:
        raise MeasureError(f"{path} has no timescale or no variables")

    # Collect changes, refusing anything but times and one-bit values
    changes = {name: ([], []) for name in names.values()}
    now = 0.0
    for token in body.split():
        if token in ("$end", "$dumpvars"):
            continue
        if token[0] == "#":
            try:
                now = int(token[1:]) * scale
            except ValueError:
                raise MeasureError(f"{path}: unreadable time {token!r}") from None
        elif token[0] in "01xXzZ" and token[1:] in names:
            times, values = changes[names[token[1:]]]
            times.append(now)
            values.append(1 if token[0] == "1" else 0 if token[0] == "0" else -1)
        else:
            raise MeasureError(f"{path}: unreadable token {token[:20]!r}")
    return {name: (np.array(times), np.array(values, dtype=int)) for name, (times, values) in changes.items()}


def level_at(signal, times):
    """Value of a VCD signal at each time, the last change at or before it (0 before the first)."""
    change_times, values = signal
    index = np.searchsorted(change_times, np.asarray(times, dtype=float), side="right") - 1
    return np.where(index >= 0, values[np.maximum(index, 0)], 0)


def bus_at(signals, prefix, width, times):
    """Integer value of the bus prefix<width-1>..prefix0 at each time, refusing unknown bits."""
    total = np.zeros(len(np.atleast_1d(times)), dtype=np.int64)
    for bit in range(width):
        name = f"{prefix}{bit}"
        if name not in signals:
            raise MeasureError(f"the events have no {name}")
        levels = level_at(signals[name], times)
        if np.any(levels < 0):
            raise MeasureError(f"{name} is unknown at a sampled time")
        total += levels.astype(np.int64) << bit
    return total


def hermite(time, value, slope, at):
    """Cubic Hermite interpolation of value, whose derivative is slope, at the times in at."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("an interpolation time lies outside the run")
    index = np.clip(np.searchsorted(time, at, side="right") - 1, 0, len(time) - 2)
    step = time[index + 1] - time[index]
    s = (at - time[index]) / step
    h00, h10 = 2 * s ** 3 - 3 * s ** 2 + 1, s ** 3 - 2 * s ** 2 + s
    h01, h11 = -2 * s ** 3 + 3 * s ** 2, s ** 3 - s ** 2
    return (h00 * value[index] + h10 * step * slope[index] + h01 * value[index + 1]
            + h11 * step * slope[index + 1])


def window_error_ppm(cycles, starts, span, period, target):
    """Mean frequency error in ppm over windows of span periods, from a cycle count at each start.

    cycles holds the clock's accumulated cycles at times starts[0], starts[0] + period, ...;
    window k runs from starts[k] to starts[k + span].
    """
    cycles = np.asarray(cycles, dtype=float)
    if span < 1 or len(cycles) <= span:
        raise MeasureError(f"{len(cycles)} samples cannot give a window of {span} periods")
    frequency = (cycles[span:] - cycles[:-span]) / (span * period)
    return (frequency / target - 1.0) * 1e6


def settle_index(errors, limit):
    """First window from which every later window is within limit, or None."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) == 0 or not np.all(np.isfinite(errors)):
        raise MeasureError("no finite error to judge")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if len(outside) == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


def triangle(time, period, phase):
    """Unit triangle, 0 at its top and 1 at its bottom, of the given period and top time."""
    position = ((np.asarray(time, dtype=float) - phase) / period) % 1.0
    return 1.0 - np.abs(1.0 - 2.0 * position)


def triangle_fit(time, frequency, period_guess, periods=(0.8, 1.25), steps=161):
    """Least-squares triangle f = top - depth * triangle(t), depth > 0, over one or more periods.

    Returns top, depth, period and top time; the period and top time come from a grid search
    around the guess, the top and depth from a linear fit at each grid point. A grid point whose
    best depth is negative is an upward triangle half a period off, and is skipped.
    """
    time = np.asarray(time, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if len(time) < 20 or time[-1] - time[0] < 0.9 * period_guess:
        raise MeasureError("the spreading run is shorter than a period")

    def trial(period, phase):
        shape = triangle(time, period, phase)
        design = np.column_stack([np.ones_like(shape), -shape])
        solution, *_ = np.linalg.lstsq(design, frequency, rcond=None)
        return float(np.sum((design @ solution - frequency) ** 2)), solution

    best = None
    for period in np.linspace(period_guess * periods[0], period_guess * periods[1], steps):
        for phase in np.linspace(time[0], time[0] + period, 64, endpoint=False):
            error, solution = trial(period, phase)
            if solution[1] > 0 and (best is None or error < best[0]):
                best = (error, period, phase, solution)
    if best is None:
        raise MeasureError("the clock's frequency has no downward triangle")

    # Refine around the best point
    for span_period, span_phase in ((0.01, 0.02), (0.001, 0.002)):
        _, period, phase, _ = best
        for trial_period in np.linspace(period - span_period * period_guess, period + span_period * period_guess, 41):
            for trial_phase in np.linspace(phase - span_phase * period, phase + span_phase * period, 41):
                error, solution = trial(trial_period, trial_phase)
                if solution[1] > 0 and error < best[0]:
                    best = (error, trial_period, trial_phase, solution)
    error, period, phase, (top, depth) = best
    return {"top": float(top), "depth": float(depth), "period": float(period), "phase": float(phase),
            "rms": float(np.sqrt(error / len(time)))}


def spread(time, frequency, target, period_guess):
    """Depth in percent and rate in kHz of a down-spread, and its top's distance from the target in ppm.

    A triangle up from the target fits as one down from 0.5 % above it, so the top's distance
    from the programmed frequency must be judged beside the depth.
    """
    shape = triangle_fit(time, frequency, period_guess)
    top_ppm = (shape["top"] / target - 1) * 1e6
    return {"depth_pct": 100 * shape["depth"] / shape["top"], "rate_khz": 1e-3 / shape["period"],
            "top_ppm": top_ppm, "rms_ppm": 1e6 * shape["rms"] / shape["top"]}


def time_deviation_rms(deviation, rate, low, high):
    """RMS of a time deviation sampled at rate, band-limited to low..high Hz, after removing its line.

    The record is detrended (a frequency offset is no jitter), Hann-windowed and integrated
    over the FFT bins inside the band; the window's power is restored by its mean square.
    """
    deviation = np.asarray(deviation, dtype=float)
    if len(deviation) < 64 or not np.all(np.isfinite(deviation)):
        raise MeasureError(f"{len(deviation)} samples cannot give a time deviation")
    if not 0 < low < high <= rate / 2:
        raise MeasureError(f"the band {low:.3g}..{high:.3g} Hz does not fit a rate of {rate:.3g} Hz")
    index = np.arange(len(deviation))
    line = np.polyfit(index, deviation, 1)
    residue = deviation - np.polyval(line, index)
    window = np.hanning(len(residue))
    spectrum = np.fft.rfft(residue * window)
    frequency = np.fft.rfftfreq(len(residue), 1.0 / rate)
    power = 2.0 * np.abs(spectrum) ** 2 / (len(residue) ** 2 * np.mean(window ** 2))
    inside = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.sum(power[inside])))


def falls(signal, start, stop):
    """Falling edges of a VCD signal between start (excluded) and stop."""
    times, values = signal
    previous = np.concatenate(([0], values[:-1]))
    inside = (times > start) & (times <= stop)
    return int(np.sum(inside & (values == 0) & (previous == 1)))


def worst(values):
    """Name and value of the largest of a dict of figures, refusing an empty or non-finite one."""
    if not values:
        raise MeasureError("no figure to pick the worst of")
    for name, value in values.items():
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    name = max(sorted(values), key=lambda key: values[key])
    return name, values[name]
