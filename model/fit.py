"""Block fits at the run's corner"""

import os
import re

import numpy as np

import measure
import spice

CORE_TARGET = 2.0e9
VCO_TARGET = 2 * CORE_TARGET
WINDOW = (0.30, 0.85)
TUNE_POINTS = (0.30, 0.41, 0.52, 0.63, 0.74, 0.85)
MIDDLE = 0.57

# Divider lag of the pump fits' one-sided spans and the bound of the load fit's train, about the largest that
# a phase step's pull-in reaches; the train's length, seed and the cycles it leaves out at its start
LOAD_LAG = 0.9e-9
LOAD_CYCLES = 60
LOAD_SEED = 1
LOAD_SKIP = 10

# Largest move of the pump's trim under one-sided phase errors, as a share of the source's current, that the
# model, which carries no trim, allows
TRIM_LIMIT = 0.01

# The cancelling DAC's sense node, behind 50 kOhm on its output, and the 1 pF that the model's deck carries
# there as a plain element (qnc_model.sp)
SENSE_NODE = "cpf"
SENSE_C = 1e-12

# Chains of band openings, one oscillator each, with the extra tune levels of each chain.
# A chain only ever opens bank switches, because a closing switch leaves its bank node to
# discharge through 40 kOhm, which moves the frequency by up to 100 MHz for tens of ns.
CHAINS = (("a", (0, 1, 3, 7), ()), ("b", (2, 6), (0.30, 0.85)), ("c", (4, 5), (0.44, 0.71)))
START = 24e-9
LONG_START = 36e-9
DWELL = 10e-9
SLOW_DWELL = 14e-9
EDGE = 20e-12

# The varactors' gates sit behind 2.6 kOhm and relax with about 12 ns after any step, so
# each level is measured in 1.5 ns windows and the settled value is extrapolated.
SETTLE_WINDOW = 1.5e-9
SETTLE_SKIP = 2e-9
SETTLE_LIMIT = 30e6
DRIFT_LIMIT = 2e6 / 1e-9
STEP_GUARD = 0.3e-9
RESIDUAL_LIMIT = 8e6


def band_levels(band, vdd):
    """Supply levels of the three band bits, most significant first."""
    return [vdd if band >> bit & 1 else 0.0 for bit in (2, 1, 0)]


def choose_band(frequencies, target=VCO_TARGET):
    """Band whose middle frequency lies nearest the target, from a dict band -> Hz."""
    if not frequencies:
        raise measure.MeasureError("no band was measured")
    return min(sorted(frequencies), key=lambda band: abs(frequencies[band] - target))


def lock_voltage(coefficients, target=VCO_TARGET):
    """Tune voltage at which the fitted curve meets the target, inside the window."""
    grid = np.linspace(*WINDOW, 2001)
    error = np.polyval(coefficients, grid) - target
    if error[-1] < error[0]:
        grid, error = grid[::-1], error[::-1]
    if error[0] > 0 or error[-1] < 0:
        raise measure.MeasureError("the target lies outside the band's tune window")
    index = np.nonzero(error >= 0)[0][0]
    return float(np.interp(0.0, error[index - 1:index + 1], grid[index - 1:index + 1]))


