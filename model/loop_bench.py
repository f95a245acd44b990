"""Loop bench"""

import os
import resource
import sys

# Keep NumPy's BLAS on one thread, because its idle threads spin through a long record's products and book
# several times their work as the bench's CPU time
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402

DECKS = os.path.join(spice.ROOT, "model", "loop_decks")
TOP = os.path.join(spice.ROOT, "analog", "pll.spice")
IP_TOP = os.path.join(spice.ROOT, "analog", "sscg_analog.spice")

# The ten-cycle run at this corner holds the IP's top whole, string and comparator too, and the others the
# loop top with the monitor's input loads, because the string and comparator about double a run (620 s of
# CPU at tt against 320 s).
IP_TOP_CORNER = "tt"

# Fit every band at once at a corner where calibration picks a band that the four-band fit only fills
# from the bank (band 7 at ff_cold), so that the four bands are not measured twice. Any other corner
# that picks such a band is refitted as before.
FULL_FIT_CORNERS = ("ff_cold",)

REF_FREQUENCY = 150e6
REF_PERIOD = 1 / REF_FREQUENCY
RATIO = 40 / 3
HELD_RATIO = 13
START_ERROR = 0.5e-9

# ten-cycle run
CYCLES = 10
LEAD_CYCLES = 5

# Take 50 steps a tank cycle. At 40 the run needed 11 % fewer Newton iterations, but the tank ran about
# 500 ppm slow by the integration's own error.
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
TAIL = 1.5e-9
REST_INPUTS = 48

# Start the tank at its oscillating common mode and full swing, and the varactors' gates at the levels
# they settle to while it oscillates, all from a run of the oscillator alone. A small kick about vdd/2
# leaves the coupling capacitors charged wrong, and a swing that still grows shifts the gates through
# the varactors' nonlinear charge, so the held oscillator then drifts through the ten cycles while the
# gates relax for tens of nanoseconds.
TANK_STOP = 120e-9
TANK_FROM = 110e-9
KICK = 0.1
VARACTOR_GATES = ("gate_low_p", "gate_low_n", "gate_high_p", "gate_high_n")

# ten cycles on the fitted blocks from the same start, each run's held period taken over the same
# window before the release
FITTED_STEP = 10e-12
HELD_WINDOW = 2e-9
FITTED_TAIL = 2e-9
PROBE_AFTER = 0.5 * REF_PERIOD + 1e-9
FITTED_PHASE = 10.0
PLACEMENTS = 4

# settling run and its model, in the model's deck
# Lock rises 1.70 us (tt) to 2.13 us (ff_cold, where vtune pulls from the 0.6 V preset to 0.43 V in
# band 7) after the release, when the lock detector's first clean 256-period run ends. The model's run
# goes on to SETTLE_STOP.
SETTLE_STOP = 2.8e-6
# The settling run holds the fitted cancelling DAC, because its cell takes the run from about 170 s to
# over 1000 s of CPU at tt. The ten-cycle run holds the cell.
SETTLE_CELLS = ("bias", "pfd", "cp")

# Stop the cells' run 80 periods after the model's run first asserts lock from the same start, so
# that the last 64-period window, which the frequency error and vtune are read over, starts 15
# periods or more after the rise. Both runs' lock detectors rose 1.703 us after the release at tt.
# A cells' run that asserts lock too late for its stop is made again to SETTLE_STOP.
LOCK_MARGIN = 16

# Both step runs limit the step to 1 ns. The limit was set against stale prescaler samples, which
# the time points forced ahead of every reference edge now prevent, and the step comparison has been
# measured at 1 ns alone.
SETTLE_TMAX = 1e-9
WINDOW_PERIODS = 64
PPM_LIMIT = 100.0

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


def model_fits(corner, costs):
    """Build the model and fit it at the corner, and pick the band and pump code as calibration does.

    Four bands of the oscillator are measured and the others filled from the bank. Every band is
    measured at the corners in FULL_FIT_CORNERS, and elsewhere when the chosen band was not measured.
    The band is the one nearest the spread's centre at 0.57 V, and the pump code holds Icp times the
    local Kvco at the lock point at the filter's design value.
    """
    started = costs.start()
    built = model_bench.build(corner)
    costs.stop("model build", started)
    started = costs.start()
    oscillators, blocks = model_bench.fits(corner, full=corner.name in FULL_FIT_CORNERS)
    oscillator = oscillators[corner.temp]
    band, code, vlock = model_bench.planned_codes(oscillator, RATIO)

    # Refit every band when calibration picks one that the four-band fit only filled from the bank,
    # because the ten-cycle comparison then holds that band's own curve against its transistors
    measured = {point["band"] for point in oscillator["points"]}
    if band not in measured:
        print(f"loop: band {band} was not measured, fitting every band", flush=True)
        oscillator = model_bench.oscillator_fit(corner, corner.temp, fit.CHAINS)
        oscillators[corner.temp] = oscillator
        band, code, vlock = model_bench.planned_codes(oscillator, RATIO)
    costs.stop("model fits", started)
    kvco = fit.local_slope(oscillator, band, vlock)
    middle = float(oscillator["frequency"](band, fit.MIDDLE))
    print(f"loop: band {band} at {middle / 1e9:.4f} GHz at {fit.MIDDLE} V, lock at {vlock:.3f} V, "
          f"Kvco {kvco / 1e6:.0f} MHz/V, pump code {code}", flush=True)
    model = model_bench.Model(corner, built, oscillators, blocks)
    vset = blocks.pump["presets"][1] * corner.vdd
    return model, {"band": band, "pump_code": code, "vlock": vlock, "kvco": kvco, "fit": oscillator, "vset": vset}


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


