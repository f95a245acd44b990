"""Loop noise budget"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import filter as loop_filter  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

DECKS = os.path.join(spice.ROOT, "model", "noise_decks")

# Reference at 150 MHz: -150 dBc/Hz floor and -130 dBc/Hz at 10 kHz, the excess falling as 1/f
REFERENCE_FLOOR = -150.0
REFERENCE_10K = -130.0

# Errors of Icp Kvco left by calibration that the budget sets rather than measures here
CALIBRATION = {"counts": 0.05, "code step": 0.0625, "icp r1": 0.03}

WINDOW = (0.30, 0.85)
MIDDLE = 0.57
SWEEP = (0.30, 0.43, 0.57, 0.71, 0.85)
SCAN = (0.43, 0.57, 0.71)
SCAN_SETTLE = 1.2e-9
DRIFT_STEP = 0.05
TEMPERATURES = (-40.0, 125.0)

# Charge kicks and frozen points of the cycle
KICKS = 20
KICK_CHARGE = 20e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 1.5e-9
KICK_SETTLE = 0.5e-9
POINTS = 12

# Gate pulls of the sensitivity run, its windows and the agreement they must reach
PULL = 5e-6
SENSE_WINDOWS = ((6e-9, 9e-9), (9e-9, 12e-9))
SENSE_AGREEMENT = 0.1
SECTIONS = ("low", "high")

# Sources at vtune's equivalent, by device prefix. The oscillator's transistors and its tail
# filter reach the phase through the impulse sensitivity instead.
GATE_GROUPS = ("low gate resistors", "high gate resistors", "gate tap divider")
VTUNE_GROUPS = {"filter resistors": ("xlpf.",), "low gate resistors": ("xvco.xbias_low_",),
                "high gate resistors": ("xvco.xbias_high_",), "gate tap divider": ("xvco.xdivider_",),
                "pump offset pair": ("xcp.xoffset_",), "bias": ("xbias.", "xcp."),
                "cancelling DAC idle": ("xqnc.",)}

# Sources of the oscillator's own term, through the impulse sensitivity, first match first
OSCILLATOR_GROUPS = {"tail filter": ("xvco.xfilter",), "bias reference": ("xbias.",), "oscillator": ("xvco.",)}

# Cancelling DAC's pulse, four core periods at 2 GHz
DAC_PULSE = 2e-9

# Reference edges of the pump deck, as divider offsets from the reference (s)
PUMP_OFFSETS = (0.0, -60e-12, -15e-12, 15e-12, 60e-12)


class Budget:
    """Simulated parts of the budget at one corner, made once a process."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = 0.0
        self.results = {}

    def run(self, name, template, values):
        deck = spice.fill(os.path.join(DECKS, template), values)
        result = spice.simulate(self.corner.folder, name, deck)
        self.cpu += result.cpu
        return result.log

    def path(self, name):
        return os.path.join(self.corner.folder, name)


BUDGETS = {}


def budget(corner):
    key = (corner.folder, corner.name)
    if key not in BUDGETS:
        spice.write_spiceinit(corner.folder)
        BUDGETS[key] = Budget(corner)
    return BUDGETS[key]


# ---- ngspice output


def read_raw(path):
    """Names and values of an ASCII rawfile, refusing a missing, short or garbled one."""
    lines = measure.read_lines(path)
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise measure.MeasureError(f"{path} is not an ngspice rawfile") from None
    complex_values = "complex" in next((line for line in lines if line.startswith("Flags:")), "")
    width = count + 1
    if len(tokens) != points * width or points < 2:
        raise measure.MeasureError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        if complex_values:
            table = [[complex(*map(float, token.split(","))) for token in tokens[k * width + 1:(k + 1) * width]]
                     for k in range(points)]
        else:
            table = np.array(tokens, dtype=float).reshape(points, width)[:, 1:]
    except ValueError:
        raise measure.MeasureError(f"{path}: a value is not a number") from None
    data = np.array(table)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path} holds a value that is not finite")
    return names, data