def settled_frequency(edges, start, stop, window=SETTLE_WINDOW, skip=SETTLE_SKIP):
    """Settled frequency of a step and its correction, from the windows between start + skip and stop.

    The window means f_k of f(t) = f_inf + A exp(-t/tau) fall as f_k = f_inf + B r^k with
    r = exp(-window/tau). The ratio r is found on a grid and f_inf and B by least squares at
    each trial. A drift too slow for the windows to resolve as a decay (r at the grid's top)
    keeps the last window, and is refused when it still moves by more than DRIFT_LIMIT a
    nanosecond over the last four windows.
    """
    if len(edges) < 2 or edges[0] > start + skip or edges[-1] < stop - 1e-9:
        raise measure.MeasureError(f"the oscillator gave no edges over {start:.3e}..{stop:.3e} s")
    stop = min(stop, edges[-1])
    count = int((stop - start - skip) // window)
    if count < 4:
        raise measure.MeasureError(f"a step of {(stop - start) * 1e9:.1f} ns holds too few windows")

    # Take each window's cycles from the edges interpolated at its bounds, so the windows are exact
    bounds = stop - window * np.arange(count, -1, -1)
    means = np.diff(np.interp(bounds, edges, np.arange(len(edges)))) / window
    index = np.arange(count)
    def trial(ratio):
        design = np.column_stack([np.ones(count), ratio ** (index - index[-1])])
        solution, *_ = np.linalg.lstsq(design, means, rcond=None)
        return float(np.sum((design @ solution - means) ** 2)), ratio, solution

    best = min((trial(ratio) for ratio in np.linspace(0.30, 0.99, 139)), key=lambda item: item[0])
    best = min((trial(ratio) for ratio in np.linspace(best[1] - 0.005, min(best[1] + 0.005, 0.99), 41)),
               key=lambda item: item[0])
    _, ratio, (value, _) = best
    if ratio >= 0.989:
        rate = abs(np.polyfit(index[-4:] * window, means[-4:], 1)[0])
        if rate > DRIFT_LIMIT:
            raise measure.MeasureError(f"a step still drifts by {rate * 1e-6 / 1e9:.2f} MHz a ns at its end")
        return float(means[-1]), 0.0
    return float(value), float(value - means[-1])


def pwl(levels, edge=EDGE):
    """PWL source text for a list of (start time, level), each change ramped over edge."""
    text = f"0 {levels[0][1]:.6g}"
    for (start, value), (_, previous) in zip(levels[1:], levels[:-1]):
        if value != previous:
            text += f" {start:.6e} {previous:.6g} {start + edge:.6e} {value:.6g}"
    return text


def chain_schedule(bands, levels, start=START):
    """Steps (band, vtune, start, stop) of one chain: its bands at the middle, then its levels."""
    steps, time = [], 0.0
    for index, band in enumerate(bands):
        previous = bands[index - 1] if index else None
        length = start if index == 0 else (SLOW_DWELL if previous is not None and band - previous >= 4
                                           else DWELL)
        steps.append((band, MIDDLE, time, time + length))
        time += length
    for level in levels:
        steps.append((bands[-1], level, time, time + DWELL))
        time += DWELL
    return steps


TAIL_POINTS = {}


def tail_bias(corner, temp, buffer=False):
    """Voltage of the oscillator's tail gate and currents into the divider and buffer, from the bias block."""
    # Solve each corner and temperature once, because the staircase, the divider fit and the noise
    # budget all ask for the same operating point
    key = (corner.folder, corner.header, corner.netlist, float(temp))
    if key not in TAIL_POINTS:
        name = f"fit_tail_t{temp:+.0f}".replace("+", "p").replace("-", "m")
        values = dict(header=corner.header, netlist=corner.netlist, temp=temp)
        log, _ = spice.run(corner.folder, name, spice.fill("fit_tail.sp", values))
        TAIL_POINTS[key] = (spice.echoed(log, "vib"), abs(spice.echoed(log, "idiv")), abs(spice.echoed(log, "ibuf")))
    currents = TAIL_POINTS[key]
    return currents if buffer else currents[:2]


def staircase(corner, temp, chains=CHAINS):
    """Settled frequency of every measured band and level at one temperature, with its correction."""
    vib, idiv = tail_bias(corner, temp)
    schedules = {chain[0]: chain_schedule(*chain[1:]) for chain in chains}
    stop = max(steps[-1][3] for steps in schedules.values())
    name = f"fit_vco_t{temp:+.0f}".replace("+", "p").replace("-", "m")

    # Fill one fragment a chain
    fragments = []
    for chain, steps in schedules.items():
        values = dict(name=chain, idiv=f"{idiv:.6e}", vtune=pwl([(start, vtune) for _, vtune, start, _ in steps]))
        for bit in (2, 1, 0):
            values[f"band{bit}"] = pwl([(start, corner.vdd * (band >> bit & 1)) for band, _, start, _ in steps])
        fragments.append(spice.fill("fit_vco_chain.sp", values))
    columns = [f"v(tank_{side}_{chain})" for chain in schedules for side in "pn"]
    columns += [f"i(vtune_{chain})" for chain in schedules]
    values = dict(header=corner.header, netlist=corner.netlist, temp=temp, vib=f"{vib:.6f}", chains="".join(fragments),
                  tstop=f"{stop:.6e}", waveform=name + ".txt", probes=" ".join(columns))
    result = spice.simulate(corner.folder, name, spice.fill("fit_vco.sp", values))
    data = measure.read_wrdata(os.path.join(corner.folder, name + ".txt"), columns)

    # Read each step's settled frequency, amplitude and tune charge
    points = []
    for chain, steps in schedules.items():
        differential = data[f"v(tank_p_{chain})"] - data[f"v(tank_n_{chain})"]
        edges = measure.crossings(data["time"], differential, 0.0)
        for band, vtune, start, end in steps:
            # End the windows a cycle before the next step, so that no interpolated edge is the next step's
            try:
                frequency, correction = settled_frequency(edges, start if start > 0 else 10e-9, end - STEP_GUARD)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"band {band} at {vtune:.2f} V, {temp:.0f} C: {error}") from None
            inside = (data["time"] > end - SETTLE_WINDOW) & (data["time"] < end)
            amplitude = 0.25 * (np.max(differential[inside]) - np.min(differential[inside]))
            points.append(dict(band=band, vtune=vtune, frequency=frequency, correction=correction,
                               amplitude=amplitude, chain=chain, start=start, stop=end))

    # Take the tune input's capacitance from the charge of each level step, C = dQ / dV
    charges = []
    for chain, steps in schedules.items():
        for previous, step in zip(steps[:-1], steps[1:]):
            if step[1] != previous[1]:
                inside = (data["time"] >= step[2]) & (data["time"] <= step[3])
                charge = np.trapezoid(data[f"i(vtune_{chain})"][inside], data["time"][inside])
                charges.append(abs(charge / (step[1] - previous[1])))
    worst = max(points, key=lambda point: abs(point["correction"]))
    print(f"fit: {temp:.0f} C staircase took {result.cpu:.1f} s of CPU, largest settling correction "
          f"{worst['correction'] / 1e6:+.2f} MHz (band {worst['band']} at {worst['vtune']:.2f} V)", flush=True)
    if abs(worst["correction"]) > SETTLE_LIMIT:
        raise measure.MeasureError(f"band {worst['band']} at {worst['vtune']:.2f} V had not settled "
                                   f"({worst['correction'] / 1e6:+.1f} MHz left at {temp:.0f} C)")
    if not charges:
        raise measure.MeasureError("no tune step to measure the tune input's capacitance")
    return points, float(np.mean(charges)), result.cpu


