"""Model bench"""

import glob
import os
import shutil
import subprocess
import sys

# Keep NumPy's BLAS on one thread, because its idle threads spin through a long record's products and book
# several times their work as the bench's CPU time
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fit  # noqa: E402
import fitstore  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import quantisation  # noqa: E402
import spice  # noqa: E402

REF_FREQUENCY = 150e6
REF_PERIOD = 1 / REF_FREQUENCY
FIRST_EDGE = 5e-9
RELEASE_CYCLE = 8
WORD_BITS = 24

# Settling and lock time average over 64 reference periods, which covers the modulator's
# pattern at every ratio from 12.94 to 13.67.
SPAN = 64
PPM_LIMIT = 100.0

# Registers and fields of the logic
CONTROL, RATIO, STATUS = 0x00, 0x04, 0x10
ENABLE, SPREAD, MANUAL, DITHER, QNC = 1, 4, 8, 16, 32
STATES = {0: "off", 1: "bias", 2: "vco", 3: "cal", 4: "settle", 5: "close", 6: "lock", 7: "spread", 8: "fault"}
PUMP_UNIT = 12.5e-6
KVCO_PLAN = 500e6
SPREAD_DEPTH = 0.005
SPREAD_PERIOD = 2 * 2344 * REF_PERIOD

# Logic top that the build makes from the same sources
BUILT_LOGIC = os.path.join("build", "make", "cosim")

# Run lengths, in seconds after the reset's release
SPREAD_ON = 10.5e-6
SPREAD_TAIL = 2e-6
OFF_SETTLE = 3.5e-6
LOCK_STOP = 11e-6

# Lock-time row's limit; every lock run stays unspread for longer than this
LOCK_LIMIT = 10e-6
DRIFT_AT = 9.5e-6
DRIFT_RAMP = 10e-6
DRIFT_STOP = 23.5e-6
RATIOS = (12.94, 40 / 3, 13.67)

# Phase step: the reference moves over cycles 13 to 16, the logic is put in manual mode in cycle
# 18 and enters CLOSE in cycle 20, and the loop is released half a period after cycle 22 starts.
SHIFT_CYCLE = 13
SHIFT_CYCLES = 4
MANUAL_CYCLE = 18
HANDOVER_CYCLE = 22

# Step bench: the divider lags by 0.5 ns at the release, as in the loop bench, and the run steps
# at most 1 ns as the loop bench's own phase steps do. The response counts as settled once the
# phase error stays within 2 % of the step.
STEP_LAG = 0.5e-9
STEP_STOP = 2.8e-6
STEP_TMAX = 1e-9
STEP_BAND = 0.02

# Transistor step: the same phase step with the bias, detector, pump and cancelling DAC as transistors
# around the filter cell, and the fitted oscillator and dividers
STEP_CELLS = ("bias", "pfd", "cp", "qnc")

# The logic's outputs reach the blocks 100 ps after the clock, as a flop's clock to output.
LOGIC_DELAY = 100e-12
RELTOL = 1e-3
TMAX = 2e-9

# Every run forces a time point 80 ps ahead of each rising reference edge. The logic samples the
# prescaler with the value of the last analog time point, and without the point the run can step up
# to 2 ns across an edge, which leaves a sample 3-4 core-clock cycles old.
BREAKPOINT_LEAD = 80e-12
BREAKPOINT_SPACING = 1e-12


def progress(message):
    print(f"model: {message}", flush=True)


def word(ratio):
    """Register word of a ratio: 4 integer bits over a 24-bit fraction."""
    return int(round(ratio * (1 << WORD_BITS)))


def word_ratio(value):
    return value / (1 << WORD_BITS)


class Bus:
    """Reset and register-bus program of one run, played by a d_source aligned to the reference."""

    def __init__(self, release=RELEASE_CYCLE, shift=None):
        self.release = release
        self.shift = shift
        self.cycles = {}
        self.reads = []

    def _put(self, cycle, setup, access):
        for offset, value in ((0, setup), (1, access)):
            if cycle + offset in self.cycles:
                raise measure.MeasureError(f"two bus operations in reference cycle {cycle + offset}")
            self.cycles[cycle + offset] = value

    def write(self, cycle, address, data):
        """Write data at address, taken at the rising edge that starts cycle + 1."""
        self._put(cycle, (1, 0, 1, address, data), (1, 1, 1, address, data))

    def read(self, cycle, address):
        """Read address, whose value is on prdata from the rising edge that starts cycle."""
        self._put(cycle, (1, 0, 0, address, 0), (1, 1, 0, address, 0))
        self.reads.append(cycle)

    def poll(self, address, first, last):
        """Read address every two cycles, skipping cycles that another operation holds."""
        for cycle in range(first, last, 2):
            if cycle not in self.cycles and cycle + 1 not in self.cycles:
                self.read(cycle, address)

    def lines(self, stop_cycle):
        """d_source lines; each cycle's values change 1 ns after the falling edge before its rising edge."""
        def bits(rst, psel, penable, pwrite, address, data):
            values = [rst, psel, penable, pwrite] + [address >> bit & 1 for bit in range(5, -1, -1)]
            values += [data >> bit & 1 for bit in range(31, -1, -1)]
            return " ".join(f"{value}s" for value in values)

        idle = (0, 0, 0, 0, 0)
        rows = [f"0 {bits(0, *idle)}"]
        previous = None
        for cycle in range(1, stop_cycle):
            time = float(reference_time(cycle - 1, self.shift)) + 0.5 * REF_PERIOD + 1e-9
            rst = 1 if cycle >= self.release else 0
            value = (rst,) + self.cycles.get(cycle, idle)
            if value != previous:
                rows.append(f"{time:.9e} {bits(*value)}")
                previous = value
        return rows


def cycle_time(cycle):
    """Time of the rising reference edge that starts cycle."""
    return FIRST_EDGE + cycle * REF_PERIOD


def clock_lines(stop, shift=None):
    """Reference edges up to stop, moved by a shift (see reference_time)."""
    rows = ["0 0s"]
    cycle = 0
    while cycle_time(cycle) < stop + REF_PERIOD:
        time = reference_time(cycle, shift)
        rows.append(f"{time:.9e} 1s")
        rows.append(f"{time + REF_PERIOD / 2:.9e} 0s")
        cycle += 1
    return rows


def rising_edges(lines):
    """Rising edges of a d_source clock file's rows, each a time and a level."""
    edges, level, previous = [], None, None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or fields[1] not in ("0s", "1s"):
            raise measure.MeasureError(f"clock row {number} is not a time and a level: {line.strip()[:60]!r}")
        try:
            time = float(fields[0])
        except ValueError:
            raise measure.MeasureError(f"clock row {number} has no time: {line.strip()[:60]!r}") from None
        if not np.isfinite(time) or (previous is not None and time <= previous):
            raise measure.MeasureError(f"clock row {number} does not come after the row before it")
        if fields[1] == "1s" and level == "0s":
            edges.append(time)
        level, previous = fields[1], time
    return np.array(edges)