def device_spectra(path):
    """Frequency, and for every device its output noise density (V^2/Hz) and flicker part."""
    names, data = read_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise measure.MeasureError(f"{path} holds no noise spectrum")
    frequency = np.real(data[:, 0])
    total = np.real(data[:, names.index("onoise_spectrum")]) ** 2

    # A device's total is a vector that no other vector extends with an underscore. Look up each
    # name's own prefixes that end before an underscore, because a scan of every other vector
    # costs seconds on the oscillator's 2400 vectors.
    vectors = {name: k for k, name in enumerate(names) if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices, flicker = {}, {}
    for name, k in vectors.items():
        match = re.match(r"onoise_\w+?\.(.+)\.[^.]+$", name)
        if not match:
            continue
        cuts = [index for index, letter in enumerate(name) if letter == "_"]
        if not any(name[:index] in vectors for index in cuts):
            devices[match.group(1)] = np.real(data[:, k]) ** 2
        elif name.endswith("_flicker") or name.endswith("1/f noise") or name.endswith("_1overf"):
            owner = match.group(1)
            flicker[owner] = flicker.get(owner, 0) + np.real(data[:, k]) ** 2
    if not devices:
        raise measure.MeasureError(f"{path} holds no device contributions")
    return frequency, total, devices, flicker


def group_of(device, groups):
    """First group whose prefix the device name starts with, or None."""
    return next((name for name, prefixes in groups.items() if device.startswith(prefixes)), None)


def grouped(devices, groups):
    """Sum device densities by the first group whose prefix a device name starts with."""
    sums = {name: 0.0 for name in groups}
    for device, density in devices.items():
        name = group_of(device, groups)
        if name is not None:
            sums[name] = sums[name] + density
    return sums


# ---- oscillator runs


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def steps(levels, start, width, edge=50e-12):
    """PWL points holding each level for width from start, with edges of 50 ps."""
    points = [(0.0, levels[0])]
    for k, level in enumerate(levels):
        if k:
            points.append((start + k * width, levels[k - 1]))
            points.append((start + k * width + edge, level))
    points.append((start + len(levels) * width + 1e-9, levels[-1]))
    return points


def window_frequencies(data, windows, skip):
    """Oscillation frequency in each window (start, stop), skipping the first part of each."""
    time = data["time"]
    rising = measure.crossings(time, data["v(tank_p)"] - data["v(tank_n)"], 0.0)
    result = []
    for start, stop in windows:
        edges = rising[(rising >= start + skip) & (rising <= stop)]
        if len(edges) < 4:
            raise measure.MeasureError(f"{len(edges)} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
        result.append(measure.mean_frequency(edges))
    return np.array(result)


def tail_voltage(corner, temperature):
    """Voltage that the bias block holds on the oscillator's tail mirror input at a temperature."""
    return fit.tail_bias(corner, temperature)[0]


def oscillator_run(corner, name, bands, vtune, kicks, stop, step, temperature=None):
    vib = tail_voltage(corner, corner.temp if temperature is None else temperature)
    values = {"header": corner.header, "netlist": corner.netlist, "vib": f"{vib:.6f}",
              "temperature": "" if temperature is None else f".temp {temperature:g}",
              "band2": pwl(bands[2]), "band1": pwl(bands[1]), "band0": pwl(bands[0]),
              "vtune": pwl(vtune), "kicks": pwl(kicks), "stop": f"{stop:.6e}", "step": f"{step:.3e}",
              "waveform": name + ".txt"}
    budget(corner).run(name, "oscillator.sp", values)
    return measure.read_wrdata(budget(corner).path(name + ".txt"), ["v(tank_p)", "v(tank_n)", "v(vtune)"])


def band_bits(band, vdd):
    return [[(0.0, vdd if band >> bit & 1 else 0.0)] for bit in (0, 1, 2)]


def band_scan(corner):
    """Frequency of every band at SCAN levels of vtune, in one run.

    The bands are visited in Gray order, so that one bank bit moves at a time, and each is held for
    SCAN_SETTLE before its first level, because the bank's 40 kohm bias resistors take nanoseconds
    to settle a switched node.
    """
    width, start = 1.8e-9, 3e-9
    slot = SCAN_SETTLE + len(SCAN) * width
    order = [band ^ (band >> 1) for band in range(8)]
    bits = []
    for bit in (0, 1, 2):
        points = [(0.0, corner.vdd if order[0] >> bit & 1 else 0.0)]
        for k, band in enumerate(order[1:], start=1):
            level = corner.vdd if band >> bit & 1 else 0.0
            edge = start - SCAN_SETTLE + k * slot
            points += [(edge, points[-1][1]), (edge + 50e-12, level)]
        bits.append(points)
    vtune = [(0.0, SCAN[0])]
    windows = []
    for k in range(8):
        for m, level in enumerate(SCAN):
            begin = start + k * slot + m * width
            previous = vtune[-1][1]
            vtune += [(begin - (SCAN_SETTLE if m == 0 else 0.0), previous),
                      (begin - (SCAN_SETTLE if m == 0 else 0.0) + 50e-12, level)]
            windows.append((begin, begin + width))
    stop = start + 8 * slot
    data = oscillator_run(corner, "noise_scan", bits, vtune, [(0.0, 0.0)], stop, 5e-12)
    frequency = window_frequencies(data, windows, 0.6e-9).reshape(8, len(SCAN))
    return {band: dict(zip(SCAN, frequency[k])) for k, band in enumerate(order)}


def lock_run(corner, band, vlock, sweep=True):
    """Tuning sweep up and down, then charge kicks at the lock point, in one run.

    Without the sweep the oscillator settles at the lock point for as long as the sweep's
    last level would hold it, and no tuning is returned.
    """
    start, width = 3e-9, 2e-9
    levels = (list(SWEEP) + list(SWEEP[::-1]) if sweep else []) + [vlock]
    sweep_end = start + (len(levels) - 1) * width
    kick_start = sweep_end + 2e-9
    period = 1 / loop_filter.FVCO

    # Spread the kicks over the cycle by steps of the golden ratio, which fills it evenly
    kicks = [(0.0, 0.0)]
    centres = []
    for k in range(KICKS):
        centre = kick_start + k * KICK_SPACING + (0.6180339887 * k % 1.0) * period
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        kicks += [(centre - KICK_WIDTH / 2, 0.0), (centre, peak), (centre + KICK_WIDTH / 2, 0.0)]
        centres.append(centre)
    stop = kick_start + KICKS * KICK_SPACING
    vtune = steps(levels, start, width)
    data = oscillator_run(corner, "noise_lock", band_bits(band, corner.vdd), vtune, kicks, stop, 2.5e-12)
    if not sweep:
        return data, None, np.array(centres), (sweep_end, kick_start)

    windows = [(start + k * width, start + (k + 1) * width) for k in range(len(levels) - 1)]
    frequency = window_frequencies(data, windows, 0.7e-9)
    half = len(SWEEP)
    tuning = dict(zip(SWEEP, 0.5 * (frequency[:half] + frequency[half:][::-1])))
    return data, tuning, np.array(centres), (sweep_end, kick_start)


def fitted_tuning(fit):
    """Band scan and the cubic f(vtune) of every band from the loop's own fit of the oscillator.

    The fit gives f = f0 + k1 x + k2 x^2 + k3 x^3 with x = vtune - 0.57.
    """
    scan, cubics = {}, {}
    for band, (f0, k1, k2, k3) in fit.items():
        band = int(band)
        cubics[band] = np.poly1d([k3, k2, k1, f0])(np.poly1d([1.0, -MIDDLE])).coeffs
        scan[band] = {level: float(np.polyval(cubics[band], level)) for level in SCAN}
    if sorted(scan) != list(range(8)):
        raise measure.MeasureError(f"the loop's fit holds bands {sorted(scan)}, not all eight")
    return scan, cubics


def gate_sensitivity(corner, band, vlock):
    """Frequency change (Hz/V) of each varactor section against its gates' mean, both sides together.

    Three copies of the oscillator run side by side, one as it is and one with PULL into each
    gate of a section, so that the start-up drift is common to all three. Each window gives
    the frequencies and the gate means over whole cycles, and the pair of differences is solved
    for both sections at once, because a pull on one section moves the other's gates a little.
    """
    work = budget(corner)
    vib = tail_voltage(corner, corner.temp)
    rest = {"low": 0.05, "high": 0.084 * corner.vdd + 0.05}

    # Start a pulled section where its resistors will hold it: 3.0 kOhm low, 4.0 and 2 x 0.5 kOhm high
    shift = {"low": PULL * 3.0e3, "high": PULL * 5.0e3}
    copies = (("base", "low", 0.0), ("low", "low", PULL), ("high", "high", PULL))
    fragments, probes = [], []
    for name, section, current in copies:
        starts = {side: rest[side] + (shift[side] if current and side == section else 0.0) for side in SECTIONS}
        fragments.append(spice.fill(os.path.join(DECKS, "sensitivity_copy.sp"), {
            "name": name, "section": section, "current": f"{current:.3e}",
            "low_start": f"{starts['low']:.4f}", "high_start": f"{starts['high']:.4f}"}))
        probes += [f"v(tank_p_{name})", f"v(tank_n_{name})"]
        probes += [f"v(x{name}.gate_{side}_{end})" for side in SECTIONS for end in "pn"]
    levels = [corner.vdd if band >> bit & 1 else 0.0 for bit in (2, 1, 0)]
    stop = SENSE_WINDOWS[-1][1]
    values = {"header": corner.header, "netlist": corner.netlist, "vib": f"{vib:.6f}", "band2": levels[0],
              "band1": levels[1], "band0": levels[2], "vtune": f"{vlock:.4f}", "copies": "".join(fragments),
              "step": "5e-12", "stop": f"{stop:.6e}", "waveform": "noise_sensitivity.txt", "probes": " ".join(probes)}
    work.run("noise_sensitivity", "sensitivity.sp", values)
    data = measure.read_wrdata(work.path("noise_sensitivity.txt"), probes)
    time = data["time"]

    # Measure each copy over whole cycles of its own
    estimates = []
    for start, stop in SENSE_WINDOWS:
        figures = {}
        for name, _, _ in copies:
            gates = {side: 0.5 * (data[f"v(x{name}.gate_{side}_p)"] + data[f"v(x{name}.gate_{side}_n)"])
                     for side in SECTIONS}
            figures[name] = copy_figures(time, data[f"v(tank_p_{name})"] - data[f"v(tank_n_{name})"], gates,
                                         start, stop)
        gains, moves = section_gains(figures)
        estimates.append(gains)
        print(f"noise: gate sensitivity {start * 1e9:.0f}-{stop * 1e9:.0f} ns: low gates moved "
              f"{moves[0, 0] * 1e3:.1f} mV, high gates {moves[1, 1] * 1e3:.1f} mV; "
              f"{gains[0] / 1e6:.0f} and {gains[1] / 1e6:.0f} MHz/V", flush=True)
    first, last = estimates
    if np.any(np.abs(first - last) > SENSE_AGREEMENT * np.abs(last)):
        raise measure.MeasureError(f"the gate sensitivities of the two windows differ: {first / 1e6} and "
                                   f"{last / 1e6} MHz/V")
    return dict(zip(SECTIONS, 0.5 * (first + last)))


def copy_figures(time, differential, gates, start, stop):
    """Frequency and the mean of each gate over the whole cycles of one copy inside (start, stop)."""
    edges = measure.crossings(time, differential, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 4:
        raise measure.MeasureError(f"{len(edges)} edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    fine = np.linspace(edges[0], edges[-1], 40 * (len(edges) - 1) + 1)
    means = [float(np.mean(np.interp(fine[:-1], time, gates[side]))) for side in SECTIONS]
    return measure.mean_frequency(edges), means


def section_gains(figures):
    """Hz/V of each section's gates from the base copy and one pulled copy a section.

    Every pulled copy moves both sections' gates a little, so the two differences are solved
    together.
    """
    moves = np.array([np.subtract(figures[name][1], figures["base"][1]) for name in SECTIONS])
    changes = np.array([figures[name][0] - figures["base"][0] for name in SECTIONS])
    return np.linalg.solve(moves, changes), moves


def tuning_fit(tuning):
    """Cubic f(vtune) through the swept points."""
    voltages = np.array(sorted(tuning))
    return np.polyfit(voltages, [tuning[v] for v in voltages], 3)


def nearest_band(scan, target):
    """Band whose frequency at 0.57 V lies nearest the target, the lower on a tie."""
    if not scan:
        raise measure.MeasureError("no band was measured")
    return min(sorted(scan), key=lambda band: abs(scan[band][MIDDLE] - target))


def lock_point(coefficients, target):
    grid = np.linspace(*WINDOW, 2001)
    error = np.polyval(coefficients, grid) - target
    k = int(np.argmin(np.abs(error)))
    return float(grid[k])


def impulse_sensitivity(data, centres, start):
    """Phase step (rad) of every kick and the kick's place in the cycle (0..1 from a rising crossing).

    The crossings of the tank's differential voltage on each side of a kick are fitted by a line,
    leaving out those within KICK_SETTLE after a kick, and both lines are read at the kick.
    """
    time = data["time"]
    differential = data["v(tank_p)"] - data["v(tank_n)"]
    keep = time >= start
    rising = measure.crossings(time[keep], differential[keep], 0.0, rising=True)
    falling = measure.crossings(time[keep], differential[keep], 0.0, rising=False)
    crossings = np.sort(np.concatenate((rising, falling)))
    period = 2 * np.median(np.diff(crossings))
    bounds = np.concatenate(([start], centres, [time[-1]]))

    # Fit each span between kicks as crossing time against the crossing's index
    fits, residuals = [], []
    for low, high in zip(bounds[:-1], bounds[1:]):
        index = np.nonzero((crossings > low + (KICK_SETTLE if low > start else 0)) & (crossings < high))[0]
        if len(index) < 4:
            raise measure.MeasureError(f"{len(index)} crossings between kicks at {low * 1e9:.2f} ns")
        line = np.polyfit(index, crossings[index], 1)
        fits.append(line)
        residuals.append(crossings[index] - np.polyval(line, index))

    # A kick that advances the phase adds crossings: pi for each half cycle gained at the kick
    steps_rad = []
    for j, centre in enumerate(centres):
        gained = (centre - fits[j + 1][1]) / fits[j + 1][0] - (centre - fits[j][1]) / fits[j][0]
        steps_rad.append(np.pi * gained)
    places = []
    for centre in centres:
        before = rising[rising < centre]
        if len(before) == 0:
            raise measure.MeasureError("a kick came before the first rising crossing")
        places.append(((centre - before[-1]) / period) % 1.0)
    return np.array(places), np.array(steps_rad), period, float(np.std(np.concatenate(residuals)))


def fourier_fit(places, values, harmonics=3):
    """Periodic function of the place in the cycle, fitted to samples by least squares."""
    columns = [np.ones(len(places))]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * places), np.sin(2 * np.pi * k * places)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)

    def evaluate(x):
        x = np.asarray(x, dtype=float)
        result = coefficients[0] * np.ones_like(x)
        for k in range(1, harmonics + 1):
            result = result + coefficients[2 * k - 1] * np.cos(2 * np.pi * k * x) \
                + coefficients[2 * k] * np.sin(2 * np.pi * k * x)
        return result
    return evaluate


def cycle_points(data, start, stop, period):
    """Tank voltages at POINTS places of one cycle, from a rising crossing inside (start, stop)."""
    time = data["time"]
    rising = measure.crossings(time, data["v(tank_p)"] - data["v(tank_n)"], 0.0)
    first = rising[(rising > start) & (rising < stop - period)]
    if len(first) == 0:
        raise measure.MeasureError("no whole cycle before the kicks")
    places = np.arange(POINTS) / POINTS
    moments = first[-1] + places * period
    return places, np.interp(moments, time, data["v(tank_p)"]), np.interp(moments, time, data["v(tank_n)"])


def frozen_noise(corner, band, vlock, tank_p, tank_n):
    """Noise densities into each tank node, and of their sum, at each frozen point, per oscillator device."""
    lines = []
    for k, (vp, vn) in enumerate(zip(tank_p, tank_n)):
        lines.append(f"alter Vp dc = {vp:.6f}")
        lines.append(f"alter Vn dc = {vn:.6f}")
        for m, output in enumerate(("sense_p", "sense_n", "sense_sum")):
            plot = 2 * (3 * k + m) + 1
            lines.append(f"noise v({output}) Vp dec 4 1e4 4e9 1")
            lines.append(f"setplot noise{plot}")
            lines.append(f"write noise_frozen_{k}_{m}.raw")
    levels = [corner.vdd if band >> bit & 1 else 0.0 for bit in (2, 1, 0)]
    values = {"header": corner.header, "netlist": corner.netlist, "band2": levels[0], "band1": levels[1],
              "band0": levels[2], "vtune": f"{vlock:.4f}", "points": "\n".join(lines)}
    budget(corner).run("noise_frozen", "frozen.sp", values)
    points = []
    for k in range(len(tank_p)):
        spectra = [device_spectra(budget(corner).path(f"noise_frozen_{k}_{m}.raw")) for m in range(3)]
        points.append(spectra)
    return points


def oscillator_noise(points, places, isf_p, offsets):
    """Phase noise L(f) of the free-running oscillator, by source group, from the ISF and the frozen points.

    With h the phase step per coulomb, a device's current into the two tank nodes is taken as one
    generator, a_p = sqrt(S_pp) into tank_p and a_n = sign(S_pn) sqrt(S_nn) into tank_n, where
    S_pn = (S_sum - S_pp - S_nn) / 2 and h_n(x) = h_p(x + 1/2). Its noise near the offset reaches the
    phase through the cycle's mean of h_p a_p + h_n a_n, with the densities read at the offset, so
    that flicker and any filtered noise (the tail gate's) count as they are there. Its noise near
    the harmonics reaches it through the rest of mean(h^2 S), read at the top frequency, where
    h^2 S is h_p^2 S_pp + h_n^2 S_nn + 2 h_p h_n S_pn. L = (mean + rest) / (2 w^2).
    """
    h_p = isf_p(places)
    h_n = isf_p(places + 0.5)
    frequency = points[0][0][0]
    square, mean = {}, {}
    for k, spectra in enumerate(points):
        (_, _, pp, _), (_, _, nn, _), (_, _, ss, _) = spectra
        for device in pp:
            if group_of(device, OSCILLATOR_GROUPS) is None:
                continue
            cross = (ss[device] - pp[device] - nn[device]) / 2
            density = h_p[k] ** 2 * pp[device] + h_n[k] ** 2 * nn[device] + 2 * h_p[k] * h_n[k] * cross
            root = h_p[k] * np.sqrt(pp[device]) + h_n[k] * np.sign(cross) * np.sqrt(nn[device])
            square[device] = square.get(device, 0) + density[-1] / len(points)
            mean[device] = mean.get(device, 0) + root / len(points)

    # Sum each group over its own devices
    omega = 2 * np.pi * np.asarray(offsets)
    parts = {group: np.zeros(len(omega)) for group in OSCILLATOR_GROUPS}
    for device, root in mean.items():
        rest = max(square[device] - root[-1] ** 2, 0.0)
        near = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(root ** 2, 1e-60))))
        parts[group_of(device, OSCILLATOR_GROUPS)] += (rest + near) / (2 * omega ** 2)
    return parts, frequency[-1]