def tank_common_mode(corner, codes, costs):
    """Tank common mode of the oscillator alone, oscillating at the preset tune level."""
    band = bits(codes["band"], 3)
    waveform = os.path.join(corner.folder, "tank_mode.txt")
    values = {"header": corner.header, "netlist": corner.netlist, "vtune": f"{codes['vset']:.4f}",
              "band2": band[0], "band1": band[1], "band0": band[2],
              "kick_p": f"{0.5 * corner.vdd + KICK:.4f}", "kick_n": f"{0.5 * corner.vdd - KICK:.4f}",
              "step": f"{STEP:.3g}", "stop": f"{TANK_STOP:.3e}", "waveform": waveform}
    simulate(corner, costs, "tank_mode", "tank_mode.sp", values, TANK_STOP)
    gates = [f"v(xvco.{gate})" for gate in VARACTOR_GATES]
    data = measure.read_wrdata(waveform, ["v(tank_p)", "v(tank_n)"] + gates)
    keep = data["time"] >= TANK_FROM
    if data["time"][-1] < TANK_STOP - 1e-12 or np.sum(keep) < 100:
        raise measure.MeasureError("the oscillator-alone run stopped short")
    swing = data["v(tank_p)"][keep] - data["v(tank_n)"][keep]
    if np.max(np.abs(swing)) < 0.2:
        raise measure.MeasureError(f"the oscillator alone swings only {np.max(np.abs(swing)):.3f} V")

    # Average each level over the last cycles, once the gates have relaxed
    span = data["time"][keep][-1] - data["time"][keep][0]

    def mean(signal):
        return float(np.trapezoid(signal[keep], data["time"][keep]) / span)

    level = mean(0.5 * (data["v(tank_p)"] + data["v(tank_n)"]))
    amplitude = 0.5 * float(np.max(np.abs(swing)))
    settled = {gate: mean(data[f"v(xvco.{gate})"]) for gate in VARACTOR_GATES}
    print(f"loop: tank common mode {level:.4f} V and amplitude {amplitude:.4f} V a side while oscillating, "
          "varactor gates " + " ".join(f"{gate} {value:.4f} V" for gate, value in settled.items()), flush=True)
    return level, amplitude, settled


def top_values(corner, initial):
    """Tokens of the transistor deck that place the loop top or the IP top, and the initial file for it."""
    if corner.name != IP_TOP_CORNER:
        return {"tops": f'.include "{TOP}"', "loop_top": os.path.join(DECKS, "top_loop.sp"),
                "loop": "xpll", "vtune": "vtune", "initial": initial}

    # Move the cut operating point's nodes under the IP top's loop instance
    moved = os.path.join(corner.folder, "transistor_ip.ic")
    lines = measure.read_lines(initial, "the initial conditions")
    with open(moved, "w") as handle:
        handle.write("".join(line.replace("v(xpll.", "v(xip.xloop.") + "\n" for line in lines))
    return {"tops": f'.include "{TOP}"\n.include "{IP_TOP}"', "loop_top": os.path.join(DECKS, "top_ip.sp"),
            "loop": "xip.xloop", "vtune": "xip.vtune", "initial": moved}