def breakpoints(edges, start, stop, lead=BREAKPOINT_LEAD):
    """Forced time points lead ahead of every rising reference edge after start, up to stop."""
    edges = np.asarray(edges, dtype=float)
    if not stop > start:
        raise measure.MeasureError(f"a run from {start:.6g} s to {stop:.6g} s has no length")
    if not lead > 0:
        raise measure.MeasureError(f"a lead of {lead:.3g} s places no point ahead of an edge")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("the reference edges are not a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the reference edges do not increase")
    inside = edges[(edges > start) & (edges <= stop)]
    if len(inside) == 0:
        raise measure.MeasureError(f"no reference edge from {start:.6g} s to {stop:.6g} s")
    if inside[0] - lead <= start:
        raise measure.MeasureError(f"the edge at {inside[0]:.6g} s leaves no room for a point ahead of it")
    return inside - lead


def drift_points(ramp, forced, spacing=BREAKPOINT_SPACING):
    """Corners of the drift input: the ramp's own, and one on the ramp at every forced time.

    A forced time within spacing of a ramp corner is left out, because that corner forces its own
    time point and the PWL source refuses times that do not increase.
    """
    times = np.array([time for time, _ in ramp], dtype=float)
    levels = np.array([level for _, level in ramp], dtype=float)
    forced = np.asarray(forced, dtype=float)
    if len(times) == 0 or not (np.all(np.isfinite(times)) and np.all(np.isfinite(levels))):
        raise measure.MeasureError("the drift ramp has no corners or a corner that is not finite")
    if np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the drift ramp's times do not increase")
    if forced.ndim != 1 or not np.all(np.isfinite(forced)) or np.any(np.diff(forced) <= 0):
        raise measure.MeasureError("the forced times are not increasing finite times")

    # Leave out forced times that sit on a ramp corner
    after = np.clip(np.searchsorted(times, forced), 0, len(times) - 1)
    before = np.clip(after - 1, 0, len(times) - 1)
    nearest = np.minimum(np.abs(forced - times[before]), np.abs(forced - times[after]))
    kept = forced[nearest > spacing]

    # Take each level from the ramp's own interpolation, so that the ramp is unchanged
    merged = np.concatenate((times, kept))
    values = np.concatenate((levels, np.interp(kept, times, levels)))
    order = np.argsort(merged, kind="stable")
    return list(zip(merged[order].tolist(), values[order].tolist()))


def pwl_text(points):
    """PWL pairs printed to 17 digits, which read back as the same numbers."""
    return " ".join(f"{time:.17g} {level:.17g}" for time, level in points)


def sample_ages(time, edges):
    """Age of the last time point before each edge, which is what the logic samples there."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges > time[0]) & (edges <= time[-1])]
    if len(edges) == 0:
        raise measure.MeasureError("no reference edge inside the run")
    return edges, edges - time[np.searchsorted(time, edges, side="left") - 1]


def reference_time(cycle, shift=None):
    """Time of the reference edge that starts cycle.

    A shift (first, delay, count) moves the edges by delay in count equal steps from cycle first on,
    so that no reference period changes by more than delay / count.
    """
    cycle = np.asarray(cycle)
    if shift is None:
        return cycle_time(cycle)
    first, delay, count = shift
    return cycle_time(cycle) + delay * np.clip((cycle - first + 1) / count, 0.0, 1.0)


def build(corner):
    """Compile the oscillator, divider and prescaler models and the logic into the run folder."""
    models = []
    for source in ("vco.va", os.path.join("behav", "mmd_edge.va"), os.path.join("behav", "fmon_edge.va")):
        target = os.path.join(corner.folder, os.path.basename(source).replace(".va", ".osdi"))
        result = subprocess.run(["openvaf", os.path.join(spice.ROOT, "model", source), "-o", target],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0 or not os.path.isfile(target):
            raise spice.SimulationError(f"openvaf failed on {source}: {result.stdout.strip()[-300:]}")
        models.append(target)
    library = os.path.join(corner.folder, "sscg_cosim.so")
    built = built_logic()
    if built:
        progress(f"taking the logic top from {os.path.relpath(built, spice.ROOT)}, newer than every source")
        shutil.copyfile(built, library)
    else:
        progress("building the logic top through Verilator")
        result = subprocess.run(["tclsh", os.path.join(spice.ROOT, "model", "cosim", "build.tcl"), corner.folder,
                                 "sscg_cosim"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0 or not os.path.isfile(library):
            raise spice.SimulationError(f"the logic did not build: {result.stdout.strip()[-400:]}")
    spice.write_spiceinit(corner.folder, models)
    return library, models


def built_logic(folder=BUILT_LOGIC):
    """The build's logic top, or None when it is missing or older than any file it is built from.

    A patch applied after the build, such as a fault's, leaves a source newer than the library, so
    the bench then builds its own.
    """
    library = os.path.join(spice.ROOT, folder, "sscg_cosim.so")
    if not os.path.isfile(library):
        return None
    sources = []
    for pattern in ("rtl/*", "model/*.sv", "model/cosim/*"):
        sources += [path for path in glob.glob(os.path.join(spice.ROOT, pattern)) if os.path.isfile(path)]
    if not sources or max(os.path.getmtime(path) for path in sources) >= os.path.getmtime(library):
        return None
    return library


def oscillator_parameters(fnom, cold, hot=None):
    """vco_phase parameters of fit A and, for the drift input, fit B."""
    hot = hot or cold
    text = f"fnom={fnom:.9e} vref={fit.MIDDLE} vmin={fit.WINDOW[0]} vmax={fit.WINDOW[1]} cin={cold['cin']:.4e}"
    for band in range(8):
        for names, source in (("f k1 k2 k3", cold), ("fd k1d k2d k3d", hot)):
            for name, value in zip(names.split(), source["bands"][band]):
                text += f" {name}_{band}={value:.9e}"
    return text


class Blocks:
    """Fitted detector, pump, cancelling DAC, bias and divider, each swappable for its cell, and the pump's
    currents in the filter's load."""

    def __init__(self, pump, detector, bias, divider, dac=None, load=None):
        self.pump = pump
        self.detector = detector
        self.bias = bias
        self.divider = divider
        self.dac = dac if dac is not None else {"gain": 1.0, "offset": 0.0}
        self.load = load if load is not None else {"up_scale": 1.0, "dn_scale": 1.0, "skew": 0.0}

    def dac_units(self, gain=1.0):
        """Cancelling DAC's current a step of the word for each pump-code bit, over its pulse: the pump's
        mean current of that bit over 64, times the DAC's fitted gain and the pump's scale."""
        scale = gain * self.dac["gain"] * 0.5 * (1 + self.detector["ratio"]) / 64
        return [scale * self.pump[f"dn{bit}"] for bit in range(4)]

    def divider_parameters(self, fnom):
        """Phase-domain divider's parameters, with the cancelling pulse four core periods long."""
        divider = self.divider
        return (f"fnom={fnom:.9e} delay={divider['delay']:.4e} high={divider['high']:.4e} "
                f"width={8 / fnom * divider['pulse_scale']:.6e} lag={divider['pulse_lag']:.4e}")

    def fragments(self, cells=(), gain=1.0):
        """Deck fragments of bias, detector, pump and cancelling DAC; cells names those taken as
        transistors (bias, pfd, cp, qnc), and the others are the fitted blocks."""
        dac = spice.fill("qnc_cell.sp", {}) if "qnc" in cells else self.dac_fragment(gain)
        return self.loop_fragments(cells, gain) + (dac,)

    def dac_fragment(self, gain=1.0):
        units = " ".join(f"unit{bit}={unit:.5e}" for bit, unit in enumerate(self.dac_units(gain)))
        return spice.fill("qnc_model.sp", {"parameters": f"{units} offset={self.dac['offset'] * gain:.4e}"})

    def loop_fragments(self, cells=(), gain=1.0):
        pump, detector = self.pump, self.detector
        if "bias" in cells:
            bias = spice.fill("bias_cell.sp", {})
        else:
            low, middle, high, _ = pump["presets"]
            bias = spice.fill("bias_model.sp", {"parameters": (
                f"vlow={low:.6f} vmid={middle:.6f} vhigh={high:.6f} tready={self.bias['tready']:.4e} "
                f"rout={pump['rout']:.1f}")})
        # Time the detector's down output with the skew that the pump's load fit found for the pair
        load = self.load
        if "pfd" in cells:
            front = spice.fill("detector_cell.sp", {"tedge": "50p", "div_edge": "40p", "div_rout": "500"})
        else:
            front = spice.fill("detector_model.sp", {"parameters": (
                f"tup={detector['tup']:.4e} tdn={detector['tdn'] + load['skew']:.4e} "
                f"treset={detector['treset']:.4e} tedge={detector['tedge']:.4e}")})
        if "cp" in cells:
            back = spice.fill("pump_cell.sp", {})
        else:
            currents = " ".join(f"dn{bit}={pump[f'dn{bit}']:.5e} up{bit}={pump[f'dn{bit}'] * detector['ratio']:.5e}"
                                for bit in range(4))
            back = spice.fill("pump_model.sp", {"parameters": (
                f"{currents} gain={gain:.5f} offset={pump['offset']:.4e} vsat_up={detector['vsat_up']:.4f} "
                f"vsat_dn={pump['vsat']:.4f} ron={pump['ron']:.1f} source={load['up_scale']:.4f} "
                f"sink={load['dn_scale']:.4f}")})
        return bias, front, back

    def icp(self, code):
        """Up and down currents of a pump code in the filter's load, A."""
        down = sum(self.pump[f"dn{bit}"] for bit in range(4) if code >> bit & 1)
        return down * self.detector["ratio"] * self.load["up_scale"], down * self.load["dn_scale"]

    def ratio(self):
        """Up to down ratio of the pump's currents in the filter's load."""
        return self.detector["ratio"] * self.load["up_scale"] / self.load["dn_scale"]

    def load_gain(self):
        """Mean of the pump's currents in the filter's load against the mean of its held currents."""
        ratio = self.detector["ratio"]
        return 0.5 * (self.load["dn_scale"] + ratio * self.load["up_scale"]) / (0.5 * (1 + ratio))

    def dac_gain(self):
        """Cancelling DAC's charge a step against the mean of the pump's currents in the filter's load, over 64."""
        return self.dac["gain"] / self.load_gain()


