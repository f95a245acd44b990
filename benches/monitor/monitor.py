# Duty monitor bench

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys

import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(BENCH, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402
import spice  # noqa: E402

# Part decks, each run with the sample's header and netlist
PARTS = (
    ("detector", os.path.join(ROOT, "benches", "duty_det.sp")),
    ("taps", os.path.join(BENCH, "taps.sp")),
    ("trip", os.path.join(BENCH, "trip.sp")),
    ("kick", os.path.join(BENCH, "kick.sp")),
)

# Decks run once a corner without mismatch, whose figures every sample reads from the committed table
# of its corner, because together they cost 5 to 10 CPU-minutes a run
CORNER_PARTS = ("trip", "kick")
TABLES = os.path.join(BENCH, "parts")
TABLE_SOURCES = ("analog/comp.spice", "analog/rstring.spice", "analog/duty_det.spice",
                 "benches/monitor/trip.sp", "benches/monitor/kick.sp")

DECK_LEVELS = (45, 50, 55)
GRID = tuple(round(45 + 0.05 * index, 2) for index in range(201))
PHASES = ("p", "n")
ORDER = ((0, 0), (0, 1), (1, 1), (1, 0))
BITS = 6
MIDDLE = 32
STEP_PCT = 20 / 63

# Bounds past which a part deck's figure is a failed measurement, not a value
TRIP_LIMIT_MV = 50
KICK_LIMIT_CODE = 16

# Chain run
CHAIN_TEMPLATE = os.path.join(BENCH, "chain.sp")
WRAPPER = os.path.join(ROOT, "model", "cosim", "duty_sar_cosim.sv")
REF_PERIOD = 1 / 150e6
CHAIN_SETTLE_PHASE = 2
LARGE_STEP_BITS = (3, 4)
RESET_CYCLES = 1
START_CYCLE = 3
REGISTERS = os.path.join(ROOT, "rtl", "regs.sv")
WAITS = ("settle_phase", "settle_pol", "settle_swap", "settle_step", "step_bits")

# Step limit of the chain's transient. The detector's average at 10 ps agrees with 5 ps to 0.001 points,
# while 25 ps moves it by 0.1 points.
STEP_MAX = 10e-12

NAMED = re.compile(r'^\s*"?([A-Za-z_]\w*)\s*=\s*([^\s"]+)')


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"monitor: {text}", flush=True)


def logged_values(log):
    """Every 'name = value' line of a log, names in lower case; a value that is no number reads nan."""
    values = {}
    for line in log.splitlines():
        match = NAMED.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                values[match[1].lower()] = math.nan
    return values


def figure(values, name, part):
    value = values.get(name)
    if value is None:
        raise BenchError(f"{part}: no {name}")
    if not math.isfinite(value):
        raise BenchError(f"{part}: {name} is not a number")
    return value


def interpolate(xs, ys, x):
    """Piecewise-linear y(x) through the points, extended along the end segments."""
    index = 1
    while index < len(xs) - 1 and x > xs[index]:
        index += 1
    x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def tree_parent(code):
    """The trial before a trial code within one search, or None for the first trial."""
    bit = (code & -code).bit_length() - 1
    if bit == BITS - 1:
        return None
    return (code & ~((1 << (bit + 2)) - 1)) | 1 << (bit + 1)


# Parts

