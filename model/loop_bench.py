"""Loop bench"""

import os
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

DECKS = os.path.join(spice.ROOT, "model", "loop_decks")
TOP = os.path.join(spice.ROOT, "analog", "pll.spice")

REF_FREQUENCY = 150e6
REF_PERIOD = 1 / REF_FREQUENCY
RATIO = 40 / 3
HELD_RATIO = 13
START_ERROR = 0.5e-9
PUMP_CODE = 8
KVCO_PLAN = 500e6
SPREAD_DEPTH = 0.005

# ten-cycle run
CYCLES = 10
LEAD_CYCLES = 5
STEP = 5e-12
PROBE = 9e-9
CORE_FROM = PROBE - 4.5e-9
CORE_EDGES = 7
ROOM = 4e-9
WAKE_AFTER = 0.5e-9
WAKE_HIGH = 0.4e-9
RELEASE_AHEAD = 2e-9
MIDDLE_AFTER = 2.5e-9
CORE_SPAN = 4.5e-9
REF_EDGE = 50e-12

# settling run
SETTLE_STOP = 1.8e-6
SETTLE_RELTOL = "1e-3"
SETTLE_STEP = "0.1n"
SETTLE_MAX_STEP = "0.5n"
SETTLE_FNOM = 4.0e9
SETTLE_START = 40
SETTLE_RELEASED = 5
SETTLE_EDGE = 50e-12
WINDOW_PERIODS = 64

WAVEFORM = ["v(ref)", "v(div_clk)", "v(clk_p)", "v(vtune)", "v(xpll.cp_out)", "v(p2)", "v(p1)", "v(p0)",
            "i(vsupply)", "v(xpll.tank_p)", "v(xpll.tank_n)"]