class Run:
    """Waveform and events of one loop run."""

    def __init__(self, folder, name, fnom, release, cpu):
        self.name = name
        self.fnom = fnom
        self.release = release
        self.cpu = cpu
        self.data = measure.read_wrdata(os.path.join(folder, name + ".txt"),
                                        ["v(phase)", "v(freq)", "v(vtune)", "v(cp_out)", "v(vset)"], repeats=True)
        self.events = measure.read_vcd(os.path.join(folder, name + ".vcd"))
        self.time = self.data["time"]
        self.shift = None

    def cycles(self, times):
        """Core-clock cycles at each time, (fnom t + phase) / 2, by Hermite interpolation of the phase."""
        phase = measure.hermite(self.time, self.data["v(phase)"], 1e9 * self.data["v(freq)"], times)
        return 0.5 * (self.fnom * np.asarray(times) + phase)

    def edges(self, start, stop):
        """Reference edges from start to stop, as the run's clock played them."""
        first = int(np.ceil((start - FIRST_EDGE) / REF_PERIOD))
        last = int(np.floor((stop - FIRST_EDGE) / REF_PERIOD))
        return reference_time(np.arange(first, last + 1), self.shift)

    def errors(self, target, start, stop, span=SPAN):
        """Window ends and errors in ppm of windows of span periods, stepped by one period."""
        edges = self.edges(start, stop)
        errors = measure.window_error_ppm(self.cycles(edges), edges, span, REF_PERIOD, target)
        return edges[span:], errors

    def status(self):
        """Poll times and STATUS values read back on prdata."""
        reads = self.polls
        values = measure.bus_at(self.events, "prdata", 32, reads)
        return reads, values