def oscillator(corner, loop):
    """Tuning, ISF and phase noise of the oscillator at the corner, from its own runs."""
    work = budget(corner)
    if "oscillator" in work.results:
        held = work.results["oscillator"]
        asked = loop.get("vtune_v") or held["vlock"]
        if loop.get("band") not in (None, held["band"]) or abs(asked - held["vlock"]) > 0.01:
            print(f"noise: oscillator, pump and filter runs kept from band {held['band']} at {held['vlock']:.3f} V, "
                  f"where this loop asks for band {loop.get('band')} at {loop.get('vtune_v')} V", flush=True)
        return held
    target = 2 * loop["ratio"] * loop["fref_hz"]

    # Take the bands from the loop's own fit where it has one, which saves the scan and the sweep
    fitted = bool(loop.get("fit")) and loop.get("band") is not None and loop.get("vtune_v") is not None
    if fitted:
        scan, cubics = fitted_tuning(loop["fit"])
    else:
        scan = band_scan(corner)
    band = loop.get("band")
    if band is None:
        band = nearest_band(scan, target)
    vlock = loop.get("vtune_v")
    if vlock is None:
        local = np.polyfit(SCAN, [scan[band][v] for v in SCAN], 2)
        vlock = lock_point(local, target)
    data, tuning, centres, (sweep_end, kick_start) = lock_run(corner, band, vlock, sweep=not fitted)
    coefficients = cubics[band] if fitted else tuning_fit(tuning)
    places, steps_rad, period, residual = impulse_sensitivity(data, centres, kick_start - 1e-9)
    isf = fourier_fit(places, steps_rad / KICK_CHARGE)
    cycle_places, tank_p, tank_n = cycle_points(data, sweep_end, kick_start, period)
    frozen = frozen_noise(corner, band, vlock, tank_p, tank_n)
    offsets = np.logspace(4, np.log10(30e6), 200)
    parts, f_top = oscillator_noise(frozen, cycle_places, isf, offsets)
    gate_gain = gate_sensitivity(corner, band, vlock)
    kvco = slope(coefficients, vlock)
    result = {"scan": scan, "band": band, "vlock": vlock, "tuning": tuning, "coefficients": coefficients,
              "places": places, "steps": steps_rad, "isf": isf, "period": period, "residual": residual,
              "offsets": offsets, "phase_parts": parts, "phase_noise": sum(parts.values()), "f_top": f_top,
              "gate_gain": gate_gain}
    work.results["oscillator"] = result
    source = "the loop's fit" if fitted else "the sweep"
    print(f"noise: band {band}, lock at {vlock:.3f} V, {1 / period / 1e9:.4f} GHz; ISF from {KICKS} kicks of "
          f"{KICK_CHARGE * 1e15:.0f} fC, fit residual {residual * 1e15:.1f} fs; white density read at "
          f"{f_top / 1e9:.2f} GHz; tuning from {source}",
          flush=True)
    share = gate_gain["low"] / (gate_gain["low"] + gate_gain["high"])
    print(f"noise: local Kvco {kvco / 1e6:.0f} MHz/V; gates move it by {gate_gain['low'] / 1e6:.0f} MHz/V (low) and "
          f"{gate_gain['high'] / 1e6:.0f} MHz/V (high), a {share * 100:.0f} to {(1 - share) * 100:.0f} % share",
          flush=True)
    return result