class Parts:
    """Figures of the part decks that the replay needs."""

    def __init__(self, logs, vdd):
        self.vdd = vdd
        detector = logged_values(logs["detector"])
        self.detector = self.read_detector(detector)
        self.chop_residual = figure(detector, "chop_residual_pt", "detector")
        self.taps = self.read_taps(logged_values(logs["taps"]))
        self.trips = self.read_trips(logged_values(logs["trip"]))
        self.kicks, self.returns = self.read_kicks(logged_values(logs["kick"]))

    @staticmethod
    def read_detector(values):
        table = {}
        for phase in PHASES:
            duty = [figure(values, f"duty_{phase}_{level}", "detector") for level in DECK_LEVELS]
            steps = [b - a for a, b in zip(duty, duty[1:])]
            rising = phase == "p"
            if not all(step > 0 if rising else step < 0 for step in steps):
                raise BenchError(f"detector: duty_{phase} does not follow the levels: {duty}")
            table[phase, "duty"] = duty
            for pol, suffix in ((0, "s"), (1, "i")):
                averages = [figure(values, f"avg_{phase}_{level}_{suffix}", "detector") for level in DECK_LEVELS]
                if not all(20 < average < 80 for average in averages):
                    raise BenchError(f"detector: avg_{phase}_*_{suffix} out of range: {averages}")
                table[phase, pol] = averages
        return table

    @staticmethod
    def read_taps(values):
        taps = [figure(values, f"tap_{code}", "taps") for code in range(1 << BITS)]
        if not all(b > a for a, b in zip(taps, taps[1:])):
            raise BenchError("taps: the taps do not rise with the code")
        return taps

    @staticmethod
    def read_trips(values):
        trips = {}
        for name, value in values.items():
            match = re.fullmatch(r"trip_(up|down)_(\d+)_([01])_mv", name)
            if match:
                if not math.isfinite(value) or abs(value) > TRIP_LIMIT_MV:
                    raise BenchError(f"trip: {name} reads {value}, not a trip within {TRIP_LIMIT_MV} mV")
                previous = match[1] == "down"
                trips.setdefault((previous, int(match[3])), []).append((int(match[2]), value))
        for previous in (False, True):
            for swap in (0, 1):
                if (previous, swap) not in trips:
                    direction = "down" if previous else "up"
                    raise BenchError(f"trip: no trip_{direction}_CODE_{swap}_mv")
        return {key: sorted(points) for key, points in trips.items()}

    @staticmethod
    def read_kicks(values):
        kicks, returns = {}, {}
        for name, value in values.items():
            match = re.fullmatch(r"kick_(\d+)_(\d+)_code", name)
            if match:
                if not math.isfinite(value) or abs(value) > KICK_LIMIT_CODE:
                    raise BenchError(f"kick: {name} reads {value}, not a kick within {KICK_LIMIT_CODE} codes")
                before, code = int(match[1]), int(match[2])
                if code == MIDDLE:
                    returns[before] = value
                elif tree_parent(code) == before:
                    kicks[before, code] = value
                else:
                    raise BenchError(f"kick: {name} is no step of the search")
        missing = [f"kick_{tree_parent(code)}_{code}_code" for code in range(1, 1 << BITS)
                   if code != MIDDLE and (tree_parent(code), code) not in kicks]
        if missing:
            raise BenchError(f"kick: no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
        if not returns:
            raise BenchError(f"kick: no kick_CODE_{MIDDLE}_code for the first trial")
        return kicks, returns

    def level(self, phase, duty):
        """The level on mon_p at which the phase's tap gives this duty cycle."""
        duty_curve = self.detector[phase, "duty"]
        levels = list(DECK_LEVELS)
        if duty_curve[0] > duty_curve[-1]:
            duty_curve, levels = duty_curve[::-1], levels[::-1]
        return interpolate(duty_curve, levels, duty)

    def tap_duty(self, phase, level):
        return interpolate(DECK_LEVELS, self.detector[phase, "duty"], level)

    def average(self, phase, pol, level):
        return interpolate(DECK_LEVELS, self.detector[phase, pol], level)

    def trip(self, previous, swap, code):
        """Trip in percent of vdd, held at the end values outside the codes the trip deck ran."""
        points = self.trips[previous, swap]
        codes = [point[0] for point in points]
        millivolts = [point[1] for point in points]
        if len(points) == 1 or code <= codes[0]:
            value = millivolts[0]
        elif code >= codes[-1]:
            value = millivolts[-1]
        else:
            value = interpolate(codes, millivolts, code)
        return value / (10 * self.vdd)

    def kick(self, before, code):
        """Kick of a step in codes; the return to the middle code is interpolated in the code it leaves."""
        if before == code:
            return 0.0
        if code != MIDDLE:
            return self.kicks[before, code]
        if before in self.returns:
            return self.returns[before]
        points = sorted(list(self.returns.items()) + [(MIDDLE, 0.0)])
        return interpolate([point[0] for point in points], [point[1] for point in points], before)


# Replay

def search(parts, average, swap, before, previous):
    """One 6-bit search: its code and its trials as (code, decision)."""
    code = 0
    trials = []
    for bit in range(BITS - 1, -1, -1):
        trial = code | 1 << bit
        seen = average - parts.taps[trial] + parts.kick(before, trial) * STEP_PCT
        decision = seen > parts.trip(previous, swap, trial)
        trials.append((trial, decision))
        if decision:
            code = trial
        before, previous = trial, decision
    return code, trials


def reading_pct(diff):
    if not -126 <= diff <= 126:
        raise BenchError(f"a difference of {diff} is outside an 8-bit reading")
    return 50 + 5 * diff / 63


def reading(parts, level, previous):
    """Eight searches at one level on mon_p, the code resting at 32 before the first.

    Returns each phase's codes by (pol, swap), its reading in percent, and the last decision.
    """
    last = MIDDLE
    phases = {}
    for phase in PHASES:
        codes = {}
        for index, (pol, swap) in enumerate(ORDER):
            # Only a swap change leaves the return to 32 as short a wait as the kick deck's
            swapped = index in (1, 3)
            before = last if swapped else MIDDLE
            average = parts.average(phase, pol, level)
            codes[pol, swap], trials = search(parts, average, swap, before, previous)
            last, previous = trials[-1]
        diff = codes[0, 0] + codes[0, 1] - codes[1, 1] - codes[1, 0]
        phases[phase] = (codes, reading_pct(diff))
    return phases, previous


def replay(parts, grid=GRID):
    """Every phase at every injected duty, as (phase, injected, read, level, codes).

    Each reading follows one at the same level, so its first trial meets the comparator as the last
    trial of that reading left it.
    """
    rows = []
    for phase in PHASES:
        for duty in grid:
            level = parts.level(phase, duty)
            _, last = reading(parts, level, False)
            phases, _ = reading(parts, level, last)
            codes, read = phases[phase]
            rows.append((phase, duty, read, level, codes))
    return rows


def worst(rows):
    """The reading farthest from its injected duty, picked the same whatever the rows' order."""
    if not rows:
        raise BenchError("no readings")
    ordered = sorted(rows, key=lambda row: (row[0], row[1]))
    return max(ordered, key=lambda row: abs(row[2] - row[1]))


def judge(parts):
    rows = replay(parts)
    low, high = min(row[3] for row in rows), max(row[3] for row in rows)
    if low < DECK_LEVELS[0] or high > DECK_LEVELS[-1]:
        say(f"the injected duties need levels from {low:.3f} to {high:.3f} % on mon_p, extended linearly "
            f"beyond the detector deck's {DECK_LEVELS[0]} to {DECK_LEVELS[-1]} %")
    for phase in PHASES:
        errors = [row[2] - row[1] for row in rows if row[0] == phase]
        say(f"phase {phase}: error {min(errors):+.3f} to {max(errors):+.3f} pt over {len(errors)} duties")
    row = worst(rows)
    phase, injected, read, level, codes = row
    code_text = " ".join(f"c{pol}{swap}={codes[pol, swap]}" for pol, swap in ORDER)
    say(f"worst: phase {phase} at {injected:.2f} % (mon_p {level:.3f} %) reads {read:.3f} %, {code_text}")
    return {
        "duty_error_pt": abs(read - injected),
        "duty_error_signed_pt": read - injected,
        "worst_injected_pct": injected,
        "worst_reading_pct": read,
        "worst_level_pct": level,
        "mean_error_pt": sum(row[2] - row[1] for row in rows) / len(rows),
        "readings": len(rows),
    }


def read_text(path, what=None):
    """Text of a file, refusing a missing or unreadable one."""
    try:
        return "\n".join(measure.read_lines(path, what)) + "\n"
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None


# Decks

def part_deck(path, corner):
    """A part deck with the corner's header and netlist included after its title line."""
    text = read_text(path)
    title, _, body = text.partition("\n")
    return f'{title}\n.include "{corner.header}"\n.include "{corner.netlist}"\n{body}'


def run_parts(corner, names=None):
    logs = {}
    for name, path in PARTS:
        if names is None or name in names:
            logs[name] = spice.simulate(corner.folder, name, part_deck(path, corner)).log
    return logs


def source_digests():
    """SHA-256 of each source that the corner tables depend on."""
    digests = {}
    for name in TABLE_SOURCES:
        with open(os.path.join(ROOT, name), "rb") as handle:
            digests[name] = hashlib.sha256(handle.read()).hexdigest()
    return digests


def write_table(corner, logs):
    """The corner table: the trip and kick decks' figures with the digests of their sources."""
    path = os.path.join(corner.folder, f"{corner.name}.txt")
    with open(path, "w") as handle:
        handle.write(f"# Trip and kick decks of the duty monitor at {corner.name}, without mismatch\n")
        handle.write("# Generated by make monitor-parts (python3 benches/monitor/monitor.py parts); do not edit\n")
        for name, digest in source_digests().items():
            handle.write(f"# source {name} {digest}\n")
        for part in CORNER_PARTS:
            handle.write(f"[{part}]\n")
            for name, value in logged_values(logs[part]).items():
                if not math.isfinite(value):
                    raise BenchError(f"{part}: {name} is not a number")
                handle.write(f"{name} = {value:.9g}\n")
    say(f"wrote the corner table {path}")
    return path


def read_table(corner_name, folder=TABLES):
    """The committed corner table's figures, refused when any of its sources has changed since."""
    path = os.path.join(folder, f"{corner_name}.txt")
    lines = read_text(path, "the corner table").splitlines()
    recorded, logs, part = {}, {}, None
    for number, line in enumerate(lines, start=1):
        if line.startswith("# source "):
            fields = line.split()
            if len(fields) != 4:
                raise BenchError(f"{path}:{number}: garbled source line")
            recorded[fields[2]] = fields[3]
        elif line.startswith("#") or not line.strip():
            continue
        elif line.startswith("[") and line.endswith("]"):
            part = line[1:-1]
            if part not in CORNER_PARTS or part in logs:
                raise BenchError(f"{path}:{number}: unexpected section {line}")
            logs[part] = ""
        else:
            fields = line.split(" = ")
            try:
                if part is None or len(fields) != 2 or not re.fullmatch(r"[a-z_]\w*", fields[0]):
                    raise ValueError
                if not math.isfinite(float(fields[1])):
                    raise ValueError
            except ValueError:
                raise BenchError(f"{path}:{number}: unparsed line") from None
            logs[part] += line + "\n"
    missing = [part for part in CORNER_PARTS if part not in logs]
    if missing:
        raise BenchError(f"{path} has no section {', '.join(missing)}")
    current = source_digests()
    stale = [name for name in TABLE_SOURCES if recorded.get(name) != current[name]]
    if stale:
        raise BenchError(f"{path} was made from other versions of {', '.join(stale)}; run make monitor-parts")
    return logs


def read_logs(folder):
    logs = {}
    for name, _ in PARTS:
        path = os.path.join(folder, name + ".log")
        logs[name] = read_text(path)
    return logs


# Chain run

def wrapper_ports(path=None):
    """Bit names of the wrapper's input and output vectors, most significant first, from its header."""
    path = path or WRAPPER
    text = read_text(path)
    ports = {}
    for vector in ("inputs", "outputs"):
        match = re.search(rf"{vector}\[(\d+):0\]\s*=\s*\{{([^}}]*)\}}", text)
        if not match:
            raise BenchError(f"{os.path.basename(path)}: its header gives no packing of {vector}")
        bits = []
        for field in match[2].split(","):
            part = re.fullmatch(r"\s*(\w+)(?:\[(\d+):(\d+)\])?\s*", field)
            if not part:
                raise BenchError(f"{os.path.basename(path)}: cannot read '{field.strip()}' in {vector}")
            if part[2] is None:
                bits.append(part[1])
            else:
                high, low = int(part[2]), int(part[3])
                bits += [f"{part[1]}{bit}" for bit in range(high, low - 1, -1)]
        if len(bits) != int(match[1]) + 1:
            raise BenchError(f"{os.path.basename(path)}: {vector} lists {len(bits)} bits for [{match[1]}:0]")
        ports[vector] = bits
    needed = {"inputs": ["start", "cmp_out", "rst_n", "ref_clk"],
              "outputs": ["mon_sel", "mon_pol", "mon_swap", "cmp_clk"] + [f"mon_code{bit}" for bit in range(BITS)]}
    for vector, names in needed.items():
        missing = [name for name in names if name not in ports[vector]]
        if missing:
            raise BenchError(f"{os.path.basename(path)}: no {', '.join(missing)} in {vector}")
    return ports


def reset_waits(path=None):
    """The search's waits at reset, from the register block's localparams."""
    path = path or REGISTERS
    with open(path) as handle:
        text = handle.read()
    waits = {}
    for name in WAITS:
        match = re.search(rf"localparam\s+logic\s*\[\d+:0\]\s*{name.upper()}_RESET\s*=\s*\d*'d(\d+)", text)
        if not match:
            raise BenchError(f"{os.path.basename(path)} gives no {name.upper()}_RESET")
        waits[name] = int(match[1])
    return waits


def check_kick_waits(waits, path=None):
    """Refuse a kick deck whose waits differ from the search's, because its kicks would not be the search's."""
    path = path or dict(PARTS)["kick"]
    with open(path) as handle:
        text = handle.read()
    for name in ("settle_swap", "settle_step", "step_bits"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\d+)\s*$", text, re.M)
        if not match:
            raise BenchError(f"{os.path.basename(path)} sets no {name}")
        if int(match[1]) != waits[name]:
            raise BenchError(f"{os.path.basename(path)} runs {name} = {match[1]}, the search resets to {waits[name]}")


def search_cycles(waits):
    """Reference cycles from the start's edge to one past the last trial's comparator clock.

    Bit 5 waits settle_phase, and the later bits of index step_bits or more wait settle_step.
    """
    extra = [waits["settle_step"] if waits["step_bits"] <= bit < BITS - 1 else 0 for bit in range(BITS)]
    return waits["settle_phase"] + sum(4 + extra[bit] for bit in range(1, BITS)) + extra[0] + 2 + 1


def build_search(folder, waits, path=None):
    """The co-simulated search with these waits, built into the run folder."""
    path = path or WRAPPER
    with open(path) as handle:
        text = handle.read()
    settings = []
    for name, value in waits.items():
        match = re.search(rf"parameter\s+logic\s*\[(\d+):0\]\s*{name.upper()}\b", text)
        if not match:
            raise BenchError(f"{os.path.basename(path)} has no parameter {name.upper()}")
        settings.append(f"-G{name.upper()}={int(match[1]) + 1}'d{value}")
    result = subprocess.run(["tclsh", os.path.join(ROOT, "model", "cosim", "build.tcl"), folder, path] + settings,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    library = os.path.join(folder, os.path.splitext(os.path.basename(path))[0] + ".so")
    if result.returncode != 0 or not os.path.isfile(library):
        raise BenchError(f"the search did not build: {result.stdout.strip()[-400:]}")
    return library


def chain_deck(corner, library, ports, level_pct, start_pct, inverted, cycles, data):
    """The whole chain for one search at one level on mon_p, the filter started at start_pct."""
    stop = (START_CYCLE + cycles) * REF_PERIOD
    inputs = " ".join(f"{name}_d" for name in ports["inputs"])
    outputs = " ".join(f"{name}_d" for name in ports["outputs"])
    values = {
        "header": corner.header,
        "netlist": corner.netlist,
        "level": f"{level_pct:.6f}",
        "ref_high": f"{REF_PERIOD / 2 - 100e-12:.6e}",
        "ref_period": f"{REF_PERIOD:.6e}",
        "reset_release": f"{RESET_CYCLES * REF_PERIOD - REF_PERIOD / 4:.6e}",
        "reset_rise": f"{RESET_CYCLES * REF_PERIOD - REF_PERIOD / 4 + 100e-12:.6e}",
        "start_rise": f"{START_CYCLE * REF_PERIOD - REF_PERIOD / 4:.6e}",
        "start_end": f"{START_CYCLE * REF_PERIOD - REF_PERIOD / 4 + 100e-12:.6e}",
        "inputs_analog": " ".join(ports["inputs"]),
        "inputs": inputs,
        "outputs": outputs,
        "library": library,
        "pol_gate": "inverter" if inverted else "buffer",
        "settled": f"{start_pct / 100 * corner.vdd:.6f}",
        "stop": f"{stop:.6e}",
        "step_max": f"{STEP_MAX:.1e}",
        "data": data,
    }
    return spice.fill(CHAIN_TEMPLATE, values)


def chain_trials(path, vdd):
    """Trials of one chain run, as (code, decision), and the tap duty and mean average over the search."""
    try:
        data = measure.read_wrdata(path, ["v(cmp_clk)", "v(cmp_out)", "v(mon_p)", "v(avg)"]
                                   + [f"v(code{bit})" for bit in range(BITS)], repeats=True)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from None
    time = data["time"]
    half = vdd / 2
    rises = measure.crossings(time, data["v(cmp_clk)"], half, rising=True)[:BITS]
    falls = measure.crossings(time, data["v(cmp_clk)"], half, rising=False)
    falls = [falls[falls > rise][0] for rise in rises if (falls > rise).any()]
    if len(falls) < BITS:
        raise BenchError(f"{path}: {len(falls)} whole comparator clocks, expected {BITS}")
    trials = []
    for rise, fall in zip(rises, falls):
        code = 0
        for bit in range(BITS):
            level = sample(time, data[f"v(code{bit})"], rise)
            if abs(level - half) < 0.3 * vdd:
                raise BenchError(f"{path}: code{bit} reads {level:.3f} V at {rise * 1e9:.2f} ns")
            code |= (level > half) << bit
        out = sample(time, data["v(cmp_out)"], fall)
        if abs(out - half) < 0.3 * vdd:
            raise BenchError(f"{path}: cmp_out reads {out:.3f} V at {fall * 1e9:.2f} ns")
        trials.append((code, bool(out > half)))

    # Check the walk against the decisions
    code = 0
    for bit, (trial, decision) in zip(range(BITS - 1, -1, -1), trials):
        if trial != code | 1 << bit:
            raise BenchError(f"{path}: trial code {trial} does not follow the search, expected {code | 1 << bit}")
        if decision:
            code = trial

    start = rises[0] - 4 * REF_PERIOD
    up = measure.crossings(time, data["v(mon_p)"], half, rising=True)
    down = measure.crossings(time, data["v(mon_p)"], half, rising=False)
    up = up[up > start]
    if len(up) < 10:
        raise BenchError(f"{path}: mon_p has {len(up)} rising edges in the search")
    high = [down[down > edge][0] - edge for edge in up[:-1]]
    duty = 100 * sum(high) / (up[-1] - up[0])
    window = (time >= up[0]) & (time <= up[-1])
    average = mean(time[window], data["v(avg)"][window]) / vdd * 100
    initial = data["v(cmp_out)"][0] > half
    return trials, code, duty, average, bool(initial)


def sample(time, value, moment):
    index = int(min(max(1, (time < moment).sum()), len(time) - 1))
    t0, t1 = time[index - 1], time[index]
    return value[index - 1] + (value[index] - value[index - 1]) * (moment - t0) / (t1 - t0)


def mean(time, value):
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def window_trial(parts, level, pol, code):
    """(margin, kick, code, pol) when the first search of this polarity at this level meets the trial at
    code inside its kick window, the margin being the settled comparison's distance from the trip in codes."""
    average = parts.average("p", pol, level)
    _, trials = search(parts, average, 0, MIDDLE, False)
    before, previous = MIDDLE, False
    for trial, decision in trials:
        if trial == code:
            kick = parts.kick(before, trial)
            margin = (average - parts.taps[trial] - parts.trip(previous, 0, trial)) / STEP_PCT
            if margin * kick < 0 and abs(margin) < abs(kick):
                return margin, kick, trial, pol
            return None
        before, previous = trial, decision
    return None


def pick_level(parts):
    """Level on mon_p at which a trial after a large step of the first search, straight or inverted,
    sits in the middle of its kick window, for the largest kick that a level from 45 to 55 % reaches."""
    candidates = []
    for code in range(1, 1 << BITS):
        bit = (code & -code).bit_length() - 1
        if bit not in LARGE_STEP_BITS:
            continue
        before = tree_parent(code)
        kick = parts.kick(before, code)
        target = parts.taps[code] + parts.trip(code > before, 0, code) - kick / 2 * STEP_PCT
        for pol in (0, 1):
            averages = [parts.average("p", pol, level) for level in DECK_LEVELS]
            if averages[0] > averages[-1]:
                level = interpolate(averages[::-1], list(DECK_LEVELS)[::-1], target)
            else:
                level = interpolate(averages, list(DECK_LEVELS), target)
            if DECK_LEVELS[0] <= level <= DECK_LEVELS[-1]:
                candidates.append((abs(kick), code, pol, level))
    for _, code, pol, level in sorted(candidates, key=lambda item: (-item[0], item[2], item[1])):
        found = window_trial(parts, level, pol, code)
        if found:
            return level, found
    raise BenchError("no level puts a trial after a large step inside a kick window")


def compare(parts, level, runs):
    """Figures of the chain's straight and inverted search against the replay at the same level.

    runs maps the polarity of the first search to (trials, code, tap duty, mean average, first decision).
    """
    figures = {}
    differ = 0
    codes = {}
    for polarity in (0, 1):
        trials, code, duty_seen, average_seen, initial = runs[polarity]
        average = parts.average("p", polarity, level)
        replayed, replayed_trials = search(parts, average, 0, MIDDLE, initial)
        label = "inverted" if polarity else "straight"
        say(f"{label}: chain code {code}, replay {replayed}; tap {duty_seen:.3f} % against "
            f"{parts.tap_duty('p', level):.3f} %, average {average_seen:.4f} % against {average:.4f} %")
        for index, (chain_trial, replay_trial) in enumerate(zip(trials, replayed_trials)):
            if chain_trial != replay_trial:
                differ += 1
                say(f"{label} trial {index + 1} (bit {BITS - 1 - index}): chain code {chain_trial[0]} "
                    f"decides {int(chain_trial[1])}, replay code {replay_trial[0]} decides {int(replay_trial[1])}")
        codes[polarity] = (code, replayed)
        figures[f"chain_code_{label}"] = code
        figures[f"replay_code_{label}"] = replayed
        figures[f"chain_tap_error_{label}_pt"] = duty_seen - parts.tap_duty("p", level)
        figures[f"chain_average_error_{label}_code"] = (average_seen - average) / STEP_PCT
    chain_read = 50 + 10 * (codes[0][0] - codes[1][0]) / 63
    replay_read = 50 + 10 * (codes[0][1] - codes[1][1]) / 63
    figures.update({
        "chain_error_pt": abs(chain_read - replay_read),
        "chain_reading_pct": chain_read,
        "replay_reading_pct": replay_read,
        "chain_trials_differ": differ,
    })
    return figures


def chain(corner):
    waits = reset_waits()
    check_kick_waits(waits)
    parts = Parts(run_parts(corner), corner.vdd)
    level, (margin, kick, window, pol) = pick_level(parts)
    say(f"level {level:.3f} % on mon_p (tap {parts.tap_duty('p', level):.3f} %): trial {window} of the "
        f"{'inverted' if pol else 'straight'} search sits {margin:+.3f} codes from its trip, kick {kick:+.3f}")

    # Run both searches from their settled averages
    ports = wrapper_ports()
    waits["settle_phase"] = CHAIN_SETTLE_PHASE
    cycles = search_cycles(waits)
    library = build_search(corner.folder, waits)
    runs = {}
    for polarity in (0, 1):
        name = "chain_inverted" if polarity else "chain_straight"
        start = parts.average("p", polarity, level)
        text = chain_deck(corner, library, ports, level, start, bool(polarity), cycles, name + ".dat")
        spice.simulate(corner.folder, name, text)
        runs[polarity] = chain_trials(os.path.join(corner.folder, name + ".dat"), corner.vdd)

    figures = {"chain_level_pct": level}
    figures.update(compare(parts, level, runs))
    figures.update({"chain_window_code": window, "chain_kick_code": kick, "chain_margin_code": margin})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty monitor bench")
    parser.add_argument("mode", nargs="?", choices=("replay", "parts", "chain"), default="replay",
                        help="replay the search on the part decks (default), write the corner's table of trip "
                             "and kick figures, or run the whole chain once")
    parser.add_argument("--logs", help="judge the part decks' logs in this folder instead of running them")
    parser.add_argument("--vdd", type=float, default=1.2, help="supply of the logs given with --logs")
    arguments = parser.parse_args(argv)
    try:
        if arguments.logs:
            say(f"judging the part logs in {arguments.logs} at {arguments.vdd} V")
            figures = judge(Parts(read_logs(arguments.logs), arguments.vdd))
        else:
            corner = spice.Corner()
            say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, {arguments.mode}")
            spice.write_spiceinit(corner.folder)
            check_kick_waits(reset_waits())
            if arguments.mode == "chain":
                figures = chain(corner)
            elif arguments.mode == "parts":
                logs = run_parts(corner, CORNER_PARTS)
                Parts.read_trips(logged_values(logs["trip"]))
                Parts.read_kicks(logged_values(logs["kick"]))
                write_table(corner, logs)
                figures = {"table_parts": len(logs)}
            else:
                logs = run_parts(corner, [name for name, _ in PARTS if name not in CORNER_PARTS])
                logs.update(read_table(corner.name))
                parts = Parts(logs, corner.vdd)
                figures = judge(parts)
                figures["chop_residual_pt"] = parts.chop_residual
            figures["cpu_s"] = spice.cpu_seconds()
    except (OSError, KeyError, BenchError, spice.SimulationError, spice.MeasureError) as error:
        print(f"monitor: error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