def transistor_run(corner, oscillator, library, initial, costs):
    """Ten reference cycles on transistors, held to a settled divider, then leading and lagging."""
    band = bits(oscillator["band"], 3)
    icp = bits(oscillator["pump_code"], 4)
    limit = PROBE + ROOM + 2 * (HELD_RATIO + 3) * 0.5e-9 + CYCLES * REF_PERIOD
    waveform = os.path.join(corner.folder, "transistor.txt")

    # Hold the logic's inputs other than the reference and reset low
    rest = os.path.join(corner.folder, "transistor_rest.txt")
    with open(rest, "w") as handle:
        handle.write("0 " + " ".join(["0s"] * REST_INPUTS) + "\n")
    values = {
        "header": corner.header, "netlist": corner.netlist, **top_values(corner, initial),
        "logic_library": library, "rest": rest, "waveform": waveform,
        "edge": f"{REF_EDGE:.4g}", "wake_high": f"{WAKE_HIGH:.3e}", "high": f"{REF_PERIOD / 2 - REF_EDGE:.6e}",
        "period": f"{REF_PERIOD:.6e}",
        "lead_cycles": LEAD_CYCLES, "lag_cycles": CYCLES - LEAD_CYCLES, "tail": f"{TAIL:.3e}",
        "band2": band[0], "band1": band[1], "band0": band[2],
        "icp3": icp[0], "icp2": icp[1], "icp1": icp[2], "icp0": icp[3],
        "kick_p": f"{oscillator['common'] + oscillator['amplitude']:.4f}",
        "kick_n": f"{oscillator['common'] - oscillator['amplitude']:.4f}",
        "probe": f"{PROBE:.4e}", "step": f"{STEP:.3g}", "limit": f"{limit:.4e}", "half": f"{0.5 * corner.vdd:.4f}",
        "core_from": f"{CORE_FROM:.3e}", "core_edges": CORE_EDGES, "held_ratio": HELD_RATIO,
        "room": f"{ROOM:.3e}", "wake_after": f"{WAKE_AFTER:.3e}", "error": f"{START_ERROR:.3e}",
        "release_ahead": f"{RELEASE_AHEAD:.3e}", "middle_after": f"{MIDDLE_AFTER:.3e}",
        "core_span": f"{CORE_SPAN:.3e}", "vdd": f"{corner.vdd:.4f}",
    }
    log = simulate(corner, costs, "transistor", "transistor.sp", values)

    # Read the columns under the IP top's names and keep the loop top's names for the measurements
    names = {name: name.replace("xpll.", values["loop"] + ".").replace("v(vtune)", f"v({values['vtune']})")
             for name in WAVEFORM}
    read = measure.read_wrdata(waveform, list(names.values()))
    data = {name: read[column] for name, column in names.items()}
    data["time"] = read["time"]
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


def pair_edges(reference, divider, time, cp_out, release):
    """Reference edges after the release, the divider edge nearest each and cp_out's step over each pair."""
    reference = reference[reference > release]
    if len(reference) != CYCLES:
        raise measure.MeasureError(f"{len(reference)} reference edges after the release, expected {CYCLES}")
    if len(divider) == 0:
        raise measure.MeasureError("the divider gave no edge")
    paired, steps = [], []
    for edge in reference:
        near = divider[np.argmin(np.abs(divider - edge))]
        start = min(edge, near) - 0.1e-9
        stop = max(edge, near) + 1e-9
        if abs(near - edge) > 0.5 * REF_PERIOD or stop > time[-1]:
            raise measure.MeasureError(f"no divider edge pairs the reference edge at {edge * 1e9:.3f} ns")
        paired.append(near)
        steps.append(np.interp(stop, time, cp_out) - np.interp(start, time, cp_out))
    return reference, np.array(paired), np.array(steps)


def comparisons(data, vdd):
    """Phase error of each comparison after the release (reference leading is positive) and cp_out's step."""
    reference, paired, steps = pair_edges(edges(data, "v(ref)", vdd), edges(data, "v(div_clk)", vdd), data["time"],
                                          data["v(xpll.cp_out)"], data["release"])
    return paired - reference, steps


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
    oscillator["common"], oscillator["amplitude"], gates = tank_common_mode(corner, oscillator, costs)
    with open(initial, "a") as handle:
        handle.write(".ic " + " ".join(f"v(xpll.xvco.{gate})={value:.6g}" for gate, value in gates.items()) + "\n")
    data = transistor_run(corner, oscillator, library, initial, costs)
    errors, steps = comparisons(data, corner.vdd)

    # Fit cp_out's step against the phase error over all ten comparisons, because releasing hold
    # moves cp_out by itself at some corners and the loop moves the phase between comparisons
    slope = np.polyfit(errors, steps, 1)[0]
    correction_ok = int(errors[0] > 0 > errors[LEAD_CYCLES] and slope * oscillator["kvco"] > 0
                        and abs(slope) > 1e5)

    count_errors, periods, counts = check_counts(data, corner.vdd)
    release = data["release"]

    # Average the supply over whole reference periods from the release
    whole = np.floor((data["time"][-1] - release) / REF_PERIOD + 1e-6)
    power = measure.mean_power(data["time"], -data["i(vsupply)"], corner.vdd, release,
                               release + whole * REF_PERIOD)
    print(f"loop: released at {release * 1e9:.3f} ns, held divider period {data['divider_period'] * 1e9:.4f} ns",
          flush=True)
    print("loop: phase errors " + " ".join(f"{error * 1e12:.0f}" for error in errors) + " ps", flush=True)
    print("loop: cp_out steps " + " ".join(f"{step * 1e3:.2f}" for step in steps) + " mV", flush=True)
    print("loop: counts " + " ".join(str(count) for count in counts), flush=True)
    return {"start_error_ps": errors[0] * 1e12, "lag_error_ps": errors[LEAD_CYCLES] * 1e12,
            "pump_slope_mv_ns": slope * 1e-6, "correction_ok": correction_ok,
            "count_errors": count_errors, "periods": periods, "power_mw": power * 1e3,
            "delay": divider_delay(data, corner.vdd, release),
            "vtune_release": float(np.interp(release, data["time"], data["v(vtune)"])),
            "record": transistor_record(data, corner.vdd), "data": data}