class Model:
    """The behavioural loop of one corner, with its fits."""

    def __init__(self, corner, built, oscillators, blocks):
        self.corner = corner
        self.library, self.models = built
        self.oscillators = oscillators
        self.blocks = blocks
        self.cpu = 0.0
        self.bias_state = None

    def run(self, name, stop, bus, ratio, cold, hot=None, drift=None, cells=(), gain=1.0, preset=None,
            phase=0.0, tmax=TMAX, reltol=RELTOL, start=None):
        """Run the loop for stop seconds after the reset's release and return its Run.

        cells names the blocks taken as transistors (bias, pfd, cp), gain scales the behavioural
        pump, preset starts the filter at a voltage, and phase is the oscillator's starting phase
        in oscillator cycles. start, a Start, holds the controls at preset codes until its
        handover, and the filter then starts at vset through hold instead of at preset.
        """
        release = cycle_time(bus.release)
        stop_time = release + stop
        fnom = 2 * ratio * REF_FREQUENCY
        with open(os.path.join(self.corner.folder, name + "_bus.txt"), "w") as handle:
            handle.write("\n".join(bus.lines(int((stop_time - FIRST_EDGE) / REF_PERIOD) + 2)) + "\n")
        shift = start.shift if start else None
        with open(os.path.join(self.corner.folder, name + "_clock.txt"), "w") as handle:
            lines = clock_lines(stop_time, shift) if shift else clock_lines(stop_time)
            handle.write("\n".join(lines) + "\n")

        # Move the oscillator from fit A to fit B along the drift input, with a corner on the ramp
        # ahead of every edge of the clock file as written
        ramp = [(0.0, 0.0)] + [(release + time, level) for time, level in (drift or [])]
        edges = rising_edges(lines)
        points = drift_points(ramp, breakpoints(edges, 0.0, stop_time))
        bias, front, back, dac = self.blocks.fragments(cells, gain)

        # Start the bias cell at its own operating point. At ff_cold the whole deck's operating point
        # failed every stepping method, and the transient fallback left the event sources undriven.
        if "bias" in cells:
            if self.bias_state is None:
                self.bias_state = fit.bias_state(self.corner)
            bias += "".join(f".ic v(xbias.{node})={value:.6g}\n" for node, value in sorted(self.bias_state.items()))

        # Start the filter discharged, as at power-up, unless a run presets it or holds it at vset
        preset = 0.0 if preset is None else preset
        preset_text = "" if start else f"v(vtune)={preset:.4f} v(cp_out)={preset:.4f}"
        controls = start.fragment() if start else spice.fill("controls_logic.sp", {})
        values = dict(
            header=self.corner.header, netlist=self.corner.netlist, behav=os.path.join(spice.ROOT, "model", "behav"),
            clock=name + "_clock.txt", bus=name + "_bus.txt", logic_library=self.library,
            logic_delay=f"{LOGIC_DELAY:.3e}", controls=controls.rstrip("\n"), bias=bias, detector=front, pump=back,
            qnc=dac.rstrip("\n"), oscillator=oscillator_parameters(fnom, cold, hot),
            divider=self.blocks.divider_parameters(fnom),
            fnom=f"{fnom:.9e}", drift=pwl_text(points),
            phase=f"{phase:.6f}", preset=preset_text, reltol=reltol, tstep="1n", tstop=f"{stop_time:.17g}",
            tmax=f"{tmax:.3e}", waveform=name + ".txt", events=name + ".vcd")
        progress(f"run {name}: {stop * 1e6:.1f} us at ratio {ratio:.4f}")

        # Write the run folder's start-up file again, because other scripts in it write their own
        spice.write_spiceinit(self.corner.folder, self.models)
        result = spice.simulate(self.corner.folder, name, spice.fill("loop.sp", values))
        self.cpu += result.cpu

        # Refuse a run whose operating point came from the transient fallback, after which the
        # digital sources of the reset and the bus were seen to stay undriven
        if "Transient op started" in result.log:
            raise spice.SimulationError(f"{name}: the operating point needed ngspice's transient fallback")
        run = Run(self.corner.folder, name, fnom, release, result.cpu)
        run.shift = shift
        run.polls = np.array(sorted(cycle_time(cycle) + REF_PERIOD / 2 for cycle in bus.reads))
        run.ratio = ratio
        progress(f"run {name} took {result.cpu:.1f} s of CPU, {result.cpu / (stop * 1e6):.2f} s a simulated us, "
                 f"{len(run.time) / (stop * 1e6):.0f} time points a us")

        # Refuse a run in which the logic saw a prescaler sample older than the forced lead
        sampled, ages = sample_ages(run.time, edges[edges <= stop_time])
        worst = int(np.argmax(ages))
        progress(f"run {name}: {len(points) - len(ramp)} forced time points, the prescaler sampled at most "
                 f"{ages[worst] * 1e12:.1f} ps after the last time point over {len(ages)} reference edges")
        if ages[worst] > BREAKPOINT_LEAD + BREAKPOINT_SPACING:
            raise spice.SimulationError(f"{name}: the reference edge at {sampled[worst] * 1e9:.3f} ns came "
                                        f"{ages[worst] * 1e12:.0f} ps after the last time point, past the forced lead")
        return run


class Start:
    """Preset controls of a run that starts held at vset: enabled, vsel 01, hold, band and icp.

    shift moves the reference (see reference_time), which sets the phase error that the loop meets
    at the handover.
    """

    NAMES = ("en", "vsel1", "vsel0", "hold", "band2", "band1", "band0", "icp3", "icp2", "icp1", "icp0")

    def __init__(self, band, icp, handover, shift=None):
        self.band = band
        self.icp = icp
        self.handover = handover
        self.shift = shift

    def levels(self):
        bits = [1, 0, 1, 1] + [self.band >> bit & 1 for bit in (2, 1, 0)] + [self.icp >> bit & 1 for bit in (3, 2, 1, 0)]
        return dict(zip(self.NAMES, bits))

    def fragment(self):
        """Deck lines that pass each logic output, or its preset level before the handover."""
        gates = []
        for name, level in self.levels().items():
            other, model = ("handover_n", "preset_high") if level else ("handover", "preset_low")
            gates.append(f"apreset_{name} [{name}_d {other}] {name}_q {model}")
        return spice.fill("controls_preset.sp", {"handover": f"{self.handover:.6e}",
                                                 "handover_end": f"{self.handover + 1e-12:.6e}",
                                                 "gates": "\n".join(gates)})


def control(spread=False, manual=None, cancel=True):
    """CONTROL word: enabled, dither on, cancellation on unless turned off, and spreading or manual codes
    as asked."""
    value = ENABLE | DITHER | (QNC if cancel else 0) | (4 << 8) | (8 << 12)
    if spread:
        value |= SPREAD
    if manual is not None:
        band, icp = manual
        value = ENABLE | DITHER | (QNC if cancel else 0) | MANUAL | (band << 8) | (icp << 12)
    return value


def lock_from_reset(model, name, ratio, cold, hot=None, mode="lock"):
    """Reset, calibrate and lock; then, by mode, nothing more (lock), a spreading period turned off
    at its end (spread), or spreading from the lock on while the oscillator moves from fit A to
    fit B (drift). STATUS is polled until spreading or the drift starts.
    """
    bus = Bus()
    if abs(ratio - word_ratio(0xD555555)) > 1e-9:
        bus.write(bus.release + 2, RATIO, word(ratio))
    spread_cycle = bus.release + int(round(SPREAD_ON / REF_PERIOD))
    drift = None
    if mode == "spread":
        bus.write(spread_cycle, CONTROL, control(spread=True))
        off_cycle = spread_cycle + int(round((SPREAD_PERIOD + SPREAD_TAIL) / REF_PERIOD))
        bus.write(off_cycle, CONTROL, control())
        stop = (off_cycle - bus.release) * REF_PERIOD + OFF_SETTLE
    elif mode == "drift":
        # Enable spreading at once, so that it starts with the lock, and move the oscillator after it.
        # The move takes 10 us, because a move of 5 % in 2 us outran the loop and dropped the lock
        # detector at ss_hot with vtune inside its window, which no drift of the die's temperature does.
        bus.write(bus.release + 4, CONTROL, control(spread=True))
        drift = [(DRIFT_AT, 0.0), (DRIFT_AT + DRIFT_RAMP, 1.0)]
        stop = DRIFT_STOP
    else:
        stop = LOCK_STOP
    last = spread_cycle - 2 if mode != "drift" else bus.release + int(round(DRIFT_AT / REF_PERIOD))
    bus.poll(STATUS, bus.release + 6, last)
    run = model.run(name, stop, bus, ratio, cold, hot, drift=drift)
    run.spread_time = cycle_time(spread_cycle + 2) if mode == "spread" else None
    run.off_time = cycle_time(off_cycle + 2) if mode == "spread" else None
    return run


