"""Logic bench around the model"""

import contextlib
import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
import spice  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")
PRESCALER = os.path.join(HERE, "fmon_start.va")
MONITOR_MODEL = os.path.join(ROOT, "model", "behav", "duty_monitor.spice")

REF_PERIOD = model_bench.REF_PERIOD
REF_FREQUENCY = model_bench.REF_FREQUENCY
FIRST_EDGE = model_bench.FIRST_EDGE
RELEASE = model_bench.RELEASE_CYCLE
SPAN = model_bench.SPAN
PPM_LIMIT = model_bench.PPM_LIMIT
LOCK_LIMIT = model_bench.LOCK_LIMIT
LSB = 1.0 / (1 << model_bench.WORD_BITS)

# Registers and fields
CONTROL, RATIO, STATUS = model_bench.CONTROL, model_bench.RATIO, model_bench.STATUS
IRQ_FLAGS, CODES, SEARCH_COUNT, REACH_COUNT = 0x14, 0x1C, 0x28, 0x2C
FREQ_ERROR, MONITOR = 0x30, 0x34
STATE = {name.upper(): code for code, name in model_bench.STATES.items()}
RUN_CONTROL, SPREAD_CONTROL, OFF_CONTROL = 0x8431, 0x8435, 0x8430
LOCK_BIT, CAL_ERR_BIT, SPREADING_BIT, VALID_BIT = 1 << 4, 1 << 5, 1 << 6, 1 << 7
LOSS_OF_LOCK, CAL_ERR_FLAG, NON_JOHNSON = 1, 2, 4
CAUSE_ABOVE_REACH, CAUSE_PRESCALER = 1 << 17, 1 << 20
INVALID_READING = 0x80000000
RESET_DEPTH = 0x111111
HALF_PERIOD = 2344
MONITOR_WINDOW = 10

# Calibration windows and gain constants of band_search.sv, ten times K on each side
SHORT_WINDOW, FINAL_WINDOW, GAIN_WINDOW, FAR_WINDOW = 16, 96, 192, 32
GAIN_LOW_SIDE, GAIN_HIGH_SIDE = 6912, 7168
BAND_SETTLE = 8

# The search takes the word's top 18 bits and judges a count in 1/64 count
SEARCH_SHIFT = 10
RESOLUTION = 64

# Words of the lock cases, from the register map
WORDS = {"12.94": 0x0CF0A3D7, "13.33": 0x0D555555, "13.67": 0x0DAB851F}

# A count may be one off at each end of its window, and the search's vtune settles within a count
COUNT_TOLERANCE = 2

# The monitor reads one count a window, and the loop's phase wanders by up to two counts more
MONITOR_TOLERANCE_PPM = 3 / (2 ** MONITOR_WINDOW * 13.333) * 1e6

# Outputs at reset: en, hold, vsel, band, icp, lock, cal_err, irq and prdata
RESET_OUTPUTS = {"en": 0, "hold": 0, "vsel": 1, "band": 4, "icp": 8, "lock": 0, "cal_err": 0, "irq": 0,
                 "prdata": 0}
RESET_LENGTH = 6

# Events of the reference in the cases that disturb it
STOP_LENGTH = 2e-6
PHASE_STEP = -2.5e-9
FREQUENCY_STEP = 0.03

# Duty monitor registers, a start with the reset waits and one with written waits
DUTY_CONTROL, DUTY_RESULT = 0x38, 0x3C
DUTY_START, DUTY_SETTLE = 0x28060A21, 0x28060A20
DUTY_WRITTEN = 0x14030611
DUTY_BUSY, DUTY_VALID = 1 << 16, 1 << 17
DUTY_GAP = 8

# Injected duty cycles of both phases in percent, the chain's pulse-width error and the comparator offset
# in string steps, and the start word. Readings come in pairs with one word, so that one pins the first
# cycle after the reading and the other the last cycle of it.
DUTY_LEVELS = ((45.0, 55.0, 0.0, 0.0, DUTY_START), (47.5, 52.5, 0.0, 0.0, DUTY_START),
               (50.0, 49.1, 6.4, 0.0, DUTY_START), (52.6, 46.3, -8.1, 3.5, DUTY_START),
               (48.1, 53.7, 4.6, -3.3, DUTY_START), (54.2, 45.7, 0.0, 5.2, DUTY_START),
               (38.0, 62.0, 0.0, 0.0, DUTY_START), (61.5, 38.5, 0.0, -3.0, DUTY_START),
               (46.7, 53.4, 3.7, -2.3, DUTY_WRITTEN), (51.3, 48.8, -4.4, 1.6, DUTY_WRITTEN))
DUTY_RESOLUTION = 10 / 63
DUTY_STEP = 0.2 / 63

# No level inside the string's range lies within a twentieth of a step of a tap, so the expected codes
# are exact
DUTY_CLEARANCE = 0.05

# The comparator's ideal input is replaced by the behavioural monitor in the duty case
COMPARATOR_TIE = "acompare cmp_out low\n.model low d_pulldown load=0\n"

# Half the oscillator's gain, and the targets above band 7's reach
GAIN_FACTOR = 0.5
OUT_OF_REACH = (0.012, 0.002)

# Scales of every band's frequency that put the first lock run at the edge of the detector's tolerance
FREQUENCY_SCALES = (0.9940, 0.9945)

# Reference cycles from the prescaler's stop within which lock must drop
DROP_LIMIT = 32


def progress(message):
    print(f"logic: {message}", flush=True)


def cycles_of(time):
    return int(round(time / REF_PERIOD))


def signed_word(value):
    """A 32-bit register word read as two's complement."""
    if not 0 <= value < 1 << 32:
        raise measure.MeasureError(f"{value} is not a 32-bit word")
    return value - (1 << 32) if value >> 31 else value


class Checks:
    """Named pass or fail results, printed as they are made."""

    def __init__(self):
        self.results = []

    def check(self, case, name, passed, detail=""):
        passed = bool(passed)
        self.results.append((f"{case}: {name}", passed, detail))
        text = f"{'pass' if passed else 'FAIL'} {case}: {name}"
        progress(text + (f" ({detail})" if detail else ""))
        return passed

    def misses(self):
        return [(name, detail) for name, passed, detail in self.results if not passed]


class Reference:
    """Edges of the reference clock up to horizon, with stops, phase steps and frequency steps.

    Each event is (cycle, kind, value) and acts on the edge after the one that starts cycle:
    "stop" delays it by value seconds, "shift" moves it and every later edge by value seconds,
    and "frequency" sets a new frequency from it on. The clock falls half a period after each
    rise, or half way to the next rise where that comes sooner.
    """

    def __init__(self, horizon, events=()):
        actions = {}
        for cycle, kind, value in events:
            if kind not in ("stop", "shift", "frequency"):
                raise measure.MeasureError(f"unknown reference event {kind!r}")
            actions.setdefault(cycle, []).append((kind, value))
        rising, halves = [FIRST_EDGE], []
        period = REF_PERIOD
        while rising[-1] < horizon + 2 * REF_PERIOD:
            delay = 0.0
            for kind, value in actions.get(len(rising) - 1, ()):
                if kind == "frequency":
                    period = 1.0 / value
                else:
                    delay += value
            halves.append(period / 2)
            rising.append(rising[-1] + period + delay)
        self.rising = np.array(rising)
        self.falling = self.rising[:-1] + np.minimum(halves, np.diff(self.rising) / 2)

    def edge(self, cycle):
        """Rising edge that starts cycle."""
        return float(self.rising[cycle])

    def change(self, cycle):
        """Time at which the bus takes its values for cycle, 1 ns after the fall before it."""
        fall = self.falling[cycle - 1]
        return float(fall + min(1e-9, 0.5 * (self.rising[cycle] - fall)))

    def sample(self, cycle):
        """Time half a period after the edge that starts cycle, where prdata holds that cycle's read."""
        return float(self.rising[cycle] + 0.5 * min(REF_PERIOD, self.rising[cycle + 1] - self.rising[cycle]))

    def cycle_at(self, time):
        """Last cycle that starts at or before time."""
        return int(np.searchsorted(self.rising, time, side="right") - 1)

    def clock_lines(self, stop):
        rows = ["0 0s"]
        for rise, fall in zip(self.rising, self.falling):
            if rise > stop + REF_PERIOD:
                break
            rows.append(f"{rise:.9e} 1s")
            rows.append(f"{fall:.9e} 0s")
        return rows