def held_period(data, release):
    """Core-clock period over the window before the release, from the tank's crossings."""
    keep = data["time"] >= release - HELD_WINDOW - 0.5e-9
    tank = measure.crossings(data["time"][keep], (data["v(xpll.tank_p)"] - data["v(xpll.tank_n)"])[keep], 0.0)
    tank = tank[(tank >= release - HELD_WINDOW) & (tank <= release)]
    if len(tank) < 4:
        raise measure.MeasureError(f"{len(tank)} tank cycles in the held window, too few for its period")
    return 2 * float(np.polyfit(np.arange(len(tank)), tank, 1)[0])


def transistor_record(data, vdd):
    """The ten comparisons of the transistor run, with the core cycles from the first divider edge and
    the held core period."""
    reference, divider, steps = pair_edges(edges(data, "v(ref)", vdd), edges(data, "v(div_clk)", vdd), data["time"],
                                           data["v(xpll.cp_out)"], data["release"])
    clock = edges(data, "v(clk_p)", vdd)
    cycles = np.concatenate(([0], np.cumsum(measure.cycle_counts(clock, divider))))
    return {"held_period": held_period(data, data["release"]), "reference": reference, "divider": divider,
            "cycles": cycles, "steps": steps}


def write_record(path, record):
    with open(path, "w") as handle:
        handle.write(f"held_period_s = {record['held_period']:.9e}\n")
        handle.write("reference_s divider_s cycles step_v\n")
        for row in zip(record["reference"], record["divider"], record["cycles"], record["steps"]):
            handle.write(f"{row[0]:.9e} {row[1]:.9e} {int(row[2])} {row[3]:.6e}\n")


def read_record(path):
    """A record of ten comparisons as write_record leaves it; a missing, short or garbled file fails."""
    lines = measure.read_lines(path, "the record")
    if len(lines) != CYCLES + 2 or lines[1].split() != ["reference_s", "divider_s", "cycles", "step_v"]:
        raise measure.MeasureError(f"{path} is not a record of {CYCLES} comparisons")
    name, _, value = lines[0].partition("=")
    try:
        period = float(value)
        rows = np.array([[float(field) for field in line.split()] for line in lines[2:]])
    except ValueError:
        raise measure.MeasureError(f"{path} holds a field that is not a number") from None
    if name.strip() != "held_period_s" or rows.shape != (CYCLES, 4) or not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{path} is garbled")
    if not 0 < period < REF_PERIOD or np.any(np.diff(rows[:, 0]) <= 0) or np.any(rows[:, 2] != np.round(rows[:, 2])):
        raise measure.MeasureError(f"{path} holds a held period, an edge order or a cycle count that cannot be")
    return {"held_period": period, "reference": rows[:, 0], "divider": rows[:, 1],
            "cycles": rows[:, 2].astype(int), "steps": rows[:, 3]}


def corrections(record):
    """How much later each divider edge comes than the held oscillator alone would place it."""
    return record["divider"] - record["divider"][0] - record["cycles"] * record["held_period"]


def oscillator_error_pct(model, transistor):
    """Worst difference of the two runs' corrections over the ten comparisons, as a percentage of the
    transistor run's largest correction."""
    if np.max(np.abs(model["reference"] - transistor["reference"])) > 1e-12:
        raise measure.MeasureError("the two ten-cycle runs do not share their reference edges")
    if np.any(model["cycles"] != transistor["cycles"]):
        raise measure.MeasureError("the two ten-cycle runs' dividers counted different words")
    reference = corrections(transistor)
    if np.max(np.abs(reference)) < 1e-12:
        raise measure.MeasureError("the transistor run made no correction to compare against")
    return float(100 * np.max(np.abs(corrections(model) - reference)) / np.max(np.abs(reference)))


def pump_step_error_pct(model, transistor):
    """Worst difference of cp_out's steps over the ten comparisons, as a percentage of the transistor
    run's largest step."""
    if np.max(np.abs(transistor["steps"])) < 1e-4:
        raise measure.MeasureError("the transistor run's pump made no step to compare against")
    return float(100 * np.max(np.abs(model["steps"] - transistor["steps"])) / np.max(np.abs(transistor["steps"])))