def phase_step(model, name, oscillator, band, icp, ratio, stop, cells=(), delay=0.0, tmax=TMAX, reltol=RELTOL):
    """Hold the loop at vset with band and icp preset, move the reference by delay, and close the loop.

    The logic runs its own sequence into VCO and is put in manual mode with the same codes, so that it
    closes the loop with hold low and only hold changes at the handover. The reference moves in
    SHIFT_CYCLES steps, each short enough for the prescaler count, and before CLOSE, so that the lock
    detector's first run does not see the move. stop counts from the reset's release.
    """
    shift = (SHIFT_CYCLE, delay, SHIFT_CYCLES)
    bus = Bus(shift=shift)
    if abs(ratio - word_ratio(0xD555555)) > 1e-9:
        bus.write(bus.release + 4, RATIO, word(ratio))
    bus.write(MANUAL_CYCLE, CONTROL, control(manual=(band, icp)))
    handover = float(reference_time(HANDOVER_CYCLE, shift)) + 0.5 * REF_PERIOD
    run = model.run(name, stop, bus, ratio, oscillator, cells=cells, tmax=tmax, reltol=reltol,
                    start=Start(band, icp, handover, shift))
    run.handover = handover
    return run


def place_step(model, oscillator, band, icp, ratio, lag, attempts=4):
    """Reference move that makes the divider lag by lag at the handover, from short behavioural runs."""
    delay = 0.0
    handover = float(reference_time(HANDOVER_CYCLE)) + 0.5 * REF_PERIOD
    stop = handover + 3 * REF_PERIOD - cycle_time(RELEASE_CYCLE)
    for _ in range(attempts):
        run = phase_step(model, "place", oscillator, band, icp, ratio, stop, delay=delay)
        found = divider_lag(run, run.handover)
        if abs(found - lag) < 1e-12:
            return delay
        delay += found - lag
        if abs(delay) > 0.5 * REF_PERIOD:
            delay -= np.sign(delay) * REF_PERIOD
    raise measure.MeasureError(f"the divider lags by {found * 1e12:.1f} ps at the handover after {attempts} "
                               f"placements, not {lag * 1e12:.1f} ps")


def divider_lag(run, time, count=3):
    """Mean lag of the divider's last count rising edges before time behind the nearest reference edges."""
    times, values = run.events["div"]
    rises = times[(values == 1) & (times < time)][-count:]
    if len(rises) < count:
        raise measure.MeasureError(f"{run.name}: {len(rises)} divider edges before {time * 1e9:.1f} ns")
    lags = []
    for rise in rises:
        edges = run.edges(rise - REF_PERIOD, rise + REF_PERIOD)
        lags.append(rise - edges[np.argmin(np.abs(edges - rise))])
    return float(np.mean(lags))


def phase_error(run, start, stop):
    """Reference edges from start to stop and the core clock's time error at each, against the
    mean over the last 64 periods: x_k = cycles_k / (ratio fref) - t_k, less its settled value."""
    edges = run.edges(start, stop)
    error = run.cycles(edges) / (run.ratio * REF_FREQUENCY) - edges
    return edges, error - np.mean(error[-SPAN:])


def step_response(edges, error, release, band=STEP_BAND):
    """Step, overshoot and settling of a phase error sampled at the reference edges.

    The step is the error at the last edge before the release. The overshoot is the largest
    excursion past zero against the step's sign, in percent of the step, and the settling time
    runs from the release to the first edge after which the error stays within band times the
    step (None when the last edge is still outside).
    """
    edges = np.asarray(edges, dtype=float)
    error = np.asarray(error, dtype=float)
    if edges.shape != error.shape or edges.ndim != 1:
        raise measure.MeasureError("the phase error and its edges differ in length")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(error))):
        raise measure.MeasureError("a phase error or an edge is not finite")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("the reference edges do not increase")
    before, after = edges <= release, edges > release
    if not np.any(before) or np.count_nonzero(after) < 8:
        raise measure.MeasureError("the phase error does not span the release")
    step = float(error[before][-1])
    if step == 0:
        raise measure.MeasureError("the loop was released with no phase error")
    response = error[after] / step
    overshoot = float(100 * max(0.0, -np.min(response)))
    outside = np.nonzero(np.abs(response) > band)[0]
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] == len(response) - 1:
        settle = None
    else:
        settle = float(edges[after][outside[-1] + 1] - release)
    return step, overshoot, settle


def states(run):
    """Time in each state from the release, from the STATUS polls, in order of first visit."""
    times, values = run.status()
    codes = values & 0xF
    spent, order = {}, []
    for index, code in enumerate(codes[:-1]):
        state = STATES.get(int(code), f"state{int(code)}")
        if state not in spent:
            spent[state] = 0.0
            order.append(state)
        spent[state] += times[index + 1] - times[index]
    return order, spent, times, codes


def lock_time(run, target):
    """Time from the release until the 64-period mean stays within 100 ppm, to the end of the span, its
    errors, and whether it settled at all."""
    stop = run.spread_time if run.spread_time is not None else run.time[-1]
    ends, errors = run.errors(target, run.release, stop)
    index = measure.settle_index(errors, PPM_LIMIT)
    if index is None:
        # Give the span as a lower bound, which only a span past the row's limit makes a figure
        span = stop - run.release
        if span < LOCK_LIMIT:
            raise measure.MeasureError(f"{run.name}: not within {PPM_LIMIT:.0f} ppm over the last {SPAN} periods "
                                       f"({errors[-1]:.0f} ppm) in a span of {span * 1e6:.2f} us")
        progress(f"{run.name}: not within {PPM_LIMIT:.0f} ppm over the last {SPAN} periods by {span * 1e6:.2f} us "
                 f"({errors[-1]:.0f} ppm); lock_time_us gives that span, a lower bound")
        return span, errors, False
    return ends[index] - run.release, errors, True


def lock_events(run, start, stop):
    """Lock output drops between start and stop, and whether cal_err rose anywhere."""
    return measure.falls(run.events["lock"], start, stop), bool(np.any(run.events["cal_err"][1] == 1))


def core_frequency(run, start, stop, span=SPAN):
    """Window centres and the core clock's mean frequency over windows of span periods."""
    edges = run.edges(start, stop)
    cycles = run.cycles(edges)
    frequency = (cycles[span:] - cycles[:-span]) / (span * REF_PERIOD)
    return 0.5 * (edges[span:] + edges[:-span]), frequency


def spreading(run, target):
    """Spreading depth, rate and lock drops over the period after the enable, and the error after turning off."""
    start = run.spread_time + 0.5e-6
    centres, frequency = core_frequency(run, start, start + SPREAD_PERIOD + 1e-6, span=32)
    figures = measure.spread(centres, frequency, target, SPREAD_PERIOD)
    drops, failed = lock_events(run, run.spread_time, run.off_time)
    ends, errors = run.errors(target, run.time[-1] - (SPAN + 1) * REF_PERIOD, run.time[-1])
    return dict(figures, drops=drops, cal_err=failed, off_ppm=float(errors[-1]))