class Program(model_bench.Bus):
    """Bus program with reset pulses, played against a reference that may stop or jump."""

    def __init__(self, reference, release=RELEASE):
        super().__init__(release)
        self.reference = reference
        self.resets = []
        self.named = {}
        self.addresses = {}
        self.end = release

    def _put(self, cycle, setup, access):
        super()._put(cycle, setup, access)
        self.end = max(self.end, cycle + 2)

    def read(self, cycle, address, name=None):
        super().read(cycle, address)
        self.addresses[cycle] = address
        if name is not None:
            if name in self.named:
                raise measure.MeasureError(f"two reads named {name}")
            self.named[name] = cycle

    def poll(self, address, first, last, step=8):
        """Read address every step cycles, skipping cycles that another operation holds."""
        for cycle in range(first, last, step):
            free = cycle not in self.cycles and cycle + 1 not in self.cycles
            if free and not self.in_reset(cycle) and not self.in_reset(cycle + 1):
                self.read(cycle, address)

    def reset(self, cycle, length=RESET_LENGTH):
        """Hold reset low from cycle for length cycles, and return the release cycle."""
        for busy in range(cycle, cycle + length):
            if busy in self.cycles:
                raise measure.MeasureError(f"a bus operation in cycle {busy} falls inside a reset")
        self.resets.append((cycle, cycle + length))
        self.end = max(self.end, cycle + length + 1)
        return cycle + length

    def in_reset(self, cycle):
        return cycle < self.release or any(first <= cycle < last for first, last in self.resets)

    def lines(self, stop_cycle):
        """The plain program's rows, with reset pulses added and each row timed on the reference."""
        last = min(max(stop_cycle, self.end + 2), len(self.reference.rising) - 1)
        rows = super().lines(last)
        values = {}
        for row in rows[1:]:
            time, *bits = row.split()
            values[int(round((float(time) - 1e-9 - FIRST_EDGE) / REF_PERIOD + 0.5))] = bits
        current = rows[0].split()[1:]
        out, previous = [rows[0]], current
        for cycle in range(1, last):
            current = values.get(cycle, current)
            bits = list(current)
            bits[0] = "0s" if self.in_reset(cycle) else "1s"
            if bits != previous:
                out.append(f"{self.reference.change(cycle):.9e} {' '.join(bits)}")
                previous = bits
        return out

    def stop(self):
        """Run length after the release that covers every operation."""
        return self.reference.edge(self.end + 2) - self.reference.edge(self.release)


class Result:
    """A finished run with its program, read back through the bus and the events."""

    def __init__(self, run, program, ratio):
        self.run = run
        self.program = program
        self.reference = program.reference
        self.ratio = ratio

    def value(self, name):
        cycle = self.program.named[name]
        return int(measure.bus_at(self.run.events, "prdata", 32, [self.reference.sample(cycle)])[0])

    def reads(self, address, first, last):
        """Cycle and value of every read of address from cycle first to last, in order."""
        cycles = sorted(cycle for cycle, read in self.program.addresses.items()
                        if read == address and first <= cycle <= last)
        values = measure.bus_at(self.run.events, "prdata", 32, [self.reference.sample(cycle) for cycle in cycles])
        return [(cycle, int(value)) for cycle, value in zip(cycles, values)]

    def level(self, name, time):
        return int(measure.level_at(self.run.events[name], [time])[0])

    def output(self, name, time):
        """An output of the logic at time, a bus of bits put together."""
        widths = {"vsel": 2, "band": 3, "icp": 4, "prdata": 32}
        if name in widths:
            suffix = "" if name == "prdata" else "_d"
            return sum(self.level(f"{name}{bit}{suffix}", time) << bit for bit in range(widths[name]))
        return self.level(name if name in ("lock", "cal_err", "irq") else f"{name}_d", time)

    def rises(self, name, start, stop):
        times, values = self.run.events[name]
        previous = np.concatenate(([0], values[:-1]))
        return times[(times > start) & (times <= stop) & (values == 1) & (previous == 0)]

    def falls(self, name, start, stop):
        times, values = self.run.events[name]
        previous = np.concatenate(([0], values[:-1]))
        return times[(times > start) & (times <= stop) & (values == 0) & (previous == 1)]

    def errors(self, first, last, span=SPAN):
        """Mean error in ppm of the core clock over every window of span periods from cycle first to last.

        The count over a window is judged against the ratio times the reference cycles in it, so the
        windows must lie where the reference's period is steady.
        """
        cycles = self.run.cycles(self.reference.rising[first:last + 1])
        return ((cycles[span:] - cycles[:-span]) / (span * self.ratio) - 1) * 1e6

    def settle(self, first, last):
        """Time after the edge of cycle first from which every window of SPAN periods up to cycle last
        is within 100 ppm, or None when the last one is not."""
        index = measure.settle_index(self.errors(first, last), PPM_LIMIT)
        if index is None:
            return None
        return self.reference.edge(first + index + SPAN) - self.reference.edge(first)

    def time_at_count(self, count, first, last):
        """Time between the edges of cycles first and last at which the core clock has run count cycles."""
        edges = self.reference.rising[first:last + 1]
        cycles = np.asarray(self.run.cycles(edges), dtype=float)
        if not np.all(np.isfinite(cycles)):
            raise measure.MeasureError("the core clock's cycle count is not finite")
        index = int(np.searchsorted(cycles, count))
        if index == 0 or index == len(cycles):
            raise measure.MeasureError(f"the core clock does not reach {count:.1f} cycles from cycle {first} "
                                       f"to {last}")
        fraction = (count - cycles[index - 1]) / (cycles[index] - cycles[index - 1])
        return float(edges[index - 1] + fraction * (edges[index] - edges[index - 1]))


def read_table(name, columns, folder=CASES):
    """Rows of a case table, each split into columns, refusing a short or garbled row."""
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if len(fields) != columns:
            raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        for field in fields[1:]:
            if field not in ("-", "same"):
                try:
                    int(field, 16)
                except ValueError:
                    raise measure.MeasureError(f"{path}:{number}: not a hexadecimal number: {field}") from None
        rows.append(fields)
    if not rows:
        raise measure.MeasureError(f"{path} holds no case")
    return rows


def deck_frequency(oscillator, band, vtune):
    """Oscillator frequency as vco_phase computes it from the fitted cubic, extended linearly past the window."""
    f0, k1, k2, k3 = oscillator["bands"][band]
    low, high = fit.WINDOW
    x = min(max(vtune, low), high) - fit.MIDDLE
    slope = k1 + x * (2 * k2 + 3 * k3 * x)
    return f0 + x * (k1 + x * (k2 + x * k3)) + slope * (vtune - fit.MIDDLE - x)


def scaled_gain(oscillator, factor):
    """The oscillator with every band's tuning gain scaled and its frequencies at 0.57 V kept."""
    bands = {band: [f0, factor * k1, factor * k2, factor * k3]
             for band, (f0, k1, k2, k3) in oscillator["bands"].items()}
    return {"bands": bands, "cin": oscillator["cin"]}


def scaled_frequency(oscillator, factor):
    """The oscillator with every band's frequency scaled and its tuning gain kept."""
    bands = {band: [factor * f0, k1, k2, k3] for band, (f0, k1, k2, k3) in oscillator["bands"].items()}
    return {"bands": bands, "cin": oscillator["cin"]}