def slope(coefficients, voltage):
    return float(np.polyval(np.polyder(coefficients), voltage))


def drift(corner, band, vlock):
    """Local Kvco at the lock point at both ends of the temperature range, at the corner's process and supply."""
    start, width = 3e-9, 2e-9
    levels = [vlock - DRIFT_STEP, vlock + DRIFT_STEP, vlock + DRIFT_STEP, vlock - DRIFT_STEP]
    result = {}
    for temperature in TEMPERATURES:
        name = f"noise_drift_{'cold' if temperature < 0 else 'hot'}"
        data = oscillator_run(corner, name, band_bits(band, corner.vdd), steps(levels, start, width), [(0.0, 0.0)],
                              start + len(levels) * width, 5e-12, temperature)
        f = window_frequencies(data, [(start + k * width, start + (k + 1) * width) for k in range(4)], 0.7e-9)
        result[temperature] = ((f[1] + f[2]) - (f[0] + f[3])) / (4 * DRIFT_STEP)
    return result


# ---- worst gain


def gain_parts(local_ratios, kvco_by_temperature, calibration=CALIBRATION):
    """Errors of Icp Kvco after calibration, each as (low, high) fractions, and the factors they sum to.

    The local slope counts against the half-chord that calibration measured, over the lock range.
    Kvco's drift counts in both orders, since calibration may run at either end.
    """
    parts = {name: (value, value) for name, value in calibration.items()}
    ratios = np.asarray(local_ratios, dtype=float)
    parts["local slope"] = (max(0.0, 1 - float(np.min(ratios))), max(0.0, float(np.max(ratios)) - 1))
    cold, hot = (abs(kvco_by_temperature[t]) for t in TEMPERATURES)
    worst = max(hot / cold, cold / hot) - 1
    parts["kvco drift"] = (worst, worst)
    low = 1 - sum(part[0] for part in parts.values())
    high = 1 + sum(part[1] for part in parts.values())
    if low <= 0:
        raise ValueError(f"the calibration errors sum past 100 % ({1 - low:.2f})")
    return parts, low, high