def output_codes(run, time):
    band = sum(int(measure.level_at(run.events[f"band{bit}_d"], [time])[0]) << bit for bit in range(3))
    icp = sum(int(measure.level_at(run.events[f"icp{bit}_d"], [time])[0]) << bit for bit in range(4))
    return band, icp


def loop_description(model, oscillator, band, icp, ratio, vtune):
    """The loop dict that noise.py takes."""
    up, down = model.blocks.icp(icp)
    kvco = fit.local_slope(oscillator, band, vtune)

    # Take the half chord from 0.57 V to the window's end on the lock side, as the gain check counts
    end = fit.WINDOW[1] if vtune > fit.MIDDLE else fit.WINDOW[0]
    chord = (float(oscillator["frequency"](band, end)) - float(oscillator["frequency"](band, fit.MIDDLE))) / (
        end - fit.MIDDLE)
    return {"band": band, "kvco_hz_v": kvco, "kvco_chord_hz_v": chord, "icp_code": icp,
            "icp_a": 0.5 * (up + down), "ratio": ratio, "fref_hz": REF_FREQUENCY, "vtune_v": vtune,
            "fit": oscillator["bands"], "pump": dict(model.blocks.pump, **model.blocks.detector)}


def lock_point(oscillator, band, ratio):
    """Tune voltage where the band meets ratio at the oscillator."""
    grid = np.linspace(0.2, 0.95, 751)
    error = np.abs(oscillator["frequency"](band, grid) - 2 * ratio * REF_FREQUENCY)
    return float(grid[np.argmin(error)])


def planned_codes(oscillator, ratio):
    """Band nearest the spread's centre at 0.57 V and the pump code that holds Icp Kvco at plan."""
    centre = 2 * ratio * REF_FREQUENCY * (1 - SPREAD_DEPTH / 2)
    middles = {band: float(oscillator["frequency"](band, fit.MIDDLE)) for band in range(8)}
    band = fit.choose_band(middles, centre)
    vtune = lock_point(oscillator, band, ratio)
    kvco = abs(fit.local_slope(oscillator, band, vtune))
    icp = int(np.clip(round(8 * KVCO_PLAN / kvco), 1, 15))
    return band, icp, vtune


def ratio_loop(model, oscillator, ratio):
    """The loop that calibration plans at ratio: the band nearest the spread's centre, its pump code and lock point."""
    band, icp, vtune = planned_codes(oscillator, ratio)
    return loop_description(model, oscillator, band, icp, ratio, vtune)


def worst_end(totals):
    """End of the calibrated gain range whose total jitter is larger, from a dict of end name to (gain, ps)."""
    name, _ = measure.worst({end: total for end, (_, total) in totals.items()})
    return name


def quantisation_jitter(corner, loop, error, gain, state):
    """Deterministic jitter of the modulator's record through the loop at gain: whole record and 1 ms windows."""
    figures = quantisation.record_jitter(error, noise.tracking(corner, loop, gain))
    progress(f"ratio {loop['ratio']:.4f}, band {loop['band']}, code {loop['icp_code']}, gain {gain:.3f}, "
             f"cancellation {state}: {figures['whole'] * 1e12:.3f} ps rms over {len(error)} cycles, 1 ms windows "
             f"{figures['least'] * 1e12:.3f} to {figures['worst'] * 1e12:.3f} ps")
    return figures


# Decks that each stored set of fits fills; the store keys each set by the cells that they reach
FIT_DECKS = {
    "staircase": ("fit_tail.sp", "fit_vco.sp", "fit_vco_chain.sp"),
    "blocks": ("fit_pump.sp", "fit_pfd.sp", "fit_bias.sp", "fit_tail.sp", "fit_mmd.sp"),
    "load": ("fit_trim.sp", "fit_pump_load.sp", "fit_pump_load_dac.sp", "fit_pump_load_stack.sp"),
}


def fits(corner, full=True):
    """Oscillator fit at the corner's temperature, every band (or four, unless full), and the block fits,
    the pump's trim check and the pump and cancelling DAC in the filter's load among them."""
    progress(f"fitting the oscillator at {corner.temp:.0f} C ({'every band' if full else 'four bands'})")
    chains = fit.CHAINS if full else fit.CHAINS[1:]
    oscillators = {corner.temp: oscillator_fit(corner, corner.temp, chains)}
    parts = fitstore.fetch(corner, "blocks", lambda: block_fits(corner), FIT_DECKS["blocks"])

    # Give the load fit the tune input's capacitance to three figures, the one oscillator figure it reads, so
    # that fits of four bands and of every band, which differ in the fourth, share one load fit
    cin = f"{oscillators[corner.temp]['cin']:.2e}"
    load = fitstore.fetch(corner, "load", lambda: load_fits(corner, parts, float(cin)), FIT_DECKS["load"], cin)
    blocks = Blocks(parts["pump"], parts["detector"], parts["bias"], parts["divider"], load["dac"], load)
    return oscillators, blocks


def load_fits(corner, parts, cin):
    """The check that the pump's trim stays still under phase errors into the filter, then the pump and the
    cancelling DAC in the filter's load."""
    trim = fit.trim_check(corner, parts["pump"])
    load = fit.pump_load_fit(corner, parts["pump"], parts["detector"], parts["divider"], cin)
    return dict(load, trim=trim)


def oscillator_fit(corner, temp, chains, reference=None):
    """Fitted oscillator at temp from the staircase of the chains, measured once for every bench."""
    steps = fitstore.fetch(corner, "staircase", lambda: fit.staircase(corner, temp, chains), FIT_DECKS["staircase"],
                           repr((float(temp), chains)))
    return fit.oscillator_model(temp, *steps, reference)


def block_fits(corner):
    """Fits of the pump, the detector, the bias and the divider."""
    pump = fit.pump_fit(corner)
    return {"pump": pump, "detector": fit.pfd_fit(corner, pump),
            "bias": fit.bias_fit(corner), "divider": fit.divider_fit(corner)}


def other_fits(corner, oscillators, temperatures):
    """Add fits at more temperatures, one band near the target each, with the corner's bank shifted as a whole."""
    band, _, _ = planned_codes(oscillators[corner.temp], 40 / 3)
    for temp in temperatures:
        progress(f"fitting the oscillator at {temp:.0f} C in band {band}, the bank shifted from {corner.temp:.0f} C")
        oscillators[temp] = oscillator_fit(corner, temp, fit.single_chain(band), oscillators[corner.temp])


def print_states(order, spent):
    """Time in each state up to lock; the polls stop before spreading, so lock's own time is left out."""
    for state in order:
        if state in ("lock", "spread"):
            break
        if state != "off":
            print(f"state_us_{state} = {spent[state] * 1e6:.4f}")