def pump_code(delta, high_side):
    """Pump code that band_search.sv steps to for a gain count delta."""
    limit = GAIN_HIGH_SIDE if high_side else GAIN_LOW_SIDE
    if delta <= 0:
        return 1
    code, total = 1, 15 * delta
    while total <= limit and code != 15:
        code += 1
        total += 10 * delta
    return code


class Expectation:
    """Counts, band and pump code that calibration should give, from the fitted oscillator."""

    def __init__(self, oscillator, presets, word, depth=RESET_DEPTH):
        self.oscillator = oscillator
        self.low, self.middle, self.high = presets
        self.top = word * LSB
        self.centre = (word - depth / 2) * LSB
        self.rates = [deck_frequency(oscillator, band, self.middle) / (2 * REF_FREQUENCY) for band in range(8)]
        self.reference = (word >> SEARCH_SHIFT) - (depth >> SEARCH_SHIFT >> 1)

    def count(self, band, vtune, window):
        return window * deck_frequency(self.oscillator, band, vtune) / (2 * REF_FREQUENCY)

    def target(self, window):
        """The spread's centre over window, in 1/64 count, truncated as band_search.sv takes it."""
        return window * self.reference >> 8

    def readings(self, band, window):
        """Counts that band can read over window at 0.57 V: every integer within a count of the fit."""
        value = self.count(band, self.middle, window)
        if not np.isfinite(value):
            raise measure.MeasureError(f"band {band} has no finite frequency in the fit")
        return range(int(np.ceil(value - 1)), int(np.floor(value + 1)) + 1)

    def bands(self):
        """The band nearest the centre, and the next nearest too when the two are within a count."""
        gaps = {band: abs(self.rates[band] - self.centre) * FINAL_WINDOW for band in range(8)}
        order = sorted(gaps, key=gaps.get)
        return order[:1] + [band for band in order[1:2] if gaps[band] - gaps[order[0]] <= 1]

    def searches(self):
        """Every (chosen, other) pair that the search can end on, other None when band 7 is kept alone.

        Each count is followed at every integer it can read, and each decision is made on that
        count as band_search.sv makes it, so every branch that the hardware may take is kept.
        """
        short, final = self.target(SHORT_WINDOW), self.target(FINAL_WINDOW)
        pairs = set()
        for bit2 in {count * RESOLUTION <= short for count in self.readings(4, SHORT_WINDOW)}:
            trial = bit2 << 2 | 2
            for bit1 in {count * RESOLUTION <= short for count in self.readings(trial, SHORT_WINDOW)}:
                trial = bit2 << 2 | bit1 << 1 | 1
                for count in self.readings(trial, FINAL_WINDOW):
                    below = count * RESOLUTION <= final
                    if below and trial == 7:
                        pairs.add((7, None))
                    else:
                        self.walk(trial, count, trial + 1 if below else trial - 1, pairs)
        return pairs

    def walk(self, trial, trial_count, neighbour, pairs):
        """Add the pairs that DECIDE can end on from two finalists, walking on as it does."""
        for count in self.readings(neighbour, FINAL_WINDOW):
            pair, walk = decide(trial, trial_count, neighbour, count, self.target(FINAL_WINDOW))
            if pair is not None:
                pairs.add(pair)
            else:
                self.walk(*walk, pairs)

    def high_side(self, final_count):
        """Lock side that the search takes from the chosen band's count."""
        return final_count * RESOLUTION > self.target(FINAL_WINDOW)

    def counts(self, band, high):
        """Chosen count at 0.57 V, and the lock-side and far-side counts."""
        near, far = (self.high, self.low) if high else (self.low, self.high)
        return (self.count(band, self.middle, FINAL_WINDOW), self.count(band, near, GAIN_WINDOW),
                self.count(band, far, FAR_WINDOW))

    def codes(self, band, high):
        """Pump codes that the counts allow within their quantisation."""
        chosen, near, _ = self.counts(band, high)
        delta = 2 * chosen - near if high else near - 2 * chosen
        return sorted({pump_code(int(value), high) for value in
                       range(int(np.floor(delta - 3)), int(np.ceil(delta + 3)) + 1)})


def decide(trial, trial_count, neighbour, count, target):
    """DECIDE of band_search.sv on two finalists' counts, against a target in 1/64 count.

    Returns the (chosen, other) pair that the search ends on, or None and the (trial, trial count,
    neighbour) that it walks on to.
    """
    difference = count * RESOLUTION - target
    trial_difference = trial_count * RESOLUTION - target
    total = difference + trial_difference
    both_below = difference < -RESOLUTION and trial_difference < -RESOLUTION
    both_above = difference > RESOLUTION and trial_difference > RESOLUTION
    nearer_neighbour = total < 0 if trial_difference <= 0 else total > 0
    walk = ((both_below and trial_difference > 3 * difference and neighbour != 7)
            or (both_above and trial_difference < 3 * difference and neighbour != 0))
    if walk:
        return None, (neighbour, count, (neighbour + (1 if both_below else 7)) % 8)
    return ((neighbour, trial) if nearer_neighbour else (trial, neighbour)), None