def reference_rows(data, vdd):
    """d_source rows of the reference and the modulator's reset at the transistor run's own crossings."""
    rising = edges(data, "v(ref)", vdd)
    falling = measure.crossings(data["time"], data["v(ref)"], 0.5 * vdd, rising=False)
    changes = [(time, "ref", "1s") for time in rising] + [(time, "ref", "0s") for time in falling]

    # Assert the reset where the transistor run's bridge sees it fall, and release it with hold
    changes += [(0.125e-9, "reset", "0s"), (data["release"] + 25e-12, "reset", "1s")]
    level = {"ref": "1s" if data["v(ref)"][0] > 0.5 * vdd else "0s", "reset": "1s"}
    rows = [f"0 {level['ref']} {level['reset']}"]
    for time, name, value in sorted(changes):
        level[name] = value
        rows.append(f"{time:.12e} {level['ref']} {level['reset']}")
    return rows


def fitted_once(corner, model, codes, data, phase, costs, probe=False):
    """One ten-cycle run on the fitted blocks from a starting phase, and its record.

    A probe stops half a period after the first reference edge past the release and gives only the
    divider edge nearest that edge and the held period.
    """
    folder = corner.folder
    stop = data["first"] + PROBE_AFTER if probe else data["finish"] + FITTED_TAIL
    with open(os.path.join(folder, "fitted_clock.txt"), "w") as handle:
        handle.write("\n".join(reference_rows(data, corner.vdd)) + "\n")
    band = bits(codes["band"], 3)
    icp = bits(codes["pump_code"], 4)

    # Start the fitted bias at the transistor run's vtune, because hold ties vtune to vset
    _, detector, pump, dac = model.blocks.fragments()
    low, _, high, _ = model.blocks.pump["presets"]
    bias = spice.fill("bias_model.sp", {"parameters": (
        f"vlow={low:.6f} vmid={data['vtune_release'] / corner.vdd:.6f} vhigh={high:.6f} "
        f"tready={model.blocks.bias['tready']:.4e} rout={model.blocks.pump['rout']:.1f}")})
    fnom = 2 * RATIO * REF_FREQUENCY
    keep = data["time"] <= data["finish"] + 1e-12
    replay = " ".join(f"{time:.6e} {level:.6f}" for time, level in zip(data["time"][keep], data["v(vtune)"][keep]))
    values = {
        "header": corner.header, "netlist": corner.netlist, "behav": os.path.join(spice.ROOT, "model", "behav"),
        "clock": "fitted_clock.txt", "rest": os.path.join(folder, "transistor_rest.txt"),
        "logic_library": model.library, "release": f"{data['release']:.6e}",
        "band2": band[0], "band1": band[1], "band0": band[2],
        "icp3": icp[0], "icp2": icp[1], "icp1": icp[2], "icp0": icp[3],
        "bias": bias.rstrip("\n"), "detector": detector.rstrip("\n"), "pump": pump.rstrip("\n"),
        "qnc": dac.rstrip("\n"),
        "oscillator": model_bench.oscillator_parameters(fnom, codes["fit"]), "cin": f"{codes['fit']['cin']:.4e}",
        "replay": replay, "divider": model.blocks.divider_parameters(fnom),
        "phase": f"{phase:.6f}", "step": f"{FITTED_STEP:.3g}", "stop": f"{stop:.6e}",
        "waveform": "fitted.txt", "events": "fitted.vcd",
    }
    # Run on past the transistor run's end, holding its last vtune, because a fitted oscillator that runs
    # slower puts its last divider edge later than the transistor's
    spice.write_spiceinit(folder, model.models)
    simulate(corner, costs, "fitted_probe" if probe else "fitted", "fitted.sp", values, stop)
    run = measure.read_wrdata(os.path.join(folder, "fitted.txt"), ["v(phase)", "v(freq)", "v(cp_out)"], repeats=True)
    events = measure.read_vcd(os.path.join(folder, "fitted.vcd"))
    times, levels = (np.asarray(item, dtype=float) for item in events["div"])
    divider_edges = times[levels == 1]
    times, levels = (np.asarray(item, dtype=float) for item in events["ref_d"])
    window = measure.hermite(run["time"], run["v(phase)"], 1e9 * run["v(freq)"],
                             [data["release"] - HELD_WINDOW, data["release"]])
    period = 2 * HELD_WINDOW / (fnom * HELD_WINDOW + window[1] - window[0])
    if probe:
        reference = times[(levels == 1) & (times > data["release"])]
        if len(reference) == 0 or len(divider_edges) == 0:
            raise measure.MeasureError("the fitted probe gave no reference or divider edge after the release")
        near = divider_edges[np.argmin(np.abs(divider_edges - reference[0]))]
        return {"held_period": period, "divider": np.array([near])}
    reference, paired, steps = pair_edges(times[levels == 1], divider_edges, run["time"], run["v(cp_out)"],
                                          data["release"])

    # Count core cycles from the oscillator's phase, which has no clock edges of its own
    phase_at = measure.hermite(run["time"], run["v(phase)"], 1e9 * run["v(freq)"], paired)
    counted = 0.5 * (fnom * paired + phase_at)
    cycles = counted - counted[0]
    if np.max(np.abs(cycles - np.round(cycles))) > 0.05:
        raise measure.MeasureError("the fitted divider's edges do not fall on whole core cycles")
    return {"held_period": period, "reference": reference, "divider": paired,
            "cycles": np.round(cycles).astype(int), "steps": steps}