def write_lock_trace(run, path, target):
    """Time, vtune, band and state of a lock run for the plot."""
    times, codes = run.status()[0], run.status()[1] & 0xF
    stride = max(1, len(run.time) // 4000)
    sample = run.time[::stride]
    band = sum(measure.level_at(run.events[f"band{bit}_d"], sample) << bit for bit in range(3))
    state = np.array([codes[max(0, np.searchsorted(times, time) - 1)] if len(times) else 0 for time in sample])
    with open(path, "w") as handle:
        handle.write("time_us vtune_v band state\n")
        for time, vtune, code, status in zip(sample, run.data["v(vtune)"][::stride], band, state):
            handle.write(f"{(time - run.release) * 1e6:.5f} {vtune:.6f} {int(code)} {int(status)}\n")
    progress(f"lock trace (vtune, band and state against time) written to {path}")


def lock_mode():
    """Lock from reset at the corner, for the plot."""
    corner = spice.Corner()
    progress(f"lock run at {corner.name}, {corner.vdd} V, {corner.temp} C")
    built = build(corner)

    # Fit four bands and fill the others from the binary bank, to keep the plot's run short
    oscillators, blocks = fits(corner, full=False)
    model = Model(corner, built, oscillators, blocks)
    ratio = 40 / 3
    run = lock_from_reset(model, "lock", ratio, oscillators[corner.temp])
    target = ratio * REF_FREQUENCY
    settle, _, settled = lock_time(run, target)
    order, spent, _, _ = states(run)
    write_lock_trace(run, os.path.join(corner.folder, "lock.txt"), target)
    print("model: figures below from the model's lock run (fitted oscillator, detector, pump, bias and dividers, "
          "lpf3 cell, logic co-simulated)")
    print(f"lock_time_us = {settle * 1e6:.4f}")
    print_states(order, spent)
    print(f"loop_cpu_s = {model.cpu:.1f}")
    if not settled:
        raise measure.MeasureError("the loop did not lock, so the main job draws no plot")


def step_mode(cells=()):
    """Phase step of the model at the corner, with the fits that it needs; cells names the blocks
    taken as transistors."""
    corner = spice.Corner()
    progress(f"step bench at {corner.name}, {corner.vdd} V, {corner.temp} C")
    built = build(corner)
    ratio = 40 / 3

    # Fit four bands and fill the others from the binary bank, as the lock bench does, because the
    # step holds one band and its response rests on that band's slope alone
    oscillators, blocks = fits(corner, full=False)
    oscillator = oscillators[corner.temp]
    band, icp, vtune = planned_codes(oscillator, ratio)
    measured = "measured" if band in {point["band"] for point in oscillator["points"]} else "filled from the bank"
    progress(f"band {band} ({measured}), pump code {icp}, lock near {vtune:.3f} V")
    model = Model(corner, built, oscillators, blocks)

    # Run the step at the ratio that the held oscillator meets at vset, because at 13.33 the hold leaves
    # it up to 2600 ppm off (ss_hot), and the loop's answer to that frequency step swamps the phase step's
    vset = blocks.pump["presets"][1] * corner.vdd
    ratio = float(oscillator["frequency"](band, vset)) / (2 * REF_FREQUENCY)
    if not RATIOS[0] <= ratio <= RATIOS[-1]:
        raise measure.MeasureError(f"band {band} holds ratio {ratio:.4f} at vset {vset:.3f} V, outside "
                                   f"{RATIOS[0]} to {RATIOS[-1]}")
    progress(f"held at vset {vset:.4f} V, band {band} meets ratio {ratio:.5f}")

    # Place the reference so that the divider lags by the step at the release, then close the loop
    delay = place_step(model, oscillator, band, icp, ratio, STEP_LAG)
    progress(f"reference moved by {delay * 1e12:.0f} ps during the hold")
    run = phase_step(model, "step", oscillator, band, icp, ratio, STEP_STOP, cells=cells, delay=delay,
                     tmax=STEP_TMAX)
    edges, error = phase_error(run, run.handover - 4 * REF_PERIOD, run.time[-1] - 1e-12)
    step, overshoot, settle = step_response(edges, error, run.handover)
    with open(os.path.join(corner.folder, "step_response.txt"), "w") as handle:
        handle.write("time_us error_ps\n")
        for edge, value in zip(edges, error):
            handle.write(f"{(edge - run.handover) * 1e6:.5f} {value * 1e12:.3f}\n")
    if cells:
        print("model: figures below from the phase step on the transistor bias, detector, pump and cancelling "
              "DAC, with the lpf3 cell, the fitted oscillator and dividers, logic co-simulated")
    else:
        print("model: figures below from the model's phase step (fitted oscillator, detector, pump, bias and "
              "dividers, lpf3 cell, logic co-simulated)")
    print(f"lag_ps = {divider_lag(run, run.handover) * 1e12:.2f}")
    print(f"start_error_ps = {step * 1e12:.2f}")
    print(f"overshoot_pct = {overshoot:.3f}")
    if settle is None:
        span = run.time[-1] - run.handover
        progress(f"the phase error is still outside {STEP_BAND * 100:.0f} % of the step at the stop, so "
                 f"settle_us gives the span, a lower bound")
        settle = span
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"loop_cpu_s = {model.cpu:.1f}")