class Bench:
    """The model of one corner, its fits and the checks of every case."""

    def __init__(self, corner):
        self.corner = corner
        built = model_bench.build(corner)
        progress("fitting the model's blocks once for every case")
        oscillators, blocks = model_bench.fits(corner, full=False)
        self.oscillator = oscillators[corner.temp]
        self.model = model_bench.Model(corner, built, oscillators, blocks)
        self.presets = [level * corner.vdd for level in blocks.pump["presets"][:3]]
        self.checks = Checks()
        self.cal_fail_flagged = 0
        progress(f"presets {' '.join(f'{level:.3f}' for level in self.presets)} V")

    def expectation(self, word, oscillator=None):
        return Expectation(oscillator or self.oscillator, self.presets, word)

    def prescaler(self, name, **defines):
        """Compile fmon_start.va with its defaults set, into the run folder."""
        folder = os.path.join(self.corner.folder, name)
        os.makedirs(folder, exist_ok=True)
        source = os.path.join(folder, "fmon_edge.va")
        target = os.path.join(folder, "fmon_edge.osdi")
        with open(PRESCALER) as handle:
            text = handle.read()

        # OpenVAF 23 takes -D but does not apply it, so the defaults go in front of the source
        with open(source, "w") as handle:
            handle.write("".join(f"`define {key} {value}\n" for key, value in defines.items()) + text)
        result = subprocess.run(["openvaf", source, "-o", target], stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0 or not os.path.isfile(target):
            raise spice.SimulationError(f"openvaf failed on {source}: {result.stdout.strip()[-300:]}")
        return target

    def simulate(self, name, program, word, oscillator=None, prescaler=None, monitor=None):
        """Run a program at a word, with the reference, prescaler and duty monitor the case asks for."""
        ratio = word * LSB
        stop = program.stop()
        with deck_changes(self.model, program.reference, prescaler, monitor):
            run = self.model.run(name, stop, program, ratio, oscillator or self.oscillator)
        return Result(run, program, ratio)

    # Checks shared by the cases

    def lock_checks(self, case, result, expectation, codes_read, until):
        """Lock, calibrated codes and counts, and the core clock over the last microsecond before until."""
        check = self.checks.check
        status = result.value(f"{codes_read}:status")
        check(case, "lock asserted", status & 0xF == STATE["LOCK"] and status & LOCK_BIT
              and result.output("lock", result.reference.sample(result.program.named[f"{codes_read}:status"])),
              f"status {status:#010x}")
        codes = result.value(f"{codes_read}:codes")
        search = result.value(f"{codes_read}:search")
        reach = result.value(f"{codes_read}:reach")
        band, icp = codes & 0x7, codes >> 4 & 0xF
        chosen, other = search & 0xFFF, search >> 16 & 0xFFF
        near, far, high = reach & 0xFFF, reach >> 16 & 0xFFF, bool(reach >> 31)
        bands = expectation.bands()
        check(case, "band nearest the spread's centre", band in bands and codes >> 8 & 0x7 == band,
              f"band {band} on the output {codes >> 8 & 0x7}, fit gives {' or '.join(map(str, bands))}")
        side = expectation.high_side(chosen)
        want = expectation.counts(band, side)
        rivals = sorted((rival for chosen_band, rival in expectation.searches() if chosen_band == band),
                        key=lambda rival: -1 if rival is None else rival)
        others = {rival: 0.0 if rival is None else expectation.count(rival, expectation.middle, FINAL_WINDOW)
                  for rival in rivals}
        check(case, "search counts match the fit", abs(chosen - want[0]) <= COUNT_TOLERANCE and any(
              abs(other - value) <= COUNT_TOLERANCE for value in others.values()),
              f"chosen {chosen} against {want[0]:.1f}, other {other} against " +
              (" or ".join(f"{value:.1f} (band {rival})" for rival, value in others.items()) or "no search path"))
        check(case, "reach counts match the fit",
              abs(near - want[1]) <= COUNT_TOLERANCE and abs(far - want[2]) <= COUNT_TOLERANCE and high == side,
              f"lock side {near} against {want[1]:.1f}, far side {far} against {want[2]:.1f}, "
              f"high side {int(high)} against {int(side)} from the chosen count")
        delta = 2 * chosen - near if high else near - 2 * chosen
        code = pump_code(delta, high)
        check(case, "pump code from its counts and the fit", icp == code and icp in expectation.codes(band, side)
              and codes >> 12 & 0xF == icp,
              f"code {icp} on the output {codes >> 12 & 0xF}, counts give {code}, fit gives "
              f"{' or '.join(map(str, expectation.codes(band, side)))}")
        last = result.reference.cycle_at(until)
        errors = result.errors(last - SPAN - cycles_of(1e-6), last)
        check(case, "core clock within 100 ppm over 64 periods", np.max(np.abs(errors)) <= PPM_LIMIT,
              f"worst {np.max(np.abs(errors)):.1f} ppm over the last microsecond before {until * 1e6:.2f} us")

    def reset_checks(self, case, result, state, cycle):
        """Reset asserted at cycle in state: every output at its reset value and the sequence started again."""
        check = self.checks.check
        before = result.value(f"{case}:before") & 0xF
        check(case, f"in {state} before the reset", before == STATE[state],
              f"state {model_bench.STATES.get(before, before)}")
        during = result.reference.sample(cycle + RESET_LENGTH // 2)
        wrong = {name: result.output(name, during) for name, value in RESET_OUTPUTS.items()
                 if result.output(name, during) != value}
        check(case, f"reset in {state} returns every output to its reset value", not wrong,
              ", ".join(f"{name} {value}" for name, value in wrong.items()))
        after = result.value(f"{case}:after") & 0xF
        enabled = result.output("en", result.reference.sample(cycle + RESET_LENGTH + 4))
        check(case, f"sequence starts again after the reset in {state}", after == STATE["BIAS"] and enabled,
              f"state {model_bench.STATES.get(after, after)}, en {enabled}")


@contextlib.contextmanager
def deck_changes(model, reference, prescaler, monitor=None):
    """Play the case's reference, prescaler and duty monitor in the model's loop deck for one run.

    Model.run writes the clock with model_bench.clock_lines, loads the compiled models of
    model.models and fills its deck with spice.fill, so each is swapped for the run and put back
    afterwards. A monitor's lines take the place of the deck's tie of the comparator output.
    """
    saved_clock, saved_models, saved_fill = model_bench.clock_lines, model.models, spice.fill
    model_bench.clock_lines = reference.clock_lines
    if prescaler is not None:
        model.models = [path for path in model.models if os.path.basename(path) != "fmon_edge.osdi"] + [prescaler]
    if monitor is not None:
        def fill(template, values):
            text = saved_fill(template, values)
            if template == "loop.sp":
                if text.count(COMPARATOR_TIE) != 1:
                    raise measure.MeasureError("the loop deck has no single tie of cmp_out to replace")
                text = text.replace(COMPARATOR_TIE, monitor)
            return text
        spice.fill = fill
    try:
        yield
    finally:
        model_bench.clock_lines, model.models, spice.fill = saved_clock, saved_models, saved_fill


def schedule_reset(program, case, cycle):
    """Read STATUS before a reset at cycle and after its release."""
    program.read(cycle - 2, STATUS, f"{case}:before")
    release = program.reset(cycle)
    program.read(release + 4, STATUS, f"{case}:after")
    return release


def schedule_codes(program, name, cycle):
    """Read STATUS and the calibration's registers from cycle on."""
    for offset, (address, key) in enumerate(((STATUS, "status"), (CODES, "codes"), (SEARCH_COUNT, "search"),
                                             (REACH_COUNT, "reach"), (IRQ_FLAGS, "flags"))):
        program.read(cycle + 2 * offset, address, f"{name}:{key}")


# Cases

LOCK_READ = 1400
LOCK_SPAN = 1700
SPREAD_START = 1500


def lock_program(label, events=()):
    """Program that locks from reset at a word and reads the calibration's results."""
    word = WORDS[label]
    name = "lock_" + label.replace(".", "p")
    program = Program(Reference(200e-6, events))
    if word != WORDS["13.33"]:
        program.write(program.release + 2, RATIO, word)
    schedule_codes(program, name, program.release + LOCK_READ)
    return name, word, program


def case_lock_12p94(bench):
    """Lock at 12.94 from reset, then a reset in LOCK."""
    name, word, program = lock_program("12.94")
    release = program.release
    reset = release + LOCK_READ + 40
    schedule_reset(program, "reset in LOCK", reset)
    program.poll(STATUS, release + 4, program.end)
    result = bench.simulate(name, program, word)
    case = "lock at 12.94"
    bench.lock_checks(case, result, bench.expectation(word), name, result.reference.edge(reset - 4))
    first = result.rises("lock", 0, result.reference.edge(reset - 1))
    drops = len(result.falls("lock", first[0], result.reference.edge(reset - 1))) if len(first) else -1
    bench.checks.check(case, "lock held to the reset", drops == 0,
                       f"{drops} drops" if drops >= 0 else "lock never rose")
    flags = result.value(f"{name}:flags")
    irq = result.output("irq", result.reference.sample(reset - 4))
    bench.checks.check(case, "no interrupt", flags & 0x7 == 0 and not irq, f"flags {flags:#x}, irq {irq}")
    bench.reset_checks("reset in LOCK", result, "LOCK", reset)


def case_lock_13p67(bench):
    """Lock at 13.67, then the reference stops, steps its phase and steps its frequency."""
    stop_at = RELEASE + LOCK_READ + 40
    phase_at = stop_at + 1000
    frequency_at = phase_at + 950
    events = [(stop_at, "stop", STOP_LENGTH), (phase_at, "shift", PHASE_STEP),
              (frequency_at, "frequency", REF_FREQUENCY * (1 + FREQUENCY_STEP))]
    name, word, program = lock_program("13.67", events)
    release = program.release

    # Read the flags once the loop has had time to lock again, then clear them
    disturbances = (("stop", stop_at + 1, 1000), ("phase step", phase_at + 1, 900),
                    ("frequency step", frequency_at + 1, 1100))
    for label, cycle, length in disturbances:
        program.read(cycle + length - 6, IRQ_FLAGS, f"{label}:flags")
        program.write(cycle + length - 4, IRQ_FLAGS, 0xF)
        program.read(cycle + length, IRQ_FLAGS, f"{label}:cleared")
    program.poll(STATUS, release + 4, program.end)
    result = bench.simulate(name, program, word)
    check = bench.checks.check
    case = "lock at 13.67"
    bench.lock_checks(case, result, bench.expectation(word), name, result.reference.edge(stop_at))
    flags = result.value(f"{name}:flags")
    irq = result.output("irq", result.reference.edge(stop_at))
    check(case, "no interrupt before the reference is disturbed", flags & 0x7 == 0 and not irq,
          f"flags {flags:#x}, irq {irq}")

    # Judge each disturbance: lock lost with its flag and irq, found again, and the flag cleared
    for label, cycle, length in disturbances:
        case = f"reference {label}"
        start = result.reference.edge(cycle - 1)
        read = cycle + length - 6
        end = result.reference.edge(read)
        drops = result.falls("lock", start, end)
        flags = result.value(f"{label}:flags")
        irq = result.output("irq", result.reference.sample(read))
        lost = f"first {(drops[0] - start) * 1e6:.2f} us after" if len(drops) else "none"
        check(case, "loss of lock with its flag and irq", len(drops) and flags & LOSS_OF_LOCK and irq,
              f"{len(drops)} drops, {lost}, flags {flags:#x}, irq {irq}")
        relocked = result.rises("lock", drops[-1], end) if len(drops) else []
        errors = result.errors(read - SPAN - 150, read)
        again = f"again {(relocked[-1] - start) * 1e6:.2f} us after" if len(relocked) else "not again"
        check(case, "lock found again within 100 ppm", len(relocked) and result.output("lock", end)
              and np.max(np.abs(errors)) <= PPM_LIMIT,
              f"lock {again}, worst {np.max(np.abs(errors)):.1f} ppm over the last microsecond")
        cleared = result.value(f"{label}:cleared")
        irq = result.output("irq", result.reference.sample(cycle + length + 1))
        check(case, "flags cleared by writing ones", cleared & 0x7 == 0 and not irq,
              f"flags {cleared:#x}, irq {irq}")


def case_lock_scaled(bench):
    """Lock at 13.33 from reset with every band's frequency scaled down, then the core clock stopped in LOCK."""
    word = WORDS["13.33"]
    ratio = word * LSB
    for scale in FREQUENCY_SCALES:
        name = f"lock_scaled_{scale * 1e4:.0f}"
        stopped = scale == FREQUENCY_SCALES[0]
        program = Program(Reference(200e-6))
        release = program.release
        schedule_codes(program, name, release + LOCK_READ)
        prescaler = None

        # Take a monitor reading in LOCK, stop the prescaler in the next window, and read that window too
        if stopped:
            monitor = release + LOCK_READ + 20
            window = 2 ** MONITOR_WINDOW
            first_read = monitor + window + 120
            stop_at = monitor + window + 300
            flags_read = stop_at + 100
            second_read = monitor + 2 * window + 120
            stop_count = round(ratio * stop_at, 1)
            program.write(monitor, MONITOR, MONITOR_WINDOW)
            program.read(first_read, STATUS, "running:status")
            program.read(first_read + 2, FREQ_ERROR, "running:ppm")
            program.read(flags_read, IRQ_FLAGS, "stopped:flags")
            program.read(flags_read + 2, STATUS, "stopped:status")
            program.read(second_read, STATUS, "stopped:monitor")
            program.read(second_read + 2, FREQ_ERROR, "stopped:ppm")
            prescaler = bench.prescaler(f"{name}_prescaler", STOP_FROM=f"{stop_count:.1f}")
        else:
            program.read(release + LOCK_SPAN, STATUS, f"{name}:end")
        program.poll(STATUS, release + 4, program.end)
        oscillator = scaled_frequency(bench.oscillator, scale)
        result = bench.simulate(name, program, word, oscillator=oscillator, prescaler=prescaler)
        check = bench.checks.check

        # Find the stop, which moves with the phase that the core clock gained during calibration
        end = release + LOCK_SPAN
        if stopped:
            freeze = result.time_at_count(stop_count, release, second_read)
            stop_cycle = result.reference.cycle_at(freeze)
            check("core clock stopped in LOCK", "prescaler stops between the monitor's readings",
                  first_read < stop_cycle < flags_read - DROP_LIMIT,
                  f"stopped in cycle {stop_cycle - release} after the release, readings in {first_read - release} "
                  f"and {second_read - release}")
            end = stop_cycle - 8

        # Lock from reset, held, and within 100 ppm inside the specification's time
        case = f"lock at 13.33 with every band at {scale:.4f}"
        bench.lock_checks(case, result, bench.expectation(word, oscillator), name, result.reference.edge(end))
        start = result.reference.edge(release)
        rises = result.rises("lock", start, result.reference.edge(end))
        drops = result.falls("lock", rises[0], result.reference.edge(end)) if len(rises) else []
        check(case, "lock held once asserted", len(rises) and not len(drops), f"{len(rises)} rises, {len(drops)} drops")
        settle = result.settle(release, end)
        asserted = f"lock asserted {(rises[0] - start) * 1e6:.3f} us" if len(rises) else "lock never asserted"
        within = (f"within 100 ppm from {settle * 1e6:.3f} us, {(LOCK_LIMIT - settle) * 1e6:.3f} us inside "
                  f"{LOCK_LIMIT * 1e6:.0f} us" if settle is not None else
                  f"not within 100 ppm by {(result.reference.edge(end) - start) * 1e6:.3f} us")
        check(case, f"within 100 ppm in {LOCK_LIMIT * 1e6:.0f} us from reset",
              settle is not None and settle <= LOCK_LIMIT, f"{asserted} after the release, {within}")
        flags = result.value(f"{name}:flags")
        check(case, "no interrupt", flags & 0x7 == 0 and not result.output("irq", result.reference.edge(end)),
              f"flags {flags:#x}")
        if not stopped:
            continue

        # Judge the stop: lock dropped at once with its flags, and the window it falls in marked invalid
        case = "core clock stopped in LOCK"
        falls = result.falls("lock", freeze, result.reference.edge(flags_read))
        status = result.value("stopped:status")
        low = not status & LOCK_BIT and not result.output("lock", result.reference.sample(flags_read))
        if len(falls):
            drop = (falls[0] - freeze) / REF_PERIOD
            progress(f"{case}: lock drops {drop:.1f} reference cycles after the prescaler stops")
            check(case, f"lock drops within {DROP_LIMIT} reference cycles", drop <= DROP_LIMIT and low,
                  f"{drop:.1f} cycles after the stop, status {status:#010x}")
        else:
            check(case, f"lock drops within {DROP_LIMIT} reference cycles", False, f"no drop, status {status:#010x}")
        flags = result.value("stopped:flags")
        irq = result.output("irq", result.reference.sample(flags_read))
        raised = LOSS_OF_LOCK | NON_JOHNSON
        check(case, "loss-of-lock and non-Johnson flags with irq", flags & raised == raised and irq,
              f"flags {flags:#x}, irq {irq}")
        status, reading = result.value("running:status"), signed_word(result.value("running:ppm"))
        check(case, "monitor reads 0 ppm before the stop",
              status & VALID_BIT and abs(reading) <= MONITOR_TOLERANCE_PPM,
              f"{reading:+d} ppm, valid {int(bool(status & VALID_BIT))}")
        status, reading = result.value("stopped:monitor"), result.value("stopped:ppm")
        check(case, "the window with the stop reads invalid", not status & VALID_BIT and reading == INVALID_READING,
              f"valid {int(bool(status & VALID_BIT))}, FREQ_ERROR {reading:#010x}")


def case_search_stopped(bench):
    """Prescaler stopped from reset, so that the band search counts its first window four times and gives up."""
    program = Program(Reference(200e-6))
    release = program.release
    fault_read = 500
    schedule_codes(program, "search stopped", release + fault_read)
    program.poll(STATUS, release + 4, program.end, step=2)
    prescaler = bench.prescaler("search_stopped_prescaler", STOP_FROM="0.0")
    result = bench.simulate("search_stopped", program, WORDS["13.33"], prescaler=prescaler)
    check = bench.checks.check
    case = "prescaler stopped from reset"
    status = result.value("search stopped:status")
    time = result.reference.sample(program.named["search stopped:status"])
    check(case, "ends in cal_err", status & 0xF == STATE["FAULT"] and status & CAL_ERR_BIT
          and result.output("cal_err", time), f"status {status:#010x}")
    check(case, "cause is the prescaler", status >> 16 & 0x3F == CAUSE_PRESCALER >> 16,
          f"cause {status >> 16 & 0x3F:#04x}")
    flags = result.value("search stopped:flags")
    irq = result.output("irq", time)
    raised = CAL_ERR_FLAG | NON_JOHNSON
    check(case, "cal_err and non-Johnson flags with irq", flags & raised == raised and irq,
          f"flags {flags:#x}, irq {irq}")
    check(case, "no lock", not len(result.rises("lock", 0, time)) and not status & LOCK_BIT, f"status {status:#x}")

    # Time CAL: the start, the first window and three recounts, each with its FINISH, then CODE and the sequencer
    cycles = 1 + (BAND_SETTLE + SHORT_WINDOW + 1) + 3 * (1 + SHORT_WINDOW + 1) + 2
    polls = result.reads(STATUS, release, release + fault_read)
    calibrating = [cycle for cycle, value in polls if value & 0xF == STATE["CAL"]]
    faults = [cycle for cycle, value in polls if value & 0xF == STATE["FAULT"]]
    if calibrating and faults:
        low, high = calibrating[-1] - calibrating[0], faults[0] - calibrating[0] + 2
        check(case, f"search gives up after {cycles} cycles in CAL", low < cycles < high,
              f"CAL read from cycle {calibrating[0] - release} to {calibrating[-1] - release} after the release, "
              f"FAULT from {faults[0] - release}")
    else:
        check(case, f"search gives up after {cycles} cycles in CAL", False,
              f"{len(calibrating)} reads in CAL, {len(faults)} in FAULT")


def case_spread(bench):
    """Lock at 13.33, spread for a period, turn it off mid-ramp and at the bottom, then reset in SPREAD."""
    name, word, program = lock_program("13.33")
    release = program.release
    start = release + SPREAD_START

    # The triangle falls from about 28 cycles after the write, once its step has been divided out
    fall = 28
    hold = 380
    middle_off = start + fall + 2 * HALF_PERIOD + HALF_PERIOD // 2
    second = middle_off + HALF_PERIOD // 2 + hold + 10
    bottom_off = second + fall + HALF_PERIOD
    third = bottom_off + HALF_PERIOD + hold + 10
    program.write(start, CONTROL, SPREAD_CONTROL)
    program.read(start + 40, STATUS, "spread:status")
    program.write(middle_off, CONTROL, RUN_CONTROL)
    program.read(middle_off + HALF_PERIOD // 2 + hold, STATUS, "mid-ramp:status")
    program.write(second, CONTROL, SPREAD_CONTROL)
    program.write(bottom_off, CONTROL, RUN_CONTROL)
    program.read(bottom_off + HALF_PERIOD + hold, STATUS, "bottom:status")
    program.write(third, CONTROL, SPREAD_CONTROL)
    program.read(third + 96, IRQ_FLAGS, "spread:flags")
    reset = third + 104
    schedule_reset(program, "reset in SPREAD", reset)
    program.poll(STATUS, release + 4, program.end)
    result = bench.simulate(name, program, word)
    bench.lock_checks("lock at 13.33", result, bench.expectation(word), name, result.reference.edge(start))

    # Spreading starts and holds lock over the whole run
    case = "spreading"
    check = bench.checks.check
    status = result.value("spread:status")
    check(case, "enters SPREAD", status & 0xF == STATE["SPREAD"] and status & SPREADING_BIT, f"status {status:#x}")
    first = result.rises("lock", 0, result.reference.edge(start))
    drops = result.falls("lock", first[0], result.reference.edge(reset - 1)) if len(first) else []
    flags = result.value("spread:flags")
    check(case, "lock held through every spread and return", len(first) and not len(drops)
          and not flags & LOSS_OF_LOCK, f"{len(drops)} drops, flags {flags:#x}")
    errors = result.errors(start, middle_off)
    check(case, "depth 0.5 % down", abs(np.min(errors) + 5000) <= 250 and np.max(errors) <= PPM_LIMIT,
          f"{np.min(errors):.0f} to {np.max(errors):+.0f} ppm over the first period and a quarter")

    # Each turn-off reverses at once and comes back to the word, then holds it
    for label, off, back, want in (("mid-ramp", middle_off, HALF_PERIOD // 2, -2500),
                                   ("bottom", bottom_off, HALF_PERIOD, -5000)):
        case = f"spreading off at the {label}"
        around = result.errors(off + 2 - SPAN // 2, off + 2 + SPAN // 2)[0]
        check(case, f"turned off at the {label}", abs(around - want) <= 500, f"{around:.0f} ppm at the write")
        after = result.errors(off + 2, off + back + 300)
        check(case, "ramp turns round at once", np.min(after) >= around - 150,
              f"lowest {np.min(after):.0f} ppm after the write")

        # The state must stay SPREAD, with its bit, until the ramp is home, and leave it with the clock on the word
        polls = result.reads(STATUS, off + 2, off + back + hold)
        leaving = [(cycle, value) for cycle, value in polls
                   if value & 0xF != STATE["SPREAD"] or not value & SPREADING_BIT]
        if leaving:
            leave, value = leaving[0]
            error = result.errors(leave - SPAN // 2, leave + SPAN // 2)[0]
            check(case, "SPREAD and its bit kept until the ramp is home",
                  value & 0xF == STATE["LOCK"] and not value & SPREADING_BIT and abs(error) <= PPM_LIMIT,
                  f"status {value:#x} from {leave - off} cycles after the write against a nominal return of {back}, "
                  f"{error:+.1f} ppm there")
        else:
            check(case, "SPREAD and its bit kept until the ramp is home", False,
                  f"still SPREAD {back + hold} cycles after the write")
        held = result.errors(off + back + 100, off + back + hold)
        status = result.value(f"{label}:status")
        check(case, "back at the programmed word and held", np.max(np.abs(held)) <= PPM_LIMIT
              and status & 0xF == STATE["LOCK"] and not status & SPREADING_BIT,
              f"worst {np.max(np.abs(held)):.1f} ppm over {(hold - 100) * REF_PERIOD * 1e6:.2f} us, "
              f"status {status:#x}")
    bench.reset_checks("reset in SPREAD", result, "SPREAD", reset)


def case_out_of_reach(bench):
    """Half the oscillator's gain and targets above band 7's reach, each ending in cal_err."""
    oscillator = scaled_gain(bench.oscillator, GAIN_FACTOR)
    low = bench.presets[0]
    reach = deck_frequency(oscillator, 7, low) / (2 * REF_FREQUENCY)
    words = [int(round(reach * (1 + margin) / LSB)) for margin in OUT_OF_REACH]
    progress(f"band 7 reaches ratio {reach:.4f} at {low:.3f} V with half the gain; words "
             f"{' '.join(f'{word:#010x}' for word in words)}")
    program = Program(Reference(200e-6))
    release = program.release
    fault_read = 800
    program.write(release + 2, RATIO, words[0])
    schedule_codes(program, "reach0", release + fault_read)
    reset = release + fault_read + 12
    second = schedule_reset(program, "reset in FAULT", reset)
    program.write(second + 2, RATIO, words[1])
    schedule_codes(program, "reach1", second + fault_read)
    program.poll(STATUS, release + 4, program.end)
    result = bench.simulate("out_of_reach", program, words[0], oscillator=oscillator)
    check = bench.checks.check
    for index, margin in enumerate(OUT_OF_REACH):
        case = f"target {100 * margin:.1f} % above band 7's reach"
        start = result.reference.edge(release if index == 0 else second)
        read = program.named[f"reach{index}:status"]
        status = result.value(f"reach{index}:status")
        flags = result.value(f"reach{index}:flags")
        time = result.reference.sample(read)
        ended = check(case, "ends in cal_err", status & 0xF == STATE["FAULT"] and status & CAL_ERR_BIT
                      and result.output("cal_err", time), f"status {status:#010x}")
        check(case, "cause is the reach above", status >> 16 & 0x3F == CAUSE_ABOVE_REACH >> 16,
              f"cause {status >> 16 & 0x3F:#04x}")
        irq = result.output("irq", time)
        interrupt = check(case, "interrupt", flags & CAL_ERR_FLAG and irq, f"flags {flags:#x}, irq {irq}")
        rises = result.rises("lock", start, time)
        unlocked = check(case, "no lock", len(rises) == 0 and not status & LOCK_BIT, f"{len(rises)} lock rises")
        check(case, "hold kept in FAULT", result.output("hold", time), "")
        search = result.value(f"reach{index}:search")
        counted = result.value(f"reach{index}:reach")
        chosen = FINAL_WINDOW * bench.expectation(words[index], oscillator).rates[7]
        near = GAIN_WINDOW * reach
        check(case, "band 7 searched and counted at half the gain",
              abs((search & 0xFFF) - chosen) <= COUNT_TOLERANCE and search >> 16 == 0
              and abs((counted & 0xFFF) - near) <= COUNT_TOLERANCE and not counted >> 31,
              f"chosen {search & 0xFFF} against {chosen:.1f}, other {search >> 16}, lock side "
              f"{counted & 0xFFF} against {near:.1f}")
        if index == 0:
            bench.cal_fail_flagged = int(ended and interrupt and unlocked)
    bench.reset_checks("reset in FAULT", result, "FAULT", reset)


def case_prescaler(bench):
    """Prescaler started at 1011, then calibration and lock; the monitor in lock and with the prescaler 1/13 fast."""
    word = WORDS["13.33"]
    ratio = word * LSB
    release = RELEASE
    monitor_first = release + LOCK_READ + 10
    fast_at = monitor_first + 2 ** MONITOR_WINDOW + 160
    monitor_second = fast_at + 200

    # The prescaler's clock starts in VCO, as mon_p does once the oscillator runs, and counts in core cycles
    prescaler = bench.prescaler("prescaler_start", START=11, RUN_FROM=f"{ratio * (release + 60):.1f}",
                                FAST_FROM=f"{ratio * fast_at:.1f}", SPEED=f"{14 / 13:.12f}")
    program = Program(Reference(200e-6))
    schedule_codes(program, "prescaler", release + LOCK_READ)
    for label, cycle in (("lock", monitor_first), ("fast", monitor_second)):
        program.write(cycle, MONITOR, MONITOR_WINDOW)
        done = cycle + 2 ** MONITOR_WINDOW + 120
        program.read(done, STATUS, f"{label}:status")
        program.read(done + 2, FREQ_ERROR, f"{label}:ppm")
        program.read(done + 4, IRQ_FLAGS, f"{label}:flags")
    program.poll(STATUS, release + 4, program.end)
    result = bench.simulate("prescaler", program, word, prescaler=prescaler)
    check = bench.checks.check
    case = "prescaler started at 1011"
    bench.lock_checks(case, result, bench.expectation(word), "prescaler", result.reference.edge(monitor_first))
    flags = result.value("prescaler:flags")
    check(case, "no non-Johnson flag or loss of lock", flags & (NON_JOHNSON | LOSS_OF_LOCK) == 0, f"flags {flags:#x}")
    for label, want in (("lock", 0.0), ("fast", 1e6 / 13)):
        case = "monitor in lock" if label == "lock" else "monitor with the prescaler 1/13 fast"
        status = result.value(f"{label}:status")
        reading = signed_word(result.value(f"{label}:ppm"))
        valid = int(bool(status & VALID_BIT))
        check(case, f"reads {want:+.0f} ppm", valid and abs(reading - want) <= MONITOR_TOLERANCE_PPM,
              f"{reading:+d} ppm, valid {valid}")
    time = result.reference.sample(program.named["fast:flags"])
    drops = result.falls("lock", result.reference.edge(fast_at - 100), time)
    flags = result.value("fast:flags")
    check(case, "loss of lock with its flag", len(drops) and flags & LOSS_OF_LOCK and not result.output("lock", time),
          f"{len(drops)} drops, flags {flags:#x}")


def duty_tap(code):
    """String tap of a code, as a fraction of the supply."""
    return 0.40 + 0.20 * code / 63


def duty_code(level):
    """Code that one search ends on: the largest tap below level, or 0 below the first tap."""
    return max([code for code in range(64) if duty_tap(code) < level], default=0)


def duty_levels(percent, chain=0.0, offset=0.0):
    """Levels that the comparator sees in the searches (pol, swap) = 00, 01, 11, 10, as fractions of vdd."""
    duty = percent / 100
    return [((1 - duty) if pol else duty) + (chain + (-offset if swap else offset)) * DUTY_STEP
            for pol, swap in ((0, 0), (0, 1), (1, 1), (1, 0))]


def duty_difference(percent, chain=0.0, offset=0.0):
    """(c00 + c01) - (c11 + c10) of a phase, chain error and offset in string steps."""
    codes = [duty_code(level) for level in duty_levels(percent, chain, offset)]
    return codes[0] + codes[1] - codes[2] - codes[3]


def duty_reading(difference):
    """Duty cycle in percent that a phase's difference reads."""
    return 50 + 5 * difference / 63


def duty_in_range(percent, chain=0.0, offset=0.0):
    """Every level of a phase lies where its code tells it from its neighbours, so the reading holds."""
    return all(duty_tap(0) < level <= duty_tap(63) + DUTY_STEP for level in duty_levels(percent, chain, offset))


def duty_clear(percent, chain=0.0, offset=0.0):
    """Every level of a phase inside the string's range lies at least DUTY_CLEARANCE steps from a tap."""
    for level in duty_levels(percent, chain, offset):
        if duty_tap(0) - DUTY_STEP < level < duty_tap(63) + DUTY_STEP:
            steps = (level - duty_tap(0)) / DUTY_STEP
            if abs(steps - round(steps)) < DUTY_CLEARANCE:
                return False
    return True


def duty_cycles(control):
    """Cycles that a reading keeps busy with the waits of a DUTY_CONTROL word."""
    step_bits, settle_step = control >> 1 & 0x7, control >> 4 & 0xF
    settle_phase, settle_swap, settle_pol = control >> 8 & 0xFF, control >> 16 & 0xF, control >> 24 & 0xFF
    return (192 + 2 * settle_phase + 2 * settle_pol + 4 * settle_swap
            + 8 * max(0, 5 - step_bits) * settle_step)


def duty_signed(value):
    """An 8-bit field read as two's complement."""
    return value - 256 if value & 0x80 else value


def pwl(points):
    """PWL text of a level stepped at each (time, value), held in between."""
    rows, level = [], points[0][1]
    for time, value in points:
        rows.append(f"{time:.9e} {level}")
        rows.append(f"{time + 100e-12:.9e} {value}")
        level = value
    return " ".join(rows)


def monitor_lines(bench, changes):
    """Deck lines of the behavioural monitor, each change (time, p %, n %, chain steps, offset steps) stepped in."""
    step = 0.2 * bench.corner.vdd / 63
    levels_p = [(time, p / 100) for time, p, _, _, _ in changes]
    levels_n = [(time, n / 100) for time, _, n, _, _ in changes]
    chains = [(time, f"{chain * DUTY_STEP:.6e}") for time, _, _, chain, _ in changes]
    offsets = [(time, f"{offset * step:.6e}") for time, _, _, _, offset in changes]
    return (f'.include "{MONITOR_MODEL}"\n'
            f"vduty_p duty_level_p 0 PWL(0 {levels_p[0][1]} {pwl(levels_p)})\n"
            f"vduty_n duty_level_n 0 PWL(0 {levels_n[0][1]} {pwl(levels_n)})\n"
            f"vduty_chain duty_chain 0 PWL(0 {chains[0][1]} {pwl(chains)})\n"
            f"vduty_offset duty_offset 0 PWL(0 {offsets[0][1]} {pwl(offsets)})\n"
            "xmonitor vdd vss mon_sel mon_pol mon_swap mon_code5 mon_code4 mon_code3 mon_code2 mon_code1\n"
            "+ mon_code0 cmp_clk cmp_out duty_level_p duty_level_n duty_chain duty_offset duty_monitor\n")


def case_duty_monitor(bench):
    """Chopped duty readings of both phases from the behavioural monitor, with chain errors, offsets and clipping."""
    for percent_p, percent_n, chain, offset, _ in DUTY_LEVELS:
        if not (duty_clear(percent_p, chain, offset) and duty_clear(percent_n, chain, offset)):
            raise measure.MeasureError(f"duty levels {percent_p} and {percent_n} % with chain {chain} and offset "
                                       f"{offset} steps lie too near a tap for exact codes")
    program = Program(Reference(200e-6))
    release = program.release
    program.write(release + 2, CONTROL, OFF_CONTROL)
    reference = program.reference
    changes = []
    cycle = release + 6
    for index, (percent_p, percent_n, chain, offset, control) in enumerate(DUTY_LEVELS):
        changes.append((reference.edge(cycle), percent_p, percent_n, chain, offset))
        program.write(cycle, DUTY_CONTROL, control)
        if index == 0:
            program.read(cycle + 30, DUTY_RESULT, "duty:busy")
            program.read(cycle + 32, DUTY_CONTROL, "duty:control")

        # Busy from the second cycle after the write's access through the reading's length
        cycles = duty_cycles(control)
        last = cycle + 1 + cycles
        if index % 2 == 0:
            program.read(last, DUTY_RESULT, f"duty{index}:edge")
            program.read(last + 2, DUTY_RESULT, f"duty{index}")
        else:
            program.read(last - 1, DUTY_RESULT, f"duty{index}:edge")
            program.read(last + 1, DUTY_RESULT, f"duty{index}")
        cycle = last + DUTY_GAP
    result = bench.simulate("duty_monitor", program, WORDS["13.33"], monitor=monitor_lines(bench, changes))
    check = bench.checks.check
    case = "duty monitor"
    busy, control = result.value("duty:busy"), result.value("duty:control")
    check(case, "busy and not valid during a reading, start reads zero",
          busy & DUTY_BUSY and not busy & DUTY_VALID and control == DUTY_SETTLE,
          f"result {busy:#010x}, control {control:#010x}")
    for index, (percent_p, percent_n, chain, offset, control) in enumerate(DUTY_LEVELS):
        value, edge = result.value(f"duty{index}"), result.value(f"duty{index}:edge")
        cycles = duty_cycles(control)
        finished = value & DUTY_VALID and not value & DUTY_BUSY
        label = f"p {percent_p:.1f} % and n {percent_n:.1f} %, chain {chain:+.1f} and offset {offset:+.1f} steps"
        if index % 2 == 0:
            check(case, f"{label}: busy for at least {cycles} cycles", edge & DUTY_BUSY and not edge & DUTY_VALID,
                  f"result {edge:#010x} in the reading's last cycle")
        else:
            check(case, f"{label}: done within {cycles} cycles", finished, f"result {value:#010x} in the cycle after")
        differences = (duty_signed(value & 0xFF), duty_signed(value >> 8 & 0xFF))
        wants = (duty_difference(percent_p, chain, offset), duty_difference(percent_n, chain, offset))
        readings = [duty_reading(difference) for difference in differences]
        detail = (f"differences {differences[0]:+d} {differences[1]:+d} against {wants[0]:+d} {wants[1]:+d}, "
                  f"reads {readings[0]:.2f} % and {readings[1]:.2f} %, result {value:#010x}")
        if all(duty_in_range(percent, chain, offset) for percent in (percent_p, percent_n)):
            near = all(abs(reading - percent) <= DUTY_RESOLUTION + 1e-9
                       for reading, percent in zip(readings, (percent_p, percent_n)))
            check(case, f"{label}: read within {DUTY_RESOLUTION:.2f} points", finished and near
                  and differences == wants, detail)
        else:
            ends = tuple(-126 if percent < 50 else 126 for percent in (percent_p, percent_n))
            check(case, f"{label}: clip to {ends[0]:+d} and {ends[1]:+d}", finished and differences == ends == wants,
                  detail)


def case_registers_and_resets(bench):
    """Registers written and read in OFF, then a reset in OFF, BIAS, VCO, CAL, SETTLE and CLOSE."""
    writes = read_table("registers.txt", 4)
    resets = read_table("reset_values.txt", 4)
    program = Program(Reference(200e-6))
    release = program.release
    program.write(release + 2, CONTROL, OFF_CONTROL)

    # Write and read every register while the sequencer is off
    cycle = release + 6
    for index, (register, address, write, read) in enumerate(writes):
        address = int(address, 16)
        if read == "same":
            program.read(cycle, address, f"register{index}:before")
            cycle += 2
        if write != "-":
            program.write(cycle, address, int(write, 16))
            cycle += 2
        program.read(cycle, address, f"register{index}:after")
        cycle += 2

    # Reset in OFF, then read every register's reset value
    off_reset = cycle + 4
    restart = schedule_reset(program, "reset in OFF", off_reset)
    cycle = restart + 6
    for index, (register, address, value, mask) in enumerate(resets):
        program.read(cycle, int(address, 16), f"reset{index}")
        cycle += 2

    # Reset in each later state, timed from the release before it
    points = []
    for state, offset in (("VCO", 90), ("BIAS", 12), ("CAL", 440), ("SETTLE", 790), ("CLOSE", 960)):
        points.append((state, restart + offset))
        restart = schedule_reset(program, f"reset in {state}", restart + offset)
    program.read(restart + 90, STATUS, "restart:vco")
    program.poll(STATUS, release + 4, program.end)
    result = bench.simulate("registers_resets", program, WORDS["13.33"])
    check = bench.checks.check
    for index, (register, address, write, read) in enumerate(writes):
        value = result.value(f"register{index}:after")
        want = result.value(f"register{index}:before") if read == "same" else int(read, 16)
        action = "read back" if write == "-" else f"after writing {write}"
        check("registers", f"{register} {action}", value == want, f"reads {value:#010x}, wants {want:#010x}")
    bench.reset_checks("reset in OFF", result, "OFF", off_reset)
    for index, (register, address, value, mask) in enumerate(resets):
        read, mask = result.value(f"reset{index}"), int(mask, 16)
        check("reset values", f"{register} reads its reset value", read & mask == int(value, 16) & mask,
              f"reads {read:#010x}, wants {int(value, 16):#010x} under {mask:#010x}")
    for state, cycle in points:
        bench.reset_checks(f"reset in {state}", result, state, cycle)
    vco = result.value("restart:vco") & 0xF
    check("reset in CLOSE", "sequence reaches VCO after the last reset", vco == STATE["VCO"],
          f"state {model_bench.STATES.get(vco, vco)}")


CASE_ORDER = (case_registers_and_resets, case_out_of_reach, case_lock_12p94, case_lock_13p67, case_prescaler,
              case_lock_scaled, case_search_stopped, case_spread, case_duty_monitor)


def main():
    corner = spice.Corner()
    progress(f"logic bench at {corner.name}, {corner.vdd} V, {corner.temp} C")
    bench = Bench(corner)
    for case in CASE_ORDER:
        progress(f"case: {case.__doc__}")
        case(bench)
    misses = bench.checks.misses()
    for name, detail in misses:
        progress(f"miss: {name}" + (f" ({detail})" if detail else ""))
    print("logic: figures below from sscg_logic co-simulated in the model (fitted oscillator, detector, pump, "
          "bias and dividers, lpf3 cell)")
    print(f"failures = {len(misses)}")
    print(f"checks = {len(bench.checks.results)}")
    print(f"cal_fail_flagged = {bench.cal_fail_flagged}")
    print(f"loop_cpu_s = {bench.model.cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"logic: failed: {error}", file=sys.stderr)
        sys.exit(1)