def half_chord(coefficients, vlock):
    """Slope of the chord from 0.57 V to the window's end on the lock point's side."""
    end = WINDOW[1] if vlock >= MIDDLE else WINDOW[0]
    return (np.polyval(coefficients, end) - np.polyval(coefficients, MIDDLE)) / (end - MIDDLE), end


def gain_range(corner, loop):
    work = budget(corner)
    if "gain" in work.results:
        return work.results["gain"]
    osc = oscillator(corner, loop)
    coefficients = osc["coefficients"]
    chord, end = half_chord(coefficients, osc["vlock"])
    lock_range = np.linspace(min(MIDDLE, end), max(MIDDLE, end), 50)
    ratios = [slope(coefficients, v) / chord for v in lock_range]
    kvco = drift(corner, osc["band"], osc["vlock"])
    calibration = dict(CALIBRATION)
    if "icp_r1_error" in loop:
        calibration["icp r1"] = abs(loop["icp_r1_error"])
    parts, low, high = gain_parts(ratios, kvco, calibration)
    work.results["gain"] = (parts, low, high, chord, kvco)
    if loop.get("kvco_chord_hz_v"):
        print(f"noise: the loop's own half-chord is {loop['kvco_chord_hz_v'] / 1e6:.0f} MHz/V and local slope "
              f"{(loop.get('kvco_hz_v') or 0) / 1e6:.0f} MHz/V")
    print(f"noise: half-chord {chord / 1e6:.0f} MHz/V from {MIDDLE} to {end} V, local slope {min(ratios):.3f} to "
          f"{max(ratios):.3f} of it; Kvco {kvco[TEMPERATURES[0]] / 1e6:.0f} MHz/V at {TEMPERATURES[0]:g} C and "
          f"{kvco[TEMPERATURES[1]] / 1e6:.0f} MHz/V at {TEMPERATURES[1]:g} C")
    for name, (down, up) in parts.items():
        print(f"noise: gain error {name:12s} -{down * 100:5.2f} % +{up * 100:5.2f} %")
    print(f"noise: Icp Kvco after calibration {low:.3f} to {high:.3f} of its design value", flush=True)
    return work.results["gain"]


# ---- loop and open-loop noise


def vtune_noise(corner, loop, vlock):
    """Filter transimpedance and the open-loop noise at vtune, grouped by source."""
    work = budget(corner)
    if "vtune" in work.results:
        return work.results["vtune"]
    osc = oscillator(corner, loop)
    kvco = slope(osc["coefficients"], vlock)
    weights = {section: osc["gate_gain"][section] / (2 * kvco) for section in SECTIONS}
    values = {"header": corner.header, "netlist": corner.netlist, "codes": code_sources(loop, corner.vdd),
              "vtune": f"{vlock:.4f}", "transimpedance": "noise_transimpedance.raw", "noise": "noise_vtune.raw",
              "low_weight": f"{weights['low']:.6f}", "high_weight": f"{weights['high']:.6f}"}
    work.run("noise_vtune", "vtune_noise.sp", values)
    names, data = read_raw(work.path("noise_transimpedance.raw"))
    if names[:2] != ["frequency", "v(vtune)"]:
        raise measure.MeasureError("the transimpedance run holds no v(vtune)")
    frequency = np.real(data[:, 0])
    transimpedance = data[:, 1]
    f_noise, total, devices, _ = device_spectra(work.path("noise_vtune.raw"))

    # Every resistor on a varactor gate must show, or a renamed one would drop out of the budget
    groups = grouped(devices, VTUNE_GROUPS)
    for name in GATE_GROUPS:
        if not any(device.startswith(VTUNE_GROUPS[name]) for device in devices):
            raise measure.MeasureError(f"the vtune noise run shows no device of the {name}")
    work.results["vtune"] = (frequency, transimpedance, f_noise, groups)
    return work.results["vtune"]