def model_mode():
    """Every run of the model bench at the corner."""
    corner = spice.Corner()
    progress(f"model bench at {corner.name}, {corner.vdd} V, {corner.temp} C")
    built = build(corner)

    # Fit at the corner, and at the temperature range's ends only once the loop has locked
    oscillators, blocks = fits(corner)
    oscillator = oscillators[corner.temp]
    model = Model(corner, built, oscillators, blocks)

    # Lock from reset, then a spreading period and spreading turned off
    ratio = 40 / 3
    target = ratio * REF_FREQUENCY
    run = lock_from_reset(model, "lock_spread", ratio, oscillator, mode="spread")
    settle, _, settled = lock_time(run, target)
    order, spent, _, _ = states(run)
    band, icp = output_codes(run, run.spread_time)
    print("model: figures below from the lock and spreading run (fitted blocks, lpf3 cell, logic co-simulated)")
    print(f"lock_time_us = {settle * 1e6:.4f}")
    print_states(order, spent)
    print(f"lock_band = {band}")
    print(f"lock_icp_code = {icp}")
    nearest, _, _ = planned_codes(oscillator, ratio)
    progress(f"the search chose band {band}, and the fit puts band {nearest} nearest the spread's centre")
    spread = spreading(run, target)
    print(f"spread_depth_pct = {spread['depth_pct']:.4f}")
    print(f"spread_rate_khz = {spread['rate_khz']:.3f}")
    print(f"spread_lock_drops = {spread['drops']}")
    print(f"spread_off_error_ppm = {spread['off_ppm']:.3f}")
    print(f"spread_top_ppm = {spread['top_ppm']:.3f}")
    progress(f"triangle fit: {spread['rms_ppm']:.1f} ppm rms left")
    print(f"spread_cal_err = {int(spread['cal_err'])}")

    # Leave out the later runs when the loop never locked, so that their rows stay unmeasured
    if not settled:
        progress("the loop did not lock before spreading, so the drift and jitter runs are left out")
        print(f"loop_cpu_s = {model.cpu:.1f}")
        return
    others = [temp for temp in (-40.0, 125.0) if abs(temp - corner.temp) > 1]
    other_fits(corner, oscillators, others)

    # Calibrate at one end of the temperature range and run at the other with spreading on
    ends = {-40.0: oscillators.get(-40.0, oscillator), 125.0: oscillators.get(125.0, oscillator)}
    ends[corner.temp] = oscillator
    for name, cold, hot in (("cold_hot", -40.0, 125.0), ("hot_cold", 125.0, -40.0)):
        drift_run = lock_from_reset(model, f"drift_{name}", ratio, ends[cold], ends[hot], mode="drift")
        first = drift_run.events["lock"][0][drift_run.events["lock"][1] == 1]
        drops, failed = lock_events(drift_run, first[0] if len(first) else drift_run.time[-1], drift_run.time[-1])
        after = drift_run.time > drift_run.release + DRIFT_AT
        vtune = drift_run.data["v(vtune)"][after]

        # Count lock as held only inside the tune window, where the fit and the pump's compliance hold
        detector = len(first) > 0 and first[0] < drift_run.release + DRIFT_AT and drops == 0 and not failed
        inside = fit.WINDOW[0] <= np.min(vtune) and np.max(vtune) <= fit.WINDOW[1]
        held = int(detector and inside)
        locked = f"locked at {(first[0] - drift_run.release) * 1e6:.2f} us" if len(first) else "never locked"
        progress(f"drift {name}: {locked}, the move starting at {DRIFT_AT * 1e6:.1f} us; "
                 f"{drops} lock drops, cal_err {'raised' if failed else 'low'}; vtune "
                 f"{'inside' if inside else 'outside'} {fit.WINDOW[0]}..{fit.WINDOW[1]} V")
        print(f"model: figures below from the drift run calibrated at {cold:.0f} C and run at {hot:.0f} C")
        print(f"drift_held_{name} = {held}")
        print(f"drift_vtune_min_{name}_v = {np.min(vtune):.4f}")
        print(f"drift_vtune_max_{name}_v = {np.max(vtune):.4f}")

    # Deterministic jitter at the three ratios from the modulator's own long record, with cancellation on and
    # off, at both ends of the gain that calibration leaves, with the random estimate at the same gain
    loop = loop_description(model, oscillator, band, icp, ratio, lock_point(oscillator, band, ratio))
    _, low, high, _, _ = noise.gain_range(corner, loop)
    noise.print_bands(corner, loop)

    # Scale the calibrated gain by the pump's mean current in the filter's load against its held current,
    # which calibration does not see
    load = model.blocks.load_gain()
    progress(f"pump's mean current in the filter's load {load:.4f} of the held fits, calibrated gain "
             f"{low:.3f} to {high:.3f} of its design value taken as {low * load:.3f} to {high * load:.3f}")
    low, high = low * load, high * load
    program = quantisation.recorder(corner.folder)
    # Take the pump's up to down ratio and the DAC's gain against the pump's step in the filter's load
    detector, ratio, dac_gain = model.blocks.detector, model.blocks.ratio(), model.blocks.dac_gain()
    progress(f"pump up/down {ratio:.4f} in the filter's load with {detector['treset'] * 1e12:.0f} ps of reset, "
             f"cancelling DAC at {dac_gain:.4f} of the pump's step there")
    totals = {}
    for jitter_ratio in RATIOS:
        key = "jitter" if abs(jitter_ratio - 40 / 3) < 1e-6 else f"jitter_{jitter_ratio:.2f}".replace(".", "p")
        jitter_loop = ratio_loop(model, oscillator, jitter_ratio)
        divides, words = quantisation.modulator_record(program, corner.folder, jitter_ratio)
        core = jitter_ratio * REF_FREQUENCY
        errors = {state: quantisation.loop_error(divides, words, core, ratio, detector["treset"], gain)
                  for state, gain in (("on", dac_gain), ("off", 0.0))}
        ends = {}
        for end, gain in (("low", low), ("high", high)):
            random_ps = float(noise.random_jitter(corner, jitter_loop, gain=gain)["rss"])
            figures = {state: quantisation_jitter(corner, jitter_loop, error, gain, state)
                       for state, error in errors.items()}
            ends[end] = (gain, float(np.hypot(figures["on"]["whole"] * 1e12, random_ps)), figures, random_ps)
        end = worst_end({name: value[:2] for name, value in ends.items()})
        gain, total, figures, random_ps = ends[end]
        if key == "jitter":
            noise.random_jitter(corner, jitter_loop, os.path.join(corner.folder, "phase_noise.txt"), gain=gain)
        totals[key] = total
        on, off = figures["on"], figures["off"]
        print(f"model: figures below from rtl/mash2.sv's record of {len(divides)} cycles from reset at ratio "
              f"{jitter_ratio:.4f} through the loop fitted at this corner, with the fitted pump and cancelling "
              f"DAC, and noise.py's random estimate, at the {end} end of the calibrated gain")
        print(f"{key}_gain = {gain:.4f}")
        print(f"{key}_deterministic_ps = {on['whole'] * 1e12:.4f}")
        print(f"{key}_window_least_ps = {on['least'] * 1e12:.4f}")
        print(f"{key}_window_worst_ps = {on['worst'] * 1e12:.4f}")
        print(f"{key}_random_ps = {random_ps:.4f}")
        print(f"{key}_ps = {total:.4f}")
        print(f"{key}_off_deterministic_ps = {off['whole'] * 1e12:.4f}")
        print(f"{key}_off_window_worst_ps = {off['worst'] * 1e12:.4f}")
        print(f"{key}_off_ps = {np.hypot(off['whole'] * 1e12, random_ps):.4f}")
    name, value = measure.worst(totals)
    progress(f"worst jitter at {name}")
    print(f"jitter_worst_ps = {value:.4f}")
    print("model: figures below from noise.py (estimates)")
    print(f"ref_spur_dbc = {noise.ref_spur_dbc(corner, loop):.3f}")
    print(f"vco_pn_1mhz_dbc = {noise.vco_pn_1mhz_dbc(corner, loop):.3f}")
    print(f"loop_cpu_s = {model.cpu:.1f}")


if __name__ == "__main__":
    modes = {"model": model_mode, "lock": lock_mode, "step": step_mode,
             "step_cells": lambda: step_mode(STEP_CELLS)}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        print("usage: model_bench.py model|lock|step|step_cells", file=sys.stderr)
        sys.exit(2)
    try:
        modes[sys.argv[1]]()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_s = {spice.cpu_seconds():.1f}", flush=True)