def fitted_loop(corner, model, codes, transistors, costs):
    """The ten-cycle run repeated on the fitted blocks, its first divider edge placed on the transistor's."""
    data, target = transistors["data"], transistors["record"]
    data["vtune_release"] = transistors["vtune_release"]
    phase = FITTED_PHASE
    lag = None

    # Place the start from a short probe first, so that the whole run is made once when it lands
    for attempt in range(PLACEMENTS + 1):
        probe = attempt == 0
        record = fitted_once(corner, model, codes, data, phase, costs, probe=probe)
        lag = target["divider"][0] - record["divider"][0]
        if abs(lag) < 1e-12:
            if probe:
                continue
            return record

        # Move the start by the lag, kept where the first edge loads the reset word
        phase -= lag * 2 / record["held_period"]
        period = 2 * HELD_RATIO
        phase = 2 + (phase - 2) % period
    raise measure.MeasureError(f"the fitted divider missed the transistor's first edge by {lag * 1e12:.2f} ps after "
                               f"{PLACEMENTS} placements")


def oscillator_comparison(corner, model, codes, transistors, costs):
    """Both ten-cycle records, written and read back, and the two comparisons' figures."""
    fitted = fitted_loop(corner, model, codes, transistors, costs)
    paths = {name: os.path.join(corner.folder, f"{name}_record.txt") for name in ("transistor", "fitted")}
    write_record(paths["transistor"], transistors["record"])
    write_record(paths["fitted"], fitted)
    transistor, fitted = read_record(paths["transistor"]), read_record(paths["fitted"])
    offset = (transistor["held_period"] / fitted["held_period"] - 1) * 1e6
    print(f"loop: held oscillator, fitted against transistors, {offset:+.0f} ppm", flush=True)
    for name, record in (("transistor", transistor), ("fitted", fitted)):
        errors = record["divider"] - record["reference"]
        print(f"loop: {name} phase errors " + " ".join(f"{error * 1e12:.0f}" for error in errors) + " ps", flush=True)
        print(f"loop: {name} corrections " + " ".join(f"{value * 1e12:.1f}" for value in corrections(record)) + " ps",
              flush=True)
        print(f"loop: {name} cp_out steps " + " ".join(f"{step * 1e3:.2f}" for step in record["steps"]) + " mV",
              flush=True)
    return {"oscillator_error_pct": oscillator_error_pct(fitted, transistor),
            "pump_step_error_pct": pump_step_error_pct(fitted, transistor), "offset_ppm": offset}


def lock_held(events, start, stop, settled=None):
    """1 when lock first rose after start, no later than settled if given, and stayed high to stop
    with cal_err low, else 0."""
    times, values = (np.asarray(item) for item in events["lock"])
    if len(times) != len(values) or len(times) == 0 or not np.all(np.isin(values, (0, 1))):
        raise measure.MeasureError("the lock output's events are unreadable")
    if np.any(np.diff(times) < 0):
        raise measure.MeasureError("the lock output's events are out of order")
    rises = times[(values == 1) & (times > start) & (times <= stop)]
    if len(rises) == 0 or (settled is not None and rises[0] > settled):
        return 0
    failed = np.any(np.asarray(events["cal_err"][1]) == 1)
    held = measure.falls((times, values), rises[0], stop) == 0 and measure.level_at((times, values), [stop])[0] == 1
    return int(held and not failed)


def first_lock(events, start):
    """Time of the lock output's first rise after start, or None."""
    times, values = events["lock"]
    rises = times[(values == 1) & (times > start)]
    return float(rises[0]) if len(rises) else None


def step_errors(model, transistor, start, stop, end):
    """Reference edges from start to stop and both runs' phase errors there, each less its mean over
    the 64 periods before end."""
    edges, error = model_bench.phase_error(transistor, start, end)
    model_edges, model_error = model_bench.phase_error(model, start, end)
    if len(edges) != len(model_edges) or np.max(np.abs(edges - model_edges)) > 1e-12:
        raise measure.MeasureError("the model and transistor runs do not share their reference edges")
    if not (np.all(np.isfinite(error)) and np.all(np.isfinite(model_error))):
        raise measure.MeasureError("a phase error is not finite")
    inside = edges <= stop
    return edges[inside], model_error[inside], error[inside]