def lc_model(points, reference=None):
    """Fit 1/f^2 = a_b + P(v) to the points, with P a cubic in v - 0.57 and P(0.57) = 0.

    For an LC tank 1/f^2 = 4 pi^2 L (C_band + C_var(v)), so every band shares the varactor's
    curve P and differs by its bank's constant a_b. Bands that were not measured are filled
    from the binary bank, a_b = a_0 - sum over set bits of d_bit, fitted to the measured ones.
    With a reference fit, every band keeps the reference's a_b plus one common shift, which
    is how a fit at another temperature is made from a single band.
    """
    if reference is not None:
        return shifted_model(points, reference)
    bands = sorted({point["band"] for point in points})
    rows, targets = [], []
    for point in points:
        x = point["vtune"] - MIDDLE
        row = [1.0 if point["band"] == band else 0.0 for band in bands] + [x, x * x, x ** 3]
        rows.append(row)
        targets.append(1.0 / point["frequency"] ** 2)
    rows, targets = np.array(rows), np.array(targets)
    if len(targets) < rows.shape[1] + 1:
        raise measure.MeasureError(f"{len(targets)} points cannot fit {rows.shape[1]} tank constants")
    solution, *_ = np.linalg.lstsq(rows, targets, rcond=None)
    offsets = dict(zip(bands, solution[:len(bands)]))
    curve = solution[len(bands):]

    # Fill missing bands from the binary bank
    if len(bands) < 8:
        if len(bands) < 4:
            raise measure.MeasureError(f"{len(bands)} bands cannot fit the binary bank")
        design = np.array([[1.0] + [-(band >> bit & 1) for bit in range(3)] for band in bands])
        bank, *_ = np.linalg.lstsq(design, np.array([offsets[band] for band in bands]), rcond=None)
        for band in range(8):
            if band not in offsets:
                offsets[band] = bank[0] - sum(bank[bit + 1] for bit in range(3) if band >> bit & 1)

    def frequency(band, vtune):
        x = np.asarray(vtune, dtype=float) - MIDDLE
        return 1.0 / np.sqrt(offsets[band] + x * (curve[0] + x * (curve[1] + x * curve[2])))

    frequency.offsets = offsets
    residuals = [point["frequency"] - frequency(point["band"], point["vtune"]) for point in points]
    return frequency, float(np.max(np.abs(residuals)))


def shifted_model(points, reference):
    """Fit 1/f^2 = a_b(reference) + s + P(v) to the points, P a cubic with P(0.57) = 0."""
    rows, targets = [], []
    for point in points:
        x = point["vtune"] - MIDDLE
        rows.append([1.0, x, x * x, x ** 3])
        targets.append(1.0 / point["frequency"] ** 2 - reference["offsets"][point["band"]])
    if len(targets) < 5:
        raise measure.MeasureError(f"{len(targets)} points cannot fit a shift and a cubic with a residual")
    (shift, *curve), *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    offsets = {band: value + shift for band, value in reference["offsets"].items()}

    def frequency(band, vtune):
        x = np.asarray(vtune, dtype=float) - MIDDLE
        return 1.0 / np.sqrt(offsets[band] + x * (curve[0] + x * (curve[1] + x * curve[2])))

    frequency.offsets = offsets
    residuals = [point["frequency"] - frequency(point["band"], point["vtune"]) for point in points]
    return frequency, float(np.max(np.abs(residuals)))


def single_chain(band):
    """One chain that measures a band at the middle and at four more levels.

    Its start is longer than the three chains' because a lone oscillator costs a third as
    much a nanosecond, and the start's kick is the largest extrapolation of a fit.
    """
    return (("c", (band,), (0.30, 0.44, 0.71, 0.85), LONG_START),)


def oscillator_fit(corner, temp, chains=CHAINS, reference=None):
    """Fitted oscillator at one temperature: cubic per band for vco_phase, residuals and figures."""
    return oscillator_model(temp, *staircase(corner, temp, chains), reference)


def oscillator_model(temp, points, capacitance, cpu, reference=None):
    """Fitted oscillator at one temperature from its staircase's points, tune input and CPU time."""
    frequency, residual = lc_model(points, reference)
    grid = np.linspace(*WINDOW, 23)
    bands = {}
    worst = 0.0
    for band in range(8):
        values = frequency(band, grid)
        coefficients = np.polyfit(grid - MIDDLE, values, 3)
        worst = max(worst, float(np.max(np.abs(np.polyval(coefficients, grid - MIDDLE) - values))))
        # f = f0 + k1 x + k2 x^2 + k3 x^3, x = vtune - 0.57
        bands[band] = [float(coefficients[3]), float(coefficients[2]), float(coefficients[1]),
                       float(coefficients[0])]
    print(f"fit: {temp:.0f} C tank model residual {residual / 1e6:.2f} MHz, cubic residual "
          f"{worst / 1e6:.3f} MHz, tune input {capacitance * 1e12:.2f} pF", flush=True)
    for band in range(8):
        print(f"fit: {temp:.0f} C band {band} runs {frequency(band, WINDOW[1]) / 1e9:.4f} to "
              f"{frequency(band, WINDOW[0]) / 1e9:.4f} GHz, {frequency(band, MIDDLE) / 1e9:.4f} GHz "
              f"at {MIDDLE} V", flush=True)
    if residual > RESIDUAL_LIMIT:
        raise measure.MeasureError(f"the tank model misses a measured point by {residual / 1e6:.1f} MHz "
                                   f"at {temp:.0f} C")
    return {"temp": temp, "bands": bands, "cin": capacitance, "residual": residual, "cubic_residual": worst,
            "points": points, "frequency": frequency, "offsets": frequency.offsets, "cpu": cpu,
            "amplitude": min(point["amplitude"] for point in points)}


def local_slope(oscillator, band, vtune):
    """Local Kvco of the fitted cubic, Hz/V, sign kept."""
    _, k1, k2, k3 = oscillator["bands"][band]
    x = vtune - MIDDLE
    return k1 + 2 * k2 * x + 3 * k3 * x * x