class Costs:
    """CPU time of every run the bench makes, children included."""

    def __init__(self):
        self.rows = []

    def start(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def stop(self, name, started, simulated=None):
        seconds = self.start() - started
        self.rows.append((name, seconds, simulated))
        return seconds

    def report(self):
        print("loop: CPU time of each run", flush=True)
        for name, seconds, simulated in self.rows:
            span = "" if simulated is None else f" for {simulated * 1e9:.1f} ns"
            print(f"loop:   {name:<24} {seconds:7.1f} s{span}", flush=True)
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = self.start()
        print(f"loop: CPU time in all {children + own.ru_utime + own.ru_stime:.0f} s "
              f"({own.ru_utime + own.ru_stime:.0f} s in the bench itself)", flush=True)


def simulate(corner, costs, name, template, values, simulated=None):
    """Fill a template, run it in the corner's folder and book its CPU time."""
    deck = spice.fill(os.path.join(DECKS, template), values)
    started = costs.start()
    log, _ = spice.run(corner.folder, name, deck)
    seconds = costs.stop(name, started, simulated)
    print(f"loop: {name} took {seconds:.1f} s of CPU", flush=True)
    return log


def fit_oscillator(corner, costs):
    """Fit four bands of the oscillator, fill the others from the bank, and pick the band and pump code.

    The band is the one nearest the spread's centre at 0.57 V, as the band search takes it, and the
    pump code holds Icp times the local Kvco at the lock point at the filter's design value.
    """
    started = costs.start()
    tank = fit.oscillator_fit(corner, corner.temp, fit.CHAINS[1:])
    costs.stop("oscillator fit", started)
    centre = fit.VCO_TARGET * (1 - SPREAD_DEPTH / 2)
    middles = {band: float(tank["frequency"](band, fit.MIDDLE)) for band in range(8)}
    band = fit.choose_band(middles, centre)

    # Write the band's cubic in vtune, highest power first
    f0, k1, k2, k3 = tank["bands"][band]
    x = np.poly1d([1, -fit.MIDDLE])
    coefficients = (k3 * x ** 3 + k2 * x ** 2 + k1 * x + f0).coeffs
    vlock = fit.lock_voltage(coefficients)
    kvco = float(np.polyval(np.polyder(coefficients), vlock))
    code = int(np.clip(round(PUMP_CODE * KVCO_PLAN / abs(kvco)), 1, 15))
    print(f"loop: band {band} at {middles[band] / 1e9:.4f} GHz at {fit.MIDDLE} V, lock at {vlock:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V, pump code {code}", flush=True)
    return {"band": band, "coefficients": coefficients, "vlock": vlock, "kvco": kvco, "pump_code": code}


def build_logic(corner, costs):
    """Build the modulator's d_cosim library from source into the run folder."""
    script = os.path.join(spice.ROOT, "model", "cosim", "build.tcl")
    started = costs.start()
    result = subprocess.run(["tclsh", script, corner.folder, "mash2_cosim"], stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    costs.stop("modulator build", started)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0:
        raise spice.SimulationError("the modulator library did not build")
    return os.path.join(corner.folder, "mash2_cosim.so")


def cut_operating_point(corner, costs):
    """Solve the clocked blocks with their inputs cut and write .ic lines that hold them."""
    listing = os.path.join(corner.folder, "logic_cut.txt")
    simulate(corner, costs, "logic_cut", "logic_cut.sp",
             {"header": corner.header, "netlist": corner.netlist, "listing": listing})
    forced = []
    try:
        with open(listing) as handle:
            for line in handle:
                fields = line.split("=")
                if len(fields) != 2:
                    continue
                name = fields[0].strip()
                if "#" not in name and not name.startswith(("n.", "l.", "i(")) and name != "vdd":
                    forced.append(f"v({name})={float(fields[1]):.6g}")
    except (OSError, ValueError) as error:
        raise measure.MeasureError(f"cannot read the cut operating point {listing}: {error}") from None
    if len(forced) < 20:
        raise measure.MeasureError(f"the cut operating point {listing} holds only {len(forced)} nodes")
    path = os.path.join(corner.folder, "logic_cut.ic")
    with open(path, "w") as handle:
        for index in range(0, len(forced), 8):
            handle.write(".ic " + " ".join(forced[index:index + 8]) + "\n")
    return path


def bits(code, count):
    """Bits of a code, most significant first, as 0 and 1."""
    return [code >> bit & 1 for bit in reversed(range(count))]


def transistor_run(corner, oscillator, library, initial, costs):
    """Ten reference cycles on transistors, held to a settled divider, then leading and lagging."""
    band = bits(oscillator["band"], 3)
    icp = bits(oscillator["pump_code"], 4)
    limit = PROBE + ROOM + 2 * (HELD_RATIO + 3) * 0.5e-9 + CYCLES * REF_PERIOD
    waveform = os.path.join(corner.folder, "transistor.txt")
    values = {
        "header": corner.header, "netlist": corner.netlist, "top": TOP, "initial": initial,
        "logic_library": library, "waveform": waveform,
        "edge": f"{REF_EDGE:.4g}", "wake_high": f"{WAKE_HIGH:.3e}", "high": f"{REF_PERIOD / 2 - REF_EDGE:.6e}",
        "period": f"{REF_PERIOD:.6e}",
        "lead_cycles": LEAD_CYCLES, "lag_cycles": CYCLES - LEAD_CYCLES, "cycles": CYCLES,
        "band2": band[0], "band1": band[1], "band0": band[2],
        "icp3": icp[0], "icp2": icp[1], "icp1": icp[2], "icp0": icp[3],
        "kick_p": f"{0.5 * corner.vdd + 0.1:.4f}", "kick_n": f"{0.5 * corner.vdd - 0.1:.4f}",
        "probe": f"{PROBE:.4e}", "step": f"{STEP:.3g}", "limit": f"{limit:.4e}", "half": f"{0.5 * corner.vdd:.4f}",
        "core_from": f"{CORE_FROM:.3e}", "core_edges": CORE_EDGES, "held_ratio": HELD_RATIO,
        "room": f"{ROOM:.3e}", "wake_after": f"{WAKE_AFTER:.3e}", "error": f"{START_ERROR:.3e}",
        "release_ahead": f"{RELEASE_AHEAD:.3e}", "middle_after": f"{MIDDLE_AFTER:.3e}",
        "core_span": f"{CORE_SPAN:.3e}", "vdd": f"{corner.vdd:.4f}",
    }
    log = simulate(corner, costs, "transistor", "transistor.sp", values)
    data = measure.read_wrdata(waveform, WAVEFORM)
    for name in ("divider_period", "wake", "first", "release", "shifted", "finish"):
        data[name] = spice.echoed(log, name + "_s")
    if data["time"][-1] < data["finish"] - 1e-12:
        raise measure.MeasureError(f"the transistor run stopped at {data['time'][-1] * 1e9:.3f} ns, "
                                   f"short of {data['finish'] * 1e9:.3f} ns")
    costs.rows[-1] = costs.rows[-1][:2] + (data["time"][-1],)
    return data


def edges(data, signal, vdd):
    return measure.crossings(data["time"], data[signal], 0.5 * vdd)


def check_counts(data, vdd):
    """Divider periods from the probe on whose core-clock count differs from the modulator's word."""
    divider = edges(data, "v(div_clk)", vdd)
    divider = divider[divider > PROBE]
    counts = measure.cycle_counts(edges(data, "v(clk_p)", vdd), divider)
    words = []
    for start in divider[:-1]:
        word = [np.interp(start, data["time"], data[f"v(p{bit})"]) > 0.5 * vdd for bit in (2, 1, 0)]
        words.append(8 + 4 * word[0] + 2 * word[1] + word[2])
    words = np.array(words)

    # The divider takes its word at its own load point, one period late at most
    errors = min(int(np.sum(counts != words)), int(np.sum(counts[1:] != words[:-1])))
    return errors, len(counts), counts


def comparisons(data, vdd):
    """Phase error of each comparison after the release (reference leading is positive) and cp_out's step."""
    reference = edges(data, "v(ref)", vdd)
    divider = edges(data, "v(div_clk)", vdd)
    reference = reference[reference > data["release"]]
    if len(reference) != CYCLES:
        raise measure.MeasureError(f"{len(reference)} reference edges after the release, expected {CYCLES}")
    errors, steps = [], []
    for edge in reference:
        paired = divider[np.argmin(np.abs(divider - edge))]
        start = min(edge, paired) - 0.1e-9
        stop = max(edge, paired) + 1e-9
        if abs(paired - edge) > 0.5 * REF_PERIOD or stop > data["time"][-1]:
            raise measure.MeasureError(f"no divider edge pairs the reference edge at {edge * 1e9:.3f} ns")
        errors.append(paired - edge)
        steps.append(np.interp(stop, data["time"], data["v(xpll.cp_out)"])
                     - np.interp(start, data["time"], data["v(xpll.cp_out)"]))
    return np.array(errors), np.array(steps)


def divider_delay(data, vdd, start):
    """Delay from the tank's edge to the divider's edge, as the behavioural divider takes it."""
    keep = data["time"] >= start
    time = data["time"][keep]
    tank = measure.crossings(time, (data["v(xpll.tank_p)"] - data["v(xpll.tank_n)"])[keep], 0.0)
    clock = measure.crossings(time, data["v(clk_p)"][keep], 0.5 * vdd)
    divider = measure.crossings(time, data["v(div_clk)"][keep], 0.5 * vdd)
    if len(tank) < 2 or len(clock) < 2 or len(divider) < 2:
        raise measure.MeasureError("too few edges to measure the divider delay")

    # Add the buffer's delay from the tank and the retimer's from the core clock
    buffer = [edge - tank[tank < edge][-1] for edge in clock[1:] if np.any(tank < edge)]
    retimer = [edge - clock[clock < edge][-1] for edge in divider if np.any(clock < edge)]
    return float(np.median(buffer) + np.median(retimer))


def transistor_loop(corner, oscillator, library, costs):
    """Ten reference cycles on transistors, started in lock, the reference leading and then lagging."""
    initial = cut_operating_point(corner, costs)
    data = transistor_run(corner, oscillator, library, initial, costs)
    errors, steps = comparisons(data, corner.vdd)

    # Fit cp_out's step against the phase error over all ten comparisons, because releasing hold
    # moves cp_out by itself at some corners and the loop moves the phase between comparisons
    slope = np.polyfit(errors, steps, 1)[0]
    correction_ok = int(errors[0] > 0 > errors[LEAD_CYCLES] and slope * oscillator["kvco"] > 0
                        and abs(slope) > 1e5)

    count_errors, periods, counts = check_counts(data, corner.vdd)
    release = data["release"]
    power = measure.mean_power(data["time"], -data["i(vsupply)"], corner.vdd, release, data["time"][-1])
    print(f"loop: released at {release * 1e9:.3f} ns, held divider period {data['divider_period'] * 1e9:.4f} ns",
          flush=True)
    print("loop: phase errors " + " ".join(f"{error * 1e12:.0f}" for error in errors) + " ps", flush=True)
    print("loop: cp_out steps " + " ".join(f"{step * 1e3:.2f}" for step in steps) + " mV", flush=True)
    print("loop: counts " + " ".join(str(count) for count in counts), flush=True)
    return {"start_error_ps": errors[0] * 1e12, "lag_error_ps": errors[LEAD_CYCLES] * 1e12,
            "pump_slope_mv_ns": slope * 1e-6, "correction_ok": correction_ok,
            "count_errors": count_errors, "periods": periods, "power_mw": power * 1e3,
            "delay": divider_delay(data, corner.vdd, release),
            "vtune_release": float(np.interp(release, data["time"], data["v(vtune)"]))}


def core_time_error(time, phase, fnom):
    """Core clock's time error against the 2.000 GHz target, from the oscillator's excess phase in cycles.

    The core clock has run (fnom t + phase) / 2 cycles, and the target RATIO fref t, so the core clock
    is ahead of the target by the difference divided by the target frequency.
    """
    time = np.asarray(time, dtype=float)
    cycles = (fnom * time + np.asarray(phase, dtype=float)) / 2
    return cycles / (RATIO * REF_FREQUENCY) - time


def step_response(time, error, release, span, window=WINDOW_PERIODS * REF_PERIOD):
    """Mean time error over each reference period from the release on, less its mean over the run's last window."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    periods = int(np.floor(span / REF_PERIOD + 1e-6))
    if len(time) < 2 or periods < 8:
        raise measure.MeasureError(f"a step response needs 8 periods and a waveform, got {periods} periods")
    if release < time[0] or release + periods * REF_PERIOD > time[-1] - window:
        raise measure.MeasureError(f"the span of {periods} periods from {release * 1e9:.2f} ns runs into "
                                   "the settled window or past the run")

    # Average over whole periods, because the pump's ripple repeats once a period
    points = 16
    fine = release + REF_PERIOD * np.arange(periods * points) / points
    means = np.interp(fine, time, error).reshape(periods, points).mean(axis=1)
    settled_grid = np.linspace(time[-1] - window, time[-1], 64 * points)
    return means - np.mean(np.interp(settled_grid, time, error))


def step_error_pct(model, transistor, step):
    """RMS difference of two step responses sampled alike, as a percentage of the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or len(model) < 8:
        raise measure.MeasureError(f"step responses of {len(model)} and {len(transistor)} periods cannot be compared")
    if not step:
        raise measure.MeasureError("a step of zero cannot scale the comparison")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / abs(step))


def build_divider(corner, costs):
    """Compile the fitted oscillator and build the phase-domain divider's logic into the run folder."""
    osdi = os.path.join(corner.folder, "vco.osdi")
    logic = os.path.join(corner.folder, "logic")
    fraction = round((RATIO - int(RATIO)) * (1 << 24))
    started = costs.start()
    steps = [["openvaf", os.path.join(spice.ROOT, "model", "vco.va"), "-o", osdi],
             ["tclsh", os.path.join(spice.ROOT, "model", "cosim", "build.tcl"), logic,
              os.path.join(spice.ROOT, "model", "behav", "divider_logic.sv"),
              f"-GINTEGER={int(RATIO)}", f"-GFRACTION={fraction}", "-GDITHER=1"]]
    for command in steps:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            print(result.stdout.strip(), flush=True)
            raise spice.SimulationError(f"{os.path.basename(command[1])} did not build")
    costs.stop("divider build", started)
    library = os.path.join(logic, "divider_logic.so")
    if not os.path.isfile(library):
        raise spice.SimulationError(f"the divider build left no {library}")
    return osdi, os.path.relpath(library, corner.folder)


def oscillator_values(oscillator, vset):
    """Parameters of the fitted oscillator, the fitted band as a cubic about vset and the others nominal."""
    poly = np.poly1d(oscillator["coefficients"])
    slope = poly.deriv()
    curve = slope.deriv()
    terms = [poly(vset), slope(vset), curve(vset) / 2, curve.deriv()(vset) / 6]
    text = f"fnom={SETTLE_FNOM:.6e} vref={vset}"
    for band in range(8):
        f, k1, k2, k3 = terms if band == oscillator["band"] else (SETTLE_FNOM, -500e6, 0, 0)
        text += f" f_{band}={f:.6e} k1_{band}={k1:.6e} k2_{band}={k2:.6e} k3_{band}={k3:.6e}"
    return text, terms[0]


def settling_run(corner, oscillator, transistors, library, costs):
    """Settle the loop with the fitted oscillator and dividers around the transistor detector, pump, filter and bias."""
    vset = 0.57
    parameters, fhold = oscillator_values(oscillator, vset)
    delay = transistors["delay"]
    tstop = SETTLE_STOP
    twindow = tstop - WINDOW_PERIODS * REF_PERIOD

    # Place the reference so that the divider's mean edge over the three before the release lags it
    # by the starting error. The modulator leaves reset with N = 13 for its first four edges, so that
    # mean falls one core cycle early.
    tdiv = (SETTLE_START + SETTLE_RELEASED * RATIO - 1.0) * 2.0 / fhold + delay
    tfirst = tdiv - START_ERROR - SETTLE_EDGE / 2 - SETTLE_RELEASED * REF_PERIOD
    trelease = tfirst + (SETTLE_RELEASED + 0.5) * REF_PERIOD
    code = oscillator["pump_code"]
    band = oscillator["band"]
    waveform = os.path.join(corner.folder, "settling.txt")
    values = {
        "header": corner.header, "netlist": corner.netlist, "behav": os.path.join(spice.ROOT, "model", "behav"),
        "trelease": f"{trelease:.6e}", "tfirst": f"{tfirst:.6e}", "tedge": f"{SETTLE_EDGE:.3e}",
        "vsel1": 0, "vsel0": 1,
        "icp3": code >> 3 & 1, "icp2": code >> 2 & 1, "icp1": code >> 1 & 1, "icp0": code & 1,
        "band2": band >> 2 & 1, "band1": band >> 1 & 1, "band0": band & 1,
        "bias": "bias", "pfd": "pfd", "cp": "cp", "lpf": "lpf3",
        "oscillator": parameters, "divider": f"fnom={SETTLE_FNOM:.6e} start={SETTLE_START} delay={delay:.4e}",
        "logic_library": library, "width": "1e-9",
        "reltol": SETTLE_RELTOL, "tstep": SETTLE_STEP, "tmax": SETTLE_MAX_STEP, "tstop": f"{tstop:.6e}",
        "twindow": f"{twindow:.6e}", "waveform": waveform,
    }
    print(f"loop: settling run with the oscillator fitted in band {band} and a divider delay of "
          f"{delay * 1e12:.0f} ps, {tstop * 1e6:.2f} us at reltol {SETTLE_RELTOL} and steps of "
          f"{SETTLE_MAX_STEP}", flush=True)
    started = costs.start()
    log, _ = spice.run(corner.folder, "settling", spice.fill(os.path.join(spice.ROOT, "model", "loop.sp"), values))
    costs.stop("settling", started, tstop)
    return settling_figures(log, waveform, trelease, tstop)


def settling_figures(log, waveform, release, stop):
    """Frequency error and tune voltage over the last 64 periods, settling time and step response of a settling run."""
    window = stop - WINDOW_PERIODS * REF_PERIOD
    cycles = spice.echoed(log, "phase_last") - spice.echoed(log, "phase_first")
    fcore = (SETTLE_FNOM + cycles / (stop - window)) / 2
    lag = np.mean([spice.echoed(log, f"div{n}") - spice.echoed(log, f"ref{n}") for n in (4, 5, 6)])
    data = measure.read_wrdata(waveform, ["v(phase)", "v(vtune)"])
    if data["time"][-1] < 0.999 * stop:
        raise measure.MeasureError(f"the settling run stopped at {data['time'][-1] * 1e6:.3f} us")
    inside = data["time"] >= window
    vtune = np.trapezoid(data["v(vtune)"][inside], data["time"][inside]) / (data["time"][-1] - data["time"][inside][0])
    error = core_time_error(data["time"], data["v(phase)"], SETTLE_FNOM)
    settle = settling_time(data["time"], error, release)
    response = step_response(data["time"], error, release, window - release)
    print(f"loop: divider lagged the reference by {lag * 1e9:.3f} ns at the release, "
          f"response {response[0] * 1e12:.0f} ps in the first period", flush=True)
    with open(os.path.splitext(waveform)[0] + "_response.txt", "w") as handle:
        handle.write("period error_ps\n")
        for index, value in enumerate(response):
            handle.write(f"{index} {value * 1e12:.4f}\n")
    return {"freq_error_ppm": (fcore / (RATIO * REF_FREQUENCY) - 1) * 1e6, "vtune_v": float(vtune),
            "settle_us": settle * 1e6, "release": release, "response": response,
            "settled": settle + WINDOW_PERIODS * REF_PERIOD <= stop - release}


def settling_time(time, error, release, span=WINDOW_PERIODS * REF_PERIOD, limit=100e-6):
    """Time from the release after which the error over every span of whole reference periods stays within limit.

    The span is the lock row's 64 periods, because a span of eight sees up to 66 ppm of the modulator's
    pattern at ratio 13.33 and more at the ends of the range.
    """
    starts = release + REF_PERIOD * np.arange(int((time[-1] - release - span) / REF_PERIOD) + 1)
    drift = (np.interp(starts + span, time, error) - np.interp(starts, time, error)) / span
    outside = np.nonzero(np.abs(drift) > limit)[0]
    return float(starts[outside[-1]] + span - release) if len(outside) else 0.0


def main():
    corner = spice.Corner()
    costs = Costs()
    print(f"loop: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)
    osdi, divider_library = build_divider(corner, costs)
    spice.write_spiceinit(corner.folder, extra_osdi=[osdi])

    # Fit the oscillator and pick the band and pump code as calibration does
    oscillator = fit_oscillator(corner, costs)
    library = build_logic(corner, costs)

    # Run ten cycles on transistors
    transistors = transistor_loop(corner, oscillator, library, costs)
    print("loop: figures below from the transistor run (every block in transistors, ten reference cycles)")
    print(f"count_errors = {transistors['count_errors']}")
    print(f"periods_checked = {transistors['periods']}")
    print(f"correction_ok = {transistors['correction_ok']}")
    print(f"start_error_ps = {transistors['start_error_ps']:.1f}")
    print(f"lag_error_ps = {transistors['lag_error_ps']:.1f}")
    print(f"pump_slope_mv_ns = {transistors['pump_slope_mv_ns']:.3f}")
    print(f"power_mw = {transistors['power_mw']:.3f}")
    print(f"vtune_release_v = {transistors['vtune_release']:.4f}")
    print(f"kvco_mhz_v = {oscillator['kvco'] / 1e6:.1f}")
    print(f"band = {oscillator['band']}", flush=True)

    # Settle with the fitted oscillator and dividers
    settling = settling_run(corner, oscillator, transistors, divider_library, costs)
    print("loop: figures below from the settling run (fitted oscillator and dividers, transistor "
          "detector, pump, filter and bias)")
    print(f"freq_error_ppm = {settling['freq_error_ppm']:.3f}")
    print(f"vtune_v = {settling['vtune_v']:.5f}")
    print(f"settle_us = {settling['settle_us']:.4f}", flush=True)
    costs.report()
    if not settling["settled"]:
        raise measure.MeasureError("the settling run ended less than 64 periods after it settled")


if __name__ == "__main__":
    if sys.argv[1:] != ["loop"]:
        print("usage: loop_bench.py loop", file=sys.stderr)
        sys.exit(2)
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