def step_error_pct(model, transistor, step):
    """Detector-and-pump comparison: RMS difference of two phase-error trajectories sampled alike, as a
    percentage of the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or len(model) < 8:
        raise measure.MeasureError(f"trajectories of {len(model)} and {len(transistor)} periods cannot be compared")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise measure.MeasureError("a trajectory holds a value that is not finite")
    if not step:
        raise measure.MeasureError("a step of zero cannot scale the comparison")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / abs(step))


def settling_time(ends, errors, release, limit=PPM_LIMIT):
    """Time from the release to the end of the first 64-period window after which every window is within limit."""
    index = measure.settle_index(errors, limit)
    return None if index is None else float(ends[index] - release)


def settling_figures(run):
    """Frequency error and tune voltage over the last 64 periods and the settling time of a step run."""
    target = RATIO * REF_FREQUENCY
    stop = run.time[-1] - 1e-12
    ends, errors = run.errors(target, run.handover, stop, WINDOW_PERIODS)
    window = (run.time >= ends[-1] - WINDOW_PERIODS * REF_PERIOD) & (run.time <= ends[-1])
    vtune = np.trapezoid(run.data["v(vtune)"][window], run.time[window]) / (
        run.time[window][-1] - run.time[window][0])
    return {"freq_error_ppm": float(errors[-1]), "vtune_v": float(vtune),
            "settle": settling_time(ends, errors, run.handover), "end": float(ends[-1])}


def settling_stop(run):
    """Stop of the settling run from the reset's release, LOCK_MARGIN periods past a 64-period window
    after the first lock of run, at most SETTLE_STOP."""
    lock = first_lock(run.events, run.handover)
    if lock is None:
        return SETTLE_STOP
    return min(SETTLE_STOP, lock - run.release + (WINDOW_PERIODS + LOCK_MARGIN) * REF_PERIOD)


def lock_before_window(run):
    """True when the run's lock first rose before its last 64-period window starts."""
    lock = first_lock(run.events, run.handover)
    return lock is not None and lock <= settling_figures(run)["end"] - WINDOW_PERIODS * REF_PERIOD


def settling_runs(model, codes, costs):
    """The phase step on the transistor bias, detector and pump and on their models, from the same start."""
    band, code, oscillator = codes["band"], codes["pump_code"], codes["fit"]

    # Place the reference so that the divider lags it by the starting error at the handover
    started = costs.start()
    delay = model_bench.place_step(model, oscillator, band, code, RATIO, START_ERROR)
    costs.stop("placement", started)
    print(f"loop: reference moved by {delay * 1e12:.0f} ps during the hold", flush=True)

    def step(name, stop, cells=()):
        started = costs.start()
        run = model_bench.phase_step(model, name, oscillator, band, code, RATIO, stop, cells=cells, delay=delay,
                                     tmax=SETTLE_TMAX)
        costs.stop(name, started, stop)
        return run

    # Run the model first and stop the cells' run once its own last window lies after the model's lock
    behavioural = step("step_model", SETTLE_STOP)
    stop = settling_stop(behavioural)
    print(f"loop: settling run stopped {stop * 1e6:.3f} us after the reset's release", flush=True)
    transistor = step("settling", stop, SETTLE_CELLS)
    if stop < SETTLE_STOP and not lock_before_window(transistor):
        print("loop: the cells' run asserted lock too late for its stop, running it again to the full stop",
              flush=True)
        transistor = step("settling", SETTLE_STOP, SETTLE_CELLS)
    release = transistor.handover
    figures = settling_figures(transistor)
    model_figures = settling_figures(behavioural)
    for run in (transistor, behavioural):
        lock = first_lock(run.events, release)
        lock_text = "never asserted" if lock is None else f"first asserted {(lock - release) * 1e6:.3f} us after the release"
        print(f"loop: {run.name}: divider lag {model_bench.divider_lag(run, release) * 1e12:.1f} ps at the release, "
              f"lock {lock_text}", flush=True)

    # Compare detector and pump over the settling span, from the release until the later run has settled
    figures["step_error_pct"] = None
    if figures["settle"] is not None and model_figures["settle"] is not None:
        span = max(figures["settle"], model_figures["settle"])
        edges, model_error, error = step_errors(behavioural, transistor, release, release + span, figures["end"])
        print(f"loop: trajectories compared over {len(edges)} periods ({span * 1e6:.3f} us), worst difference "
              f"{np.max(np.abs(model_error - error)) * 1e12:.1f} ps", flush=True)
        with open(os.path.join(model.corner.folder, "step_response.txt"), "w") as handle:
            handle.write("time_us model_ps transistor_ps\n")
            for edge, value, other in zip(edges, model_error, error):
                handle.write(f"{(edge - release) * 1e6:.5f} {value * 1e12:.3f} {other * 1e12:.3f}\n")
        figures["step_error_pct"] = step_error_pct(model_error, error, START_ERROR)
    window = figures["end"] - WINDOW_PERIODS * REF_PERIOD
    figures["lock_held"] = lock_held(transistor.events, release, transistor.time[-1], window)
    lock = first_lock(transistor.events, release)
    if lock is not None:
        print(f"loop: lock high for {(transistor.time[-1] - lock) / REF_PERIOD:.1f} periods to the stop, the last "
              f"{WINDOW_PERIODS}-period window starting {(window - lock) / REF_PERIOD:.1f} periods after it rose",
              flush=True)
    figures["lock_us"] = None if lock is None else (lock - release) * 1e6
    figures["model_settle"] = model_figures["settle"]
    figures["settled"] = figures["settle"] is not None and (
        release + figures["settle"] + WINDOW_PERIODS * REF_PERIOD <= figures["end"] + 1e-12)
    return figures