def code_sources(loop, vdd):
    code = int(loop.get("icp_code", 8))
    band = int(loop.get("band", 0) or 0)
    lines = [f"Vicp{bit} icp{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]
    lines += [f"Vband{bit} band{bit} 0 {vdd if band >> bit & 1 else 0}" for bit in (2, 1, 0)]
    return "\n".join(lines)


def pump_ripple(corner, loop, vlock):
    """Charge per cycle against the divider's offset, and the current's fundamental and pulse widths at lock."""
    work = budget(corner)
    if "ripple" in work.results:
        return work.results["ripple"]
    period = 1 / loop["fref_hz"]
    first, edge = 2e-9, 50e-12
    cycles = len(PUMP_OFFSETS)
    reference = [(0.0, corner.vdd)]
    divider = [(0.0, corner.vdd)]
    for k, offset in enumerate(PUMP_OFFSETS):
        for points, shift in ((reference, 0.0), (divider, offset)):
            rise = first + k * period + shift
            points += [(rise - edge / 2, corner.vdd), (rise + edge / 2, 0.0),
                       (rise + period / 2 - edge / 2, 0.0), (rise + period / 2 + edge / 2, corner.vdd)]
    stop = first + cycles * period
    values = {"header": corner.header, "netlist": corner.netlist, "reference": pwl(reference),
              "divider": pwl(divider), "codes": code_sources({"icp_code": loop.get("icp_code", 8)}, corner.vdd)
              .split("\nVband")[0], "vtune": f"{vlock:.4f}", "step": "10e-12", "stop": f"{stop:.6e}",
              "waveform": "noise_ripple.txt"}
    work.run("noise_ripple", "pump_ripple.sp", values)
    data = measure.read_wrdata(work.path("noise_ripple.txt"), ["i(vlock)", "v(up)", "v(dn)"])
    time = data["time"]

    # The drivers invert, so the detector sees a rising edge at each falling edge of a source
    charges, fundamentals, widths = [], [], []
    for k in range(cycles):
        centre = first + k * period
        inside = (time >= centre - period / 2) & (time <= centre + period / 2)
        t, current = time[inside], -data["i(vlock)"][inside]
        charges.append(np.trapezoid(current, t))
        fundamentals.append(np.trapezoid(current * np.exp(-2j * np.pi * t / period), t) * 2 / period)
        pulse = []
        for name in ("v(up)", "v(dn)"):
            rise = measure.crossings(t, data[name][inside], corner.vdd / 2, rising=True)
            fall = measure.crossings(t, data[name][inside], corner.vdd / 2, rising=False)
            pulse.append(fall[0] - rise[0] if len(rise) and len(fall) and fall[0] > rise[0] else 0.0)
        widths.append(pulse)
    # Drop the first cycle, which starts the detector
    offsets = np.array(PUMP_OFFSETS[1:])
    charges = np.array(charges[1:])
    balance = balance_point(offsets, charges)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    fundamentals = np.array(fundamentals[1:])[order]
    widths = np.array(widths[1:])[order]
    fundamental = np.interp(balance, offsets, np.real(fundamentals)) + 1j * np.interp(balance, offsets,
                                                                                      np.imag(fundamentals))
    up = float(np.interp(balance, offsets, widths[:, 0]))
    down = float(np.interp(balance, offsets, widths[:, 1]))
    gain = float(np.polyfit(offsets, charges, 1)[0])
    work.results["ripple"] = {"balance": balance, "fundamental": fundamental, "up": up, "down": down,
                              "charge_gain": gain, "charges": charges, "offsets": offsets}
    print(f"noise: pump balances at {balance * 1e12:.1f} ps with up {up * 1e12:.0f} ps and down {down * 1e12:.0f} ps"
          f" on; {abs(gain):.3e} C/s about the balance; fundamental {abs(fundamental) * 1e6:.2f} uA", flush=True)
    return work.results["ripple"]


def balance_point(offsets, charges):
    """Divider offset at which the pump's charge per cycle is zero, from cycles in any order."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if len(offsets) < 2 or not (np.all(np.diff(charges) > 0) or np.all(np.diff(charges) < 0)):
        raise measure.MeasureError(f"the pump's charge is not monotonic in the offset: {charges * 1e15} fC")
    if charges[0] > charges[-1]:
        offsets, charges = offsets[::-1], charges[::-1]
    if not charges[0] < 0 < charges[-1]:
        raise measure.MeasureError(f"no offset within the pattern balances the pump: {charges * 1e15} fC")
    return float(np.interp(0.0, charges, offsets))


def held_noise(corner, loop, vlock, name, template, states, what):
    """Output current densities (A^2/Hz) of a deck's two states with cp_out held at vlock, each state's
    spectrum written to the file that its name gives the deck."""
    work = budget(corner)
    if name in work.results:
        return work.results[name]
    values = {"header": corner.header, "netlist": corner.netlist,
              "codes": code_sources({"icp_code": loop.get("icp_code", 8)}, corner.vdd).split("\nVband")[0],
              "vtune": f"{vlock:.4f}", "vdd": f"{corner.vdd:g}"}
    values.update({state: f"{name}_{state}.raw" for state in states})
    work.run(name, template, values)
    (f_first, first, _, _), (f_second, second, _, _) = (device_spectra(work.path(f"{name}_{state}.raw"))
                                                        for state in states)
    if not np.allclose(f_first, f_second):
        raise measure.MeasureError(f"{what}'s two noise runs differ in frequency")
    work.results[name] = (f_first, first, second)
    return work.results[name]


def pump_noise(corner, loop, vlock):
    """Pump current density idle and sinking, with vtune held (A^2/Hz)."""
    return held_noise(corner, loop, vlock, "noise_pump", "pump_noise.sp", ("idle", "sinking"), "the pump")


def dac_noise(corner, loop, vlock):
    """Cancelling DAC's output current density between pulses and during one at word 0, with cp_out held
    (A^2/Hz)."""
    return held_noise(corner, loop, vlock, "noise_qnc", "qnc_noise.sp", ("idle", "pulsing"),
                      "the cancelling DAC")


def pump_sampled(f, source_f, density, widths, period):
    """Mean current density (A^2/Hz) of a noise current that flows only during pulses of the given widths.

    A pulse of width w at every edge takes the charge of the noise through P(v) = w sinc(v w), and
    every band v + k fref folds onto v, so S(f) = sum over widths of [S(f) w^2 + 2 / fref
    integral from fref/2 of S(v) |P(v)|^2 dv] / T^2. Up and down are taken as alike and unrelated.
    """
    log_f = np.log(source_f)
    low = np.exp(np.interp(np.log(f), log_f, np.log(np.maximum(density, 1e-60))))
    fref = 1 / period
    upper = source_f >= fref / 2
    if np.count_nonzero(upper) < 2:
        raise measure.MeasureError("the pump's noise run stops below half the reference")
    result = 0.0
    for width in widths:
        folded = 2 / fref * np.trapezoid(density[upper] * (width * np.sinc(source_f[upper] * width)) ** 2,
                                         source_f[upper])
        result = result + (low * width ** 2 + folded) / period ** 2
    return result


def reference_density(f):
    """One-sided phase density (rad^2/Hz) of the reference: 2 L(f), L a floor plus a 1/f excess."""
    floor = 10 ** (REFERENCE_FLOOR / 10)
    excess = (10 ** (REFERENCE_10K / 10) - floor) * 1e4 / np.asarray(f)
    return 2 * (floor + excess)


def terms(corner, loop, gain):
    """Time densities (s^2/Hz) at the core clock of every random term, with the loop's figures."""
    osc = oscillator(corner, loop)
    vlock = osc["vlock"]
    f_z, zt, f_v, groups = vtune_noise(corner, loop, vlock)
    f_p, idle, sink = pump_noise(corner, loop, vlock)
    ripple = pump_ripple(corner, loop, vlock)
    f = np.logspace(4, np.log10(loop_filter.BAND[1]), 400)
    z = np.interp(np.log(f), np.log(f_z), np.real(zt)) + 1j * np.interp(np.log(f), np.log(f_z), np.imag(zt))
    n = 2 * loop["ratio"]
    g = loop_filter.open_loop(f, z, gain, n=n)
    tracking = np.abs(g / (1 + g)) ** 2
    error = np.abs(1 / (1 + g)) ** 2
    period = 1 / loop["fref_hz"]
    fvco = n * loop["fref_hz"]
    kvco = abs(slope(osc["coefficients"], vlock))
    icp = loop_filter.ICP * gain * loop_filter.KVCO / kvco

    def at(source_f, density):
        return np.exp(np.interp(np.log(f), np.log(source_f), np.log(np.maximum(density, 1e-60))))

    # Pump: switched part sampled by the pulses, both sides alike; the idle part is in the bias term
    switched = pump_sampled(f, f_p, np.maximum(sink - idle, 0), (ripple["up"], ripple["down"]), period)
    duty = (ripple["up"] + ripple["down"]) / period
    result = {"pump": switched * (period / icp) ** 2 * tracking}

    # Cancelling DAC: its pulse's part sampled as the pump's, the part between pulses in the vtune terms
    f_q, between, pulsing = dac_noise(corner, loop, vlock)
    pulsed = pump_sampled(f, f_q, np.maximum(pulsing - between, 0), (DAC_PULSE,), period)
    result["cancelling DAC"] = pulsed * (period / icp) ** 2 * tracking

    # Open-loop vtune noise reaches the oscillator as frequency noise Kvco v
    for name, density in groups.items():
        result[name] = kvco ** 2 * at(f_v, density) / (f ** 2 * (2 * np.pi * fvco) ** 2) * error
    for name, part in osc["phase_parts"].items():
        result[name] = 2 * np.interp(f, osc["offsets"], part) / (2 * np.pi * fvco) ** 2 * error
    result["reference"] = reference_density(f) / (2 * np.pi * loop["fref_hz"]) ** 2 * tracking
    return f, result, g, duty


def loop_lines(corner, loop, gains):
    """Crossover, margin and peaking of every band at each gain, from the simulated transimpedance."""
    osc = oscillator(corner, loop)
    f_z, zt, _, _ = vtune_noise(corner, loop, osc["vlock"])
    n = 2 * loop["ratio"]
    rows = []
    for band in range(8):
        scan = osc["scan"][band]
        kvco = (scan[SCAN[-1]] - scan[SCAN[0]]) / (SCAN[-1] - SCAN[0])
        code = int(np.clip(round(8 * loop_filter.KVCO / abs(kvco)), 1, 15))
        nominal = code * 12.5e-6 * abs(kvco) / (loop_filter.ICP * loop_filter.KVCO)
        for gain in gains:
            g = loop_filter.open_loop(f_z, zt, nominal * gain, n=n)
            rows.append((band, code, nominal * gain) + loop_filter.loop_figures(f_z, g))
    return rows


# ---- entry points for the model bench


def print_bands(corner, loop):
    """Print every band's crossover, margin and peaking at both ends of the calibrated gain and at its design value."""
    _, low, high, _, _ = gain_range(corner, loop)
    work = budget(corner)
    if "bands" not in work.results:
        work.results["bands"] = loop_lines(corner, loop, (low, 1.0, high))
        for band, code, factor, fc, pm, peaking in work.results["bands"]:
            print(f"noise: band {band} code {code:2d} gain {factor:.3f}: crossover {fc / 1e6:.3f} MHz, "
                  f"PM {pm:.1f} deg, peaking {peaking:.2f} dB")


def worst_gain(corner, loop):
    """Factor on Icp Kvco, against its design value, at the end of the calibrated range with more jitter,
    with the modulator's quantisation taken as white."""
    parts, low, high, _, _ = gain_range(corner, loop)
    print_bands(corner, loop)
    totals = {}
    for gain in (low, high):
        f, result, g, _ = terms(corner, loop, gain)
        band = f <= loop_filter.BAND[1]
        mash = loop_filter.mash_density(f, g, fref=loop["fref_hz"], fclock=loop["ratio"] * loop["fref_hz"])
        totals[gain] = loop_filter.integrate(f[band], (sum(result.values()) + mash)[band])
    return max(totals, key=totals.get)


def tracking(corner, loop, gain):
    """Closed-loop power response |G / (1 + G)|^2 at the core clock, as a function of frequency, from the
    filter's simulated transimpedance at the lock point and Icp Kvco at gain times its design value."""
    osc = oscillator(corner, loop)
    f_z, zt, _, _ = vtune_noise(corner, loop, osc["vlock"])
    n = 2 * loop["ratio"]

    def response(f):
        f = np.asarray(f, dtype=float)
        if np.any(f < f_z[0]) or np.any(f > f_z[-1]):
            raise measure.MeasureError(f"the transimpedance run covers {f_z[0]:.3g} to {f_z[-1]:.3g} Hz only")
        z = (np.interp(np.log(f), np.log(f_z), np.real(zt))
             + 1j * np.interp(np.log(f), np.log(f_z), np.imag(zt)))
        g = loop_filter.open_loop(f, z, gain, n=n)
        return np.abs(g / (1 + g)) ** 2

    return response


def random_jitter(corner, loop, spectra=None, gain=None):
    """Random terms (ps rms, 10 kHz-30 MHz, core clock) at a gain (by default the worst), and their RSS;
    estimates.

    With a path in spectra, the phase noise of every term and of their sum is written there too.
    """
    gain = worst_gain(corner, loop) if gain is None else gain
    f, result, g, duty = terms(corner, loop, gain)
    if spectra:
        clock = loop["ratio"] * loop["fref_hz"]
        note = (f"corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C, gain {gain:.3f}, clock "
                f"{clock / 1e9:.3f} GHz, random sources only, MASH quantisation not included")
        write_spectra(spectra, f, result, clock, note)
        print(f"noise: phase noise by source written to {spectra}", flush=True)
    jitter = {name: loop_filter.integrate(f, density) * 1e12 for name, density in result.items()}
    total = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
    fc, pm, peaking = loop_filter.loop_figures(f, g) if np.any(np.abs(g) < 1) else (np.nan, np.nan, np.nan)
    print(f"noise: estimate at gain {gain:.3f}: crossover {fc / 1e6:.3f} MHz, PM {pm:.1f} deg, peaking "
          f"{peaking:.2f} dB; pump duty {duty * 100:.1f} %")
    for name, value in jitter.items():
        print(f"noise: estimate {name:18s} {value:6.3f} ps rms")
    print(f"noise: estimate random RSS          {total:6.3f} ps rms", flush=True)
    jitter["rss"] = total
    return jitter


def phase_noise_dbc(density, clock):
    """L(f) in dBc/Hz of a clock from its one-sided time density (s^2/Hz)."""
    return 10 * np.log10(np.maximum(0.5 * (2 * np.pi * clock) ** 2 * np.asarray(density), 1e-30))


def write_spectra(path, f, densities, clock, note):
    """Text table of L(f) at the clock for every time density and their sum, after a comment line."""
    names = list(densities)
    columns = [phase_noise_dbc(densities[name], clock) for name in names]
    columns.append(phase_noise_dbc(sum(densities.values()), clock))
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(" ".join(["frequency_hz"] + [name.replace(" ", "_") for name in names] + ["total"]) + "\n")
        for k, offset in enumerate(f):
            handle.write(f"{offset:.5e} " + " ".join(f"{column[k]:.3f}" for column in columns) + "\n")


def mash_jitter_linear(corner, loop, gain):
    """MASH 1-1 quantisation through the loop as white noise, ps rms; a linear estimate."""
    osc = oscillator(corner, loop)
    f_z, zt, _, _ = vtune_noise(corner, loop, osc["vlock"])
    f = np.logspace(4, np.log10(loop_filter.BAND[1]), 400)
    z = np.interp(np.log(f), np.log(f_z), np.real(zt)) + 1j * np.interp(np.log(f), np.log(f_z), np.imag(zt))
    g = loop_filter.open_loop(f, z, gain, n=2 * loop["ratio"])
    density = loop_filter.mash_density(f, g, fref=loop["fref_hz"], fclock=loop["ratio"] * loop["fref_hz"])
    value = loop_filter.integrate(f, density) * 1e12
    print(f"noise: estimate MASH 1-1, linear, at gain {gain:.3f}: {value:.3f} ps rms", flush=True)
    return value


def ref_spur_dbc(corner, loop):
    """Reference spur (dBc) at the oscillator from the pump's ripple at lock through the filter and Kvco."""
    osc = oscillator(corner, loop)
    f_z, zt, _, _ = vtune_noise(corner, loop, osc["vlock"])
    ripple = pump_ripple(corner, loop, osc["vlock"])
    fref = loop["fref_hz"]
    z = np.interp(np.log(fref), np.log(f_z), np.abs(zt))
    kvco = abs(slope(osc["coefficients"], osc["vlock"]))

    # Narrowband FM: beta = Kvco V1 / fref, sideband beta / 2
    amplitude = abs(ripple["fundamental"]) * z
    beta = kvco * amplitude / fref
    spur = 20 * np.log10(beta / 2)
    print(f"noise: ripple {amplitude * 1e6:.1f} uV at {fref / 1e6:.0f} MHz on vtune, spur {spur:.1f} dBc at the "
          f"oscillator, {spur - 20 * np.log10(2):.1f} dBc at the core clock", flush=True)
    return float(spur)


def vco_pn_1mhz_dbc(corner, loop):
    """Oscillator phase noise at 1 MHz (dBc/Hz), ISF terms and the varactor-gate resistors; an estimate."""
    osc = oscillator(corner, loop)
    _, _, f_v, groups = vtune_noise(corner, loop, osc["vlock"])
    kvco = abs(slope(osc["coefficients"], osc["vlock"]))
    parts = {name: float(np.interp(np.log(1e6), np.log(osc["offsets"]), part))
             for name, part in osc["phase_parts"].items()}

    # A frequency density S_f gives L = S_f / (2 f^2)
    for name in GATE_GROUPS:
        parts[name] = kvco ** 2 * float(np.interp(np.log(1e6), np.log(f_v), groups[name])) / (2 * 1e6 ** 2)
    total = 10 * np.log10(sum(parts.values()))
    for name, value in parts.items():
        print(f"noise: estimate phase noise at 1 MHz from the {name:19s} {10 * np.log10(value):6.1f} dBc/Hz")
    print(f"noise: estimate phase noise at 1 MHz in all {total:.1f} dBc/Hz", flush=True)
    return float(total)


# ---- standalone bench


def nominal_loop():
    return {"band": None, "kvco_hz_v": None, "kvco_chord_hz_v": None, "icp_code": 8, "icp_a": loop_filter.ICP,
            "ratio": 13 + 1 / 3, "fref_hz": loop_filter.FREF, "vtune_v": None, "fit": None}


def main():
    corner = spice.Corner()
    print(f"noise: corner {corner.name}, {corner.vdd} V, {corner.temp} C; every figure below is an estimate "
          "from the schematic", flush=True)
    loop = nominal_loop()
    random = random_jitter(corner, loop, spectra=os.path.join(corner.folder, "phase_noise.txt"))
    _, low, high, _, _ = gain_range(corner, loop)
    gain = worst_gain(corner, loop)
    mash = mash_jitter_linear(corner, loop, gain)
    spur = ref_spur_dbc(corner, loop)
    pn = vco_pn_1mhz_dbc(corner, loop)
    work = budget(corner)
    for name, value in random.items():
        print(f"{name.replace(' ', '_')}_ps = {value:.4f}")
    print(f"mash_linear_ps = {mash:.4f}")
    print(f"total_linear_ps = {np.sqrt(random['rss'] ** 2 + mash ** 2):.4f}")
    print(f"gain_low = {low:.4f}")
    print(f"gain_high = {high:.4f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"vco_pn_1mhz_dbc = {pn:.2f}")
    print(f"noise: {work.cpu:.1f} s of ngspice CPU", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"noise: failed: {error}", file=sys.stderr)
        sys.exit(1)