def fit_oscillator(corner):
    """Fit the oscillator at the corner and describe the band nearest the target."""
    oscillator = oscillator_fit(corner, corner.temp)
    middles = {band: float(oscillator["frequency"](band, MIDDLE)) for band in range(8)}
    band = choose_band(middles)
    f0, k1, k2, k3 = oscillator["bands"][band]

    # Express the cubic in vtune, highest power first, as np.polyfit gives it
    coefficients = np.polyadd(np.polyadd(k3 * np.poly1d([1, -MIDDLE]) ** 3, k2 * np.poly1d([1, -MIDDLE]) ** 2),
                              np.polyadd(k1 * np.poly1d([1, -MIDDLE]), np.poly1d([f0]))).coeffs
    vlock = lock_voltage(coefficients)
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    print(f"fit: band {band} at {middles[band] / 1e9:.4f} GHz at {MIDDLE} V, lock at {vlock:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V", flush=True)
    points = [(vtune, float(oscillator["frequency"](band, vtune))) for vtune in TUNE_POINTS]
    return {"band": band, "coefficients": coefficients, "vlock": vlock, "kvco": kvco,
            "amplitude": oscillator["amplitude"], "points": points, "fit": oscillator}


def pump_fit(corner):
    """Sink currents by bit, rest current, compliance, hold path and preset levels at the corner."""
    values = dict(header=corner.header, netlist=corner.netlist, temp=corner.temp, vdd=corner.vdd)
    log, _ = spice.run(corner.folder, "fit_pump", spice.fill("fit_pump.sp", values))
    pump = {f"dn{bit}": spice.echoed(log, f"dn{bit}") for bit in range(4)}
    if min(pump.values()) <= 0:
        raise measure.MeasureError(f"a pump bit gave no current: {pump}")

    # Fold the compliance as I(v) = I0 tanh(headroom / vsat), from the code-8 sink 0.1 V above ground
    ratio = min(spice.echoed(log, "dn_bottom") / pump["dn3"], 0.999)
    if ratio <= 0:
        raise measure.MeasureError("the pump gave no current 0.1 V above ground")
    pump["vsat"] = float(0.1 / np.arctanh(ratio))

    # Split the hold path into the preset buffer's output resistance and the hold switch
    current = spice.echoed(log, "hold_current")
    unloaded, loaded = spice.echoed(log, "preset_unloaded"), spice.echoed(log, "preset_loaded")
    if current <= 0:
        raise measure.MeasureError("the hold path carried no current")
    pump["rout"] = max((loaded - unloaded) / current, 1.0)
    pump["ron"] = max((unloaded + 0.03 - loaded) / current, 1.0)
    pump["offset"] = spice.echoed(log, "rest")

    # Express the presets as fractions of vdd, 00, 01, 10, 11
    pump["presets"] = [spice.echoed(log, f"vset{code}") / corner.vdd for code in range(4)]
    sinks = " ".join(f"{pump['dn' + str(bit)] * 1e6:.2f}" for bit in range(4))
    print(f"fit: pump sinks {sinks} uA, rest "
          f"{pump['offset'] * 1e9:.2f} nA, vsat {pump['vsat'] * 1e3:.0f} mV, hold {pump['ron']:.0f} ohm after "
          f"{pump['rout']:.0f} ohm, presets {' '.join(f'{level * corner.vdd:.3f}' for level in pump['presets'])} V",
          flush=True)
    return pump


def clock_levels(spans, vdd, period=1 / 150e6, start=10e-9, edge=50e-12):
    """PWL points of the reference and the divided clock for spans of (cycles, divider lag), each clock
    high for half a period."""
    levels = {"ref": [(0.0, 0.0)], "div": [(0.0, 0.0)]}
    cycle = 0
    for cycles, lag in spans:
        for _ in range(cycles):
            time = start + cycle * period
            for name, edge_time in (("ref", time), ("div", time + lag)):
                levels[name] += [(edge_time, 0.0), (edge_time + edge, vdd), (edge_time + period / 2, vdd),
                                 (edge_time + period / 2 + edge, 0.0)]
            cycle += 1
    stop = start + cycle * period
    return {name: " ".join(f"{time:.6e} {level:.4g}" for time, level in points) for name, points in levels.items()}, stop