def main():
    corner = spice.Corner()
    costs = Costs()
    print(f"loop: corner {corner.name}, {corner.vdd} V, {corner.temp} C", flush=True)

    # Fit the model and pick the band and pump code as calibration does
    model, codes = model_fits(corner, costs)

    # Run ten cycles on transistors, with the logic top that the model build made
    transistors = transistor_loop(corner, codes, model.library, costs)
    print(f"loop: divider delay {transistors['delay'] * 1e12:.0f} ps in the ten-cycle run, "
          f"{model.blocks.divider['delay'] * 1e12:.0f} ps in the model's fit", flush=True)
    print("loop: figures below from the transistor run (every block in transistors, ten reference cycles)")
    print(f"count_errors = {transistors['count_errors']}")
    print(f"periods_checked = {transistors['periods']}")
    print(f"correction_ok = {transistors['correction_ok']}")
    print(f"start_error_ps = {transistors['start_error_ps']:.1f}")
    print(f"lag_error_ps = {transistors['lag_error_ps']:.1f}")
    print(f"pump_slope_mv_ns = {transistors['pump_slope_mv_ns']:.3f}")
    print(f"power_mw = {transistors['power_mw']:.3f}")
    print(f"vtune_release_v = {transistors['vtune_release']:.4f}")
    print(f"kvco_mhz_v = {codes['kvco'] / 1e6:.1f}")
    print(f"band = {codes['band']}", flush=True)

    # Repeat the ten cycles on the fitted blocks from the same start and reference edges
    compared = oscillator_comparison(corner, model, codes, transistors, costs)
    print("loop: figures below from the ten-cycle run against the same ten cycles on the fitted blocks, whose "
          "oscillator follows the transistor run's vtune (a correction is a divider edge's delay past where its "
          "oscillator, held at its period over the 2 ns before the release, would place it)")
    print(f"oscillator_offset_ppm = {compared['offset_ppm']:.1f}")
    print(f"oscillator_error_pct = {compared['oscillator_error_pct']:.3f}")
    print(f"pump_step_error_pct = {compared['pump_step_error_pct']:.3f}", flush=True)

    # Settle in the model's deck on the transistor bias, detector, pump and filter, then on the model
    settling = settling_runs(model, codes, costs)
    print("loop: figures below from the settling run (model's deck: fitted oscillator and dividers, transistor "
          "bias, detector, pump and filter, logic co-simulated)")
    print(f"freq_error_ppm = {settling['freq_error_ppm']:.3f}")
    print(f"vtune_v = {settling['vtune_v']:.5f}")
    if settling["settle"] is not None:
        print(f"settle_us = {settling['settle'] * 1e6:.4f}")
    print(f"lock_held = {settling['lock_held']}")
    if settling["lock_us"] is not None:
        print(f"lock_us = {settling['lock_us']:.4f}")
    if settling["step_error_pct"] is not None:
        print("loop: figure below is the detector-and-pump comparison, the settling run against the model's run "
              "from the same start, both on the fitted oscillator and dividers (RMS difference of the phase errors "
              "over the settling span, as a percentage of the 0.5 ns step)")
        print(f"step_error_pct = {settling['step_error_pct']:.3f}")
    costs.report()
    if not settling["settled"]:
        raise measure.MeasureError("the settling run ended less than 64 periods after it settled")
    if settling["step_error_pct"] is None:
        raise measure.MeasureError("the model's phase-step run did not settle within 100 ppm")


if __name__ == "__main__":
    if sys.argv[1:] != ["loop"]:
        print("usage: loop_bench.py loop", file=sys.stderr)
        sys.exit(2)
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_s = {spice.cpu_seconds():.1f}", flush=True)