def grid_fit(values, terms, target):
    """Least squares of target on the columns terms(value) for every value of a grid, and the best of them:
    its RMS residual, value and coefficients."""
    best = None
    for value in values:
        columns = terms(value)
        coefficients, *_ = np.linalg.lstsq(columns, target, rcond=None)
        residual = float(np.sqrt(np.mean((columns @ coefficients - target) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, float(value), coefficients)
    return best


def scale_fit(lags, net, detector):
    """Source and sink currents and the down output's skew from each cycle's divider lag and its charge less
    the rest current's: net = a (tf - tu) - b (tf - td), tu = tup, td = lag + tdn + skew,
    tf = max(tu, td) + treset, by least squares over a grid of skew.
    Returns skew, a, b and the RMS residual."""
    def terms(skew):
        tu = np.full(len(lags), detector["tup"])
        td = lags + detector["tdn"] + skew
        tf = np.maximum(tu, td) + detector["treset"]
        return np.column_stack([tf - tu, -(tf - td)])

    residual, skew, (source, drain) = grid_fit(np.arange(-100e-12, 100.5e-12, 0.5e-12), terms, net)
    return skew, float(source), float(drain), residual


def dac_fit(words, charges):
    """The DAC's charge a step and at word 0 from each cycle's word and the charge it adds: charge = s q + c,
    by least squares. Returns s, c and the RMS residual."""
    columns = np.column_stack([np.asarray(words, dtype=float), np.ones(len(words))])
    (step, static), *_ = np.linalg.lstsq(columns, charges, rcond=None)
    residual = float(np.sqrt(np.mean((columns @ [step, static] - charges) ** 2)))
    return float(step), float(static), residual


def trim_moved(time, current, start, stop, period):
    """Mean of a current over the cycle that starts 2 ns before the first reference edge at start, the largest
    change of a later cycle's mean against it as a share of it, and the number of whole cycles to stop.
    Each cycle is averaged because the pulses' edges kick the shared gate for a few hundred picoseconds."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if len(time) < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise measure.MeasureError("the trim record is short or not finite")
    first = start - 2e-9
    if time[0] > first or time[-1] < stop:
        raise measure.MeasureError(f"the trim record spans {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns, not "
                                   f"{first * 1e9:.1f} to {stop * 1e9:.1f} ns")
    cycles = int(np.floor((stop - first) / period + 1e-9))
    if cycles < 2:
        raise measure.MeasureError(f"the trim record holds {cycles} whole cycles")

    # Integrate the current and take each cycle's charge between its exact ends
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))])
    ends = np.interp(first + period * np.arange(cycles + 1), time, charge)
    means = np.diff(ends) / period
    rest = float(means[0])
    if rest <= 0:
        raise measure.MeasureError("the replica source carries no current at the start")
    return rest, float(np.max(np.abs(means - rest)) / rest), cycles


def trim_check(corner, pump, vout=MIDDLE, period=1 / 150e6, limit=TRIM_LIMIT):
    """How far the pump's trim moves the source under spans of one-sided phase errors on the detector and pump
    cells at code 8 into the filter, as the largest change of the replica source's mean current over a
    cycle against its mean over the first, which the model leaves out.

    The replica branch carries no pulse, so only the pulses' coupling into the shared gate and the sinks' line,
    and the filter's ripple at the amplifier's input, can reach the trim. The output drives the filter cell,
    so that the amplifier's input carries that ripple as in the loop.
    """
    spans = ((30, LOAD_LAG), (15, 0.0), (15, LOAD_LAG / 3), (30, -LOAD_LAG), (15, 0.0), (15, -LOAD_LAG / 3), (10, 0.0))
    start = 10e-9
    text, stop = clock_levels(spans, corner.vdd, period, start)
    values = dict(header=corner.header, netlist=corner.netlist, temp=corner.temp, vout=f"{vout:.4f}",
                  tstop=f"{stop:.6e}", waveform="fit_trim.txt", **text)
    spice.run(corner.folder, "fit_trim", spice.fill("fit_trim.sp", values))
    data = measure.read_wrdata(os.path.join(corner.folder, "fit_trim.txt"), ["trimmed", "v(out)"])
    rest, moved, cycles = trim_moved(data["time"], np.abs(data["trimmed"]), start, stop, period)
    if not 0.5 * pump["dn3"] < rest < 1.5 * pump["dn3"]:
        raise measure.MeasureError(f"the replica source carries {rest * 1e6:.1f} uA at code 8, against the sinks' "
                                   f"{pump['dn3'] * 1e6:.1f} uA")
    print(f"fit: the trim moves the source's cycle mean by {moved * 100:.3f} % at most over {cycles} cycles of "
          f"one-sided phase errors, from {rest * 1e6:.2f} uA", flush=True)
    if moved > limit:
        raise measure.MeasureError(f"the trim moves the source by {moved * 100:.2f} % under one-sided phase errors, "
                                   f"more than the {limit * 100:.1f} % that the model, which carries no trim, allows")
    return {"moved": moved, "rest": rest}


def dac_levels(lags, words, vdd, divider, period=1 / 150e6, start=10e-9, edge=50e-12, core=0.5e-9):
    """PWL points of the DAC's inverted pulse source, low from each divider edge plus the divider's pulse lag
    for four core periods times its fitted scale, and of the word's five bits, two's complement, each word
    set at the falling reference edge before its pulse."""
    width = 4 * core * divider["pulse_scale"]
    clock = [(0.0, vdd)]
    for cycle, lag in enumerate(lags):
        rise = start + cycle * period + lag + divider["pulse_lag"]
        clock += [(rise, vdd), (rise + edge, 0.0), (rise + width, 0.0), (rise + width + edge, vdd)]
    levels = {"clock": clock}
    codes = [int(word) & 0x1F for word in words]
    for bit in range(5):
        points = [(0.0, vdd * (codes[0] >> bit & 1))]
        for cycle in range(1, len(codes)):
            change = start + (cycle - 0.5) * period
            points += [(change - edge / 2, points[-1][1]), (change + edge / 2, vdd * (codes[cycle] >> bit & 1))]
        levels[f"word{bit}"] = points
    return {name: " ".join(f"{time:.6e} {level:.4g}" for time, level in points) for name, points in levels.items()}


def load_charges(corner, name, values, cycles, start, stop, grid, period, sense=False):
    """Each cycle's charge into the filter in a run of the load deck, from 2 ns before its reference edge, the
    DAC's pulse widths at half swing, and, with sense, the charge that the model's 1 pF would take at the DAC's
    sense node in each cycle."""
    probes = f"v(xdac.{SENSE_NODE})" if sense else ""
    spice.run(corner.folder, name, spice.fill("fit_pump_load.sp", dict(values, waveform=f"{name}.txt", probes=probes)))
    names = ["v(charge)", "v(qnc_clk)"] + ([probes] if sense else [])
    data = measure.read_wrdata(os.path.join(corner.folder, f"{name}.txt"), names)
    time = np.arange(0.0, stop, grid)
    charge = np.interp(time, data["time"], data["v(charge)"])
    count = int(round(period / grid))
    first = int(round((start - 2e-9) / grid))
    starts = np.arange(first, first + cycles * count, count)
    charges = (charge[starts + count] - charge[starts]) * 1e-12
    drawn = np.zeros(cycles)
    if sense:
        node = np.interp(time, data["time"], data[probes])
        drawn = (node[starts + count] - node[starts]) * SENSE_C
    rises = measure.crossings(data["time"], data["v(qnc_clk)"], corner.vdd / 2)
    falls = measure.crossings(data["time"], data["v(qnc_clk)"], corner.vdd / 2, rising=False)
    widths = [falls[falls > rise][0] - rise for rise in rises if np.any(falls > rise)]
    if len(widths) != cycles:
        raise measure.MeasureError(f"{name}: the DAC's clock gave {len(widths)} pulses in {cycles} cycles")
    return charges, float(np.mean(widths)), drawn


def pump_load_fit(corner, pump, detector, divider, cin, vout=MIDDLE, cycles=LOAD_CYCLES, grid=50e-12,
                  period=1 / 150e6):
    """The source's and the sink's scales in the filter's load, the down output's skew, and the cancelling
    DAC's charge a step of its word and at word 0, from a train of phase errors and words on the detector,
    pump and DAC cells at code 8 into the filter cell and the tune input, run without and with the DAC's cell.

    Without the DAC's cell, each cycle's charge into the filter is fitted as Q = a (tf - tu) - b (tf - td)
    + offset T on the fitted detector's timing, tu = tup, td = lag + tdn + skew and tf = max(tu, td) + treset.
    a and b against the held fits' currents
    are the scales, and the skew is fitted over a grid. The DAC's part, the charge that its cell adds to each
    cycle, is fitted as s q + c, with q that cycle's word: s against the pump's held mean current over 64
    across the pulse is the DAC's gain, and c over the pulse its current at q = 0. The part is taken as a
    difference because a charge that is the same every cycle cannot be told from the skew in one train, and
    with the charge that the cell's sense filter took in each cycle added back, 1 pF times its node's change,
    because the model's deck carries that filter as plain elements.
    """
    rng = np.random.default_rng(LOAD_SEED)
    lags = rng.uniform(-LOAD_LAG, LOAD_LAG, cycles)
    words = rng.integers(-15, 16, cycles)
    start = 10e-9
    text, stop = clock_levels([(1, lag) for lag in lags], corner.vdd, period, start)
    text.update(dac_levels(lags, words, corner.vdd, divider, period, start))
    values = dict(header=corner.header, netlist=corner.netlist, temp=corner.temp, vout=f"{vout:.4f}",
                  cin=f"{cin:.4e}", tstop=f"{stop:.6e}", **text)

    # Run the train with the DAC's cell, and with its input stack alone, which loads the bias as the cell
    # does and spares the run the cell's switching
    runs = {state: load_charges(corner, f"fit_pump_load_{state}", dict(values, dac=spice.fill(fragment, {})),
                                cycles, start, stop, grid, period, sense=state == "on")
            for state, fragment in (("off", "fit_pump_load_stack.sp"), ("on", "fit_pump_load_dac.sp"))}
    (charges, _, _), (dac_charges, width, drawn) = runs["off"], runs["on"]
    if not 1.9e-9 < width < 2.1e-9:
        raise measure.MeasureError(f"the DAC's pulses in the load fit lasted {width * 1e9:.3f} ns")
    net = charges - pump["offset"] * period

    # Leave out the first cycles, in which the filter's and the DAC's sense filter's ripple builds up
    keep = np.arange(cycles) >= LOAD_SKIP
    skew, source, drain, residual = scale_fit(lags[keep], net[keep], detector)
    sink = pump["dn3"]
    up_scale = float(source / (detector["ratio"] * sink))
    dn_scale = float(drain / sink)

    # Fit the DAC's part, with what its sense filter took given back, because the model's deck carries that
    # filter itself, against the pump's held mean current over 64 across the pulse
    added = (dac_charges - charges + drawn)[keep]
    step, static, dac_residual = dac_fit(words[keep], added)
    unit = 0.5 * (1 + detector["ratio"]) * sink / 64 * width
    dac = {"gain": float(step / unit), "offset": float(static / width)}
    if (residual > 0.05 * np.ptp(net[keep]) or not (0.5 < up_scale < 1.5 and 0.5 < dn_scale < 1.5)
            or dac_residual > 0.1 * np.ptp(added) or not 0.5 < dac["gain"] < 1.5):
        raise measure.MeasureError(f"the pump's load fit is poor: scales {up_scale:.3f} (source) and {dn_scale:.3f} "
                                   f"(sink), charge within {residual * 1e15:.2f} fC of {np.ptp(net) * 1e15:.1f}, DAC "
                                   f"gain {dac['gain']:.3f} within {dac_residual * 1e15:.2f} fC of "
                                   f"{np.ptp(added) * 1e15:.1f}")
    print(f"fit: pump in the filter's load, source {up_scale:.4f} and sink {dn_scale:.4f} of the held fits, down "
          f"{skew * 1e12:+.1f} ps later, charge within {residual * 1e15:.2f} fC over {int(np.sum(keep))} cycles",
          flush=True)
    print(f"fit: cancelling DAC in the same load, {step * 1e15:.4f} fC a step at code 8, {dac['gain']:.4f} of the "
          f"pump's held mean over 64 across its {width * 1e9:.3f} ns pulse, {static * 1e15:+.3f} fC at q = 0, "
          f"within {dac_residual * 1e15:.2f} fC of {np.ptp(added) * 1e15:.1f}", flush=True)
    return {"up_scale": up_scale, "dn_scale": dn_scale, "skew": skew, "dac": dac}


def edge_times(data, name, level, rising=True):
    return measure.crossings(data["time"], data[name], level, rising)


def check_cleared(data, vdd, run):
    """Refuse a detector run whose outputs were not both low before the first edge.

    ngspice drops an .ic on a node that the netlist lacks with no more than a warning, so
    a renamed or extracted detector would start undefined again without this check.
    """
    start = {name: float(data[f"v({name})"][0]) for name in ("up", "dn")}
    if max(start.values()) > 0.1 * vdd:
        raise measure.MeasureError(f"{run}: the detector did not start clear "
                                   f"(up {start['up']:.3f} V, dn {start['dn']:.3f} V)")


def pfd_fit(corner, pump, period=2e-9):
    """Detector timing and the pump's up to down ratio from pulses of the detector and pump cells.

    The model's charge in a cycle is Q = Iup (tf - tu) - Idn (tf - td), with tu = tref + tup,
    td = tdiv + tdn and tf = max(tu, td) + treset. Its slope against the divider's lag gives the
    sink, the single-sided parts give Iup / Idn, and the aligned cycle gives tdn - tup. The half
    swing of the detector's outputs does not give that skew, because each output's inverter
    ratio places the steering pair's crossing away from half swing.
    """
    offsets = (300e-12, -300e-12, 0.0)
    edge = 50e-12
    ref, div = [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        start = (cycle + 1) * period
        for levels, time in ((ref, start), (div, start + offset)):
            levels += [(time, 0.0), (time + edge, corner.vdd), (time + period / 2, corner.vdd),
                       (time + period / 2 + edge, 0.0)]
    stop = (len(offsets) + 1) * period
    text = {name: " ".join(f"{time:.6e} {level:.4g}" for time, level in levels)
            for name, levels in (("ref", ref), ("div", div))}
    values = dict(header=corner.header, netlist=corner.netlist, temp=corner.temp, ref=text["ref"],
                  div=text["div"], tstop=f"{stop:.6e}", waveform="fit_pfd.txt", vout=MIDDLE)
    spice.run(corner.folder, "fit_pfd", spice.fill("fit_pfd.sp", values))
    data = measure.read_wrdata(os.path.join(corner.folder, "fit_pfd.txt"),
                               ["v(ref)", "v(div)", "v(up)", "v(dn)", "i(vout)"])
    check_cleared(data, corner.vdd, "fit_pfd")
    half = corner.vdd / 2
    refs, divs = edge_times(data, "v(ref)", half), edge_times(data, "v(div)", half)
    ups, dns = edge_times(data, "v(up)", half), edge_times(data, "v(dn)", half)
    up_falls, dn_falls = edge_times(data, "v(up)", half, False), edge_times(data, "v(dn)", half, False)
    if min(len(refs), len(divs), len(ups), len(dns), len(up_falls), len(dn_falls)) < len(offsets):
        raise measure.MeasureError("the detector did not fire once a cycle")

    # Time every output edge from the input edge or the later output that causes it
    current = data["i(vout)"] - pump["offset"]
    tup, treset, charges, alone = [], [], [], {}
    for cycle, offset in enumerate(offsets):
        up = ups[ups > refs[cycle]][0]
        dn = dns[dns > divs[cycle]][0]
        fall = 0.5 * (up_falls[up_falls > max(up, dn)][0] + dn_falls[dn_falls > max(up, dn)][0])
        tup.append(up - refs[cycle])
        treset.append(fall - max(up, dn))
        inside = (data["time"] > min(refs[cycle], divs[cycle]) - 0.2e-9) & (data["time"] < fall + 0.8e-9)
        charges.append(float(np.trapezoid(current[inside], data["time"][inside])))

        # Average the current where one side alone is on
        first, second = sorted((up, dn))
        middle = (data["time"] > first + 0.3 * (second - first)) & (data["time"] < first + 0.8 * (second - first))
        if offset != 0:
            alone["up" if offset > 0 else "dn"] = abs(float(np.mean(current[middle])))

    # Take Idn from the slope, the ratio from the single-sided currents and the skew from the aligned cycle
    slope = (charges[0] - charges[1]) / (offsets[0] - offsets[1])
    ratio = alone["up"] / alone["dn"]
    mismatch = ratio - 1
    detector = {"tup": float(np.median(tup)), "treset": float(np.median(treset)), "ratio": ratio,
                "sink": slope}
    detector["tdn"] = detector["tup"] + charges[2] / alone["dn"] - mismatch * detector["treset"]

    # Take the edge from the up output's 20 to 80 percent time
    low = edge_times(data, "v(up)", 0.2 * corner.vdd)
    high = edge_times(data, "v(up)", 0.8 * corner.vdd)
    detector["tedge"] = float(np.median([high[high > time][0] - time for time in low[:len(offsets)]])) / 0.6

    # Check the model's charge in each cycle against the cells'
    sink = pump["dn3"]
    errors = []
    for cycle, offset in enumerate(offsets):
        tu = detector["tup"]
        td = offset + detector["tdn"]
        tf = max(tu, td) + detector["treset"]
        model = sink * ratio * (tf - tu) - sink * (tf - td)
        errors.append(model - charges[cycle])
    detector["charge_error"] = float(max(abs(error) for error in errors))
    detector["vsat_up"] = up_compliance(corner, alone["up"], period, text)
    print(f"fit: detector up {detector['tup'] * 1e12:.0f} ps, down {detector['tdn'] * 1e12:.0f} ps, reset "
          f"{detector['treset'] * 1e12:.0f} ps, edge {detector['tedge'] * 1e12:.0f} ps, up/down {ratio:.4f}, "
          f"slope {slope * 1e6:.1f} uA; cycle charges {' '.join(f'{charge * 1e15:+.2f}' for charge in charges)} fC, "
          f"model off by {detector['charge_error'] * 1e15:.2f} fC at most", flush=True)
    return detector


def up_compliance(corner, nominal, period, text, headroom=0.1):
    """vsat of the source side, I = I0 tanh(headroom / vsat), from the up pulse with the output
    held headroom below vdd, where the replica branch still trims the source."""
    values = dict(header=corner.header, netlist=corner.netlist, temp=corner.temp, ref=text["ref"],
                  div=text["div"], tstop=f"{period + 1e-9:.6e}", waveform="fit_pfd_top.txt",
                  vout=f"{corner.vdd - headroom:.4f}")
    spice.run(corner.folder, "fit_pfd_top", spice.fill("fit_pfd.sp", values))
    data = measure.read_wrdata(os.path.join(corner.folder, "fit_pfd_top.txt"), ["v(up)", "v(dn)", "i(vout)"])
    check_cleared(data, corner.vdd, "fit_pfd_top")
    half = corner.vdd / 2
    up = edge_times(data, "v(up)", half)[0]
    dn = edge_times(data, "v(dn)", half)
    dn = dn[dn > up][0]
    middle = (data["time"] > up + 0.3 * (dn - up)) & (data["time"] < up + 0.8 * (dn - up))
    ratio = min(abs(float(np.mean(data["i(vout)"][middle]))) / nominal, 0.999)
    if ratio <= 0.01:
        raise measure.MeasureError("the pump gave no up current 0.1 V below vdd")
    vsat = float(headroom / np.arctanh(ratio))
    print(f"fit: up current {ratio * 100:.0f} % of nominal {headroom * 1e3:.0f} mV below vdd, vsat {vsat * 1e3:.0f} mV",
          flush=True)
    return vsat


def bias_fit(corner):
    """Delay from enable to the ready flag."""
    ton = 10e-9
    values = dict(header=corner.header, netlist=corner.netlist, temp=corner.temp, ton=f"{ton:.3e}",
                  tstop="800n", half=f"{corner.vdd / 2:.4f}")
    log, _ = spice.run(corner.folder, "fit_bias", spice.fill("fit_bias.sp", values))
    delay = spice.echoed(log, "ready_delay")
    if not 0 < delay < 790e-9:
        raise measure.MeasureError(f"the ready flag rose {delay * 1e9:.0f} ns after the enable")
    print(f"fit: ready {delay * 1e9:.0f} ns after the enable", flush=True)
    return {"tready": delay}


def bias_state(corner):
    """Node voltages inside the enabled bias cell at its operating point, by node name."""
    values = dict(header=corner.header, netlist=corner.netlist, temp=corner.temp)
    log, _ = spice.run(corner.folder, "bias_op", spice.fill("bias_op.sp", values))
    state = {}
    for line in log.splitlines():
        match = re.match(r"^xbias\.(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            state[match[1]] = float(match[2])
    if "pgate" not in state or "zd" not in state:
        raise measure.MeasureError("the bias cell's operating point printed no internal node")
    return state


def divider_fit(corner, swing=0.35):
    """Delays from the tank to fb and from fb to div_clk, div_clk's high time, and the cancelling pulse's
    lag behind div_clk and its length against four core periods, at N = 13."""
    _, idiv, ibuf = tail_bias(corner, corner.temp, buffer=True)
    # Run two whole divider periods (6.5 ns each) past the 6 ns start, whatever the phase of the first edge
    values = dict(header=corner.header, netlist=corner.netlist, temp=corner.temp, tank_cm=f"{corner.vdd / 2:.3f}",
                  tank_swing=f"{swing:.3f}", tstop="19.5n", waveform="fit_mmd.txt", idiv=f"{idiv:.6e}",
                  ibuf=f"{ibuf:.6e}")
    spice.run(corner.folder, "fit_mmd", spice.fill("fit_mmd.sp", values))
    data = measure.read_wrdata(os.path.join(corner.folder, "fit_mmd.txt"),
                               ["v(tank_p)", "v(tank_n)", "v(fb)", "v(div_clk)", "v(qnc_clk)"])
    keep = data["time"] > 6e-9
    time = data["time"][keep]
    tank = measure.crossings(time, (data["v(tank_p)"] - data["v(tank_n)"])[keep], 0.0)
    fb = measure.crossings(time, data["v(fb)"][keep], corner.vdd / 2)
    rises = measure.crossings(time, data["v(div_clk)"][keep], corner.vdd / 2)
    falls = measure.crossings(time, data["v(div_clk)"][keep], corner.vdd / 2, rising=False)
    if len(rises) < 2 or len(falls) < 1 or len(fb) < 10 or len(tank) < 10:
        raise measure.MeasureError("the divider chain did not run")

    # Add the buffer's delay from the tank and the divider's from fb, as the loop bench takes them
    periods = np.diff(rises) * 2e9
    if np.any(np.abs(periods - 13) > 0.25):
        raise measure.MeasureError(f"the divider divided by {periods} instead of 13")
    buffer = np.median([edge - tank[tank < edge][-1] for edge in fb if np.any(tank < edge)])
    divider = np.median([edge - fb[fb < edge][-1] for edge in rises if np.any(fb < edge)])
    high = np.median([falls[falls > edge][0] - edge for edge in rises if np.any(falls > edge)])

    # Time the cancelling pulse from each div_clk rise, in core periods of the divided clock
    starts = measure.crossings(time, data["v(qnc_clk)"][keep], corner.vdd / 2)
    ends = measure.crossings(time, data["v(qnc_clk)"][keep], corner.vdd / 2, rising=False)
    pairs = [(start, ends[ends > start][0]) for start in starts if np.any(ends > start)]
    if not pairs:
        raise measure.MeasureError("the divider gave no cancelling pulse")
    core = np.median(periods) / 13 / 2e9
    lag = np.median([start - rises[rises <= start][-1] for start, _ in pairs if np.any(rises <= start)])
    scale = np.median([end - start for start, end in pairs]) / (4 * core)
    print(f"fit: buffer {buffer * 1e12:.0f} ps, divider {divider * 1e12:.0f} ps, div_clk high "
          f"{high * 1e9:.2f} ns, cancelling pulse {lag * 1e12:.0f} ps late and {scale:.4f} of four core periods",
          flush=True)
    return {"delay": float(buffer + divider), "high": float(high), "pulse_lag": float(lag),
            "pulse_scale": float(scale)}
