# Oscillator design window

import json
import math
import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))
import spice  # noqa: E402
import tank  # noqa: E402

PORTS = ("vdd", "vss", "tank_p", "tank_n", "vtune", "band2", "band1", "band0", "ib")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
FREQUENCY = 4e9
CODES = range(8)
CMIM_DENSITY = 1.5e-15
SINK_AMPS = 50e-6

# Core widths for the fits and the plane that the window covers
CORE_WIDTHS = (20, 40, 60, 80, 110, 140, 180, 220, 260)
VARACTOR_WIDTHS = (200, 800)
SWING_AMPLITUDES = (0.05, 0.2, 0.35, 0.45, 0.5, 0.55, 0.6, 0.65)
SWING_STEP = 5e-12
# The pair's current and tail peak repeat to 0.1 mV from the third cycle of the drive, so three
# cycles after it are measured.
SWING_CYCLES = (4, 7)
COMMON_MODE_FARADS = 1e-12

# Hold the tail gate at its bias point in the transients. Start-up pulls it down through the tail's
# gate-drain capacitance and it recovers with a time constant near 20 ns, so a 10 ns run would read
# the tail current about 15 % high and the swing and tail peak with it.
HOLD_FARADS = 1e-6
VARACTOR_ENDS = (0.30, 0.85)
# Running swings over the plane lie between 0.41 and 0.63 V, and the tank clamps to the end levels
# outside them.
VARACTOR_AMPLITUDES = (0.4, 0.5, 0.6)

# Drive the divider as the tank does, with the buffer's input as a cmim on every output. The
# coupling capacitors rebias through about 3 ns, so the last 16 cycles of 12 ns are read.
DIVIDER_AMPLITUDES = (0.4, 0.5, 0.6)
DIVIDER_STEP = 2.5e-12
DIVIDER_STOP = 12e-9
DIVIDER_CYCLES = 16
DUMMY_SIDE = 2.9
GRID_AMPLITUDE = 0.5

# Route from the tank to the drawn divider's inputs, which the top level has not drawn yet
# Each side is taken as 46 um of TopMetal1, 2 um wide like the divider's landing, beside the other side
# at 4 um. The kit's nominal Magic extraction table gives 86 aF/um to substrate (5.65 aF/um2 and
# 37.4 aF/um of fringe an edge) and 37 aF/um to the neighbour, 7.4 fF a side in differential mode.
ROUTE_GROUND = 46 * (5.649 * 2 + 2 * 37.383) * 1e-18
ROUTE_COUPLING = 46 * 162.172 / (4 + 0.343) * 1e-18

# Run the driven varactor long enough for its gates to settle. The swing shifts the gates' mean at
# switch-on, and the gate resistors pull it back with time constants of 12 to 25 ns. At 30 ns the
# design margin moves by 0.017 pt against a 40 ns run.
VARACTOR_STEP = 5e-12
VARACTOR_STOP = 30e-9
VARACTOR_CYCLES = 16
PLANE_WIDTHS = np.arange(20.0, 261.0, 10.0)
PLANE_WVAR = np.arange(40.0, 521.0, 20.0)
LINES = ("high", "low", "fine", "vmin", "vmax", "startup")

# Grid of checked points, four widths by four maximum varactor capacitances
GRID_WIDTHS = (60, 120, 180, 240)
GRID_CVMAX = (0.4e-12, 0.7e-12, 1.0e-12, 1.3e-12)

# Transient of a grid point
# The swing and the tail peak settle by 3 ns, but the frequency still rises by about 1 MHz/ns while
# the varactor gates settle. The 2 ns window is centred at 5.5 ns, where every grid frequency lies
# within 1 MHz of one read at 6.5 ns (ss_hot), and the shorter run saves a quarter of every grid
# deck. Five rising crossings in 2 ns need 2.5 GHz, and the lowest grid point runs at 2.98 GHz at tt.
TRAN_STEP = 5e-12
TRAN_STOP = 6.5e-9
TRAN_SETTLED = 4.5e-9
STARTED_VOLTS = 0.1

# Start-up sweep of each grid point, 40 MHz apart
STARTUP_START = 2.5e9
STARTUP_STOP = 6.5e9
STARTUP_POINTS = 101

# Targets of the lines, the specification's 3.90 to 4.10 GHz widened by 1 % to clear the ratio ends
# with spreading (3.863 and 4.101 GHz). Every corner has the same targets because the common point is
# chosen over all corners together.
TARGETS = {"f_low": 3.86e9, "f_high": 4.14e9}
TARGETS_COMMON = {"fine": 0.06, "swing_min": 0.25, "gain": 3.0}
SATURATED_SHARE = 0.95


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"window: {text}", flush=True)


# Netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def tokens(line):
    """Split a card into words, keeping braced and quoted expressions whole."""
    words, depth, current = [], 0, ""
    for char in line:
        if char in "{'" and not (char == "'" and depth):
            depth += 1
        elif char == "}" or (char == "'" and depth):
            depth -= 1
        if char.isspace() and depth == 0:
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if current:
        words.append(current)
    return [re.sub(r"\s*=\s*", "=", word) for word in words]


def element(line):
    words = tokens(re.sub(r"\s*=\s*", "=", line))
    name = words[0]
    if name[0].lower() == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return {"line": line, "name": name, "nodes": [node.lower() for node in plain[:-1]], "model": plain[-1].lower()}
    if name[0].lower() in "rclvi":
        return {"line": line, "name": name, "nodes": [node.lower() for node in words[1:3]], "model": name[0].lower()}
    if name[0].lower() == "m":
        return {"line": line, "name": name, "nodes": [node.lower() for node in words[1:5]], "model": words[5].lower()}
    raise BenchError(f"vco: cannot read the card '{line}'")


def read_vco(text):
    """Split the vco subcircuit into the groups that the device benches take apart."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+vco\s", line)), None)
    if start is None:
        raise BenchError("the netlist holds no subcircuit vco")
    end = next((index for index in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if end is None:
        raise BenchError("subcircuit vco has no .ends")
    head = tokens(lines[start])[2:]
    ports = [word.lower() for word in head if "=" not in word]
    params = " ".join(word for word in head if "=" in word)
    if len(ports) != len(PORTS):
        raise BenchError(f"vco has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    role = dict(zip(PORTS, ports))
    directives = [line for line in lines[start + 1:end] if line.startswith(".")]
    elements = [element(line) for line in lines[start + 1:end] if not line.startswith(".")]
    tank_nodes = {role["tank_p"], role["tank_n"]}

    # Find the cross-coupled pair and its tail node
    cross = [item for item in elements if item["model"] in MOS_MODELS and len(item["nodes"]) == 4
             and {item["nodes"][0], item["nodes"][1]} == tank_nodes]
    kinds = {"n": [item for item in cross if "nmos" in item["model"]], "p": [item for item in cross if "pmos" in item["model"]]}
    if len(kinds["n"]) != 2 or len(kinds["p"]) != 2:
        raise BenchError(f"vco: expected two NMOS and two PMOS cross-coupled devices, found {[item['name'] for item in cross]}")
    tails = {item["nodes"][2] for item in kinds["p"]}
    if len(tails) != 1:
        raise BenchError("vco: the cross-coupled PMOS devices do not share a source")
    tail = tails.pop()

    # Group what hangs on the bias input and on the tune input
    rails = {role["vdd"], role["vss"], "0"}
    bands = {role["band2"], role["band1"], role["band0"]}
    coil = [item for item in elements if "coil" in item["model"]]
    if len(coil) != 1:
        raise BenchError("vco: expected one coil instance")
    remaining = [item for item in elements if item not in cross and item not in coil]
    bias = closure(remaining, {role["ib"]}, rails | tank_nodes | bands | {role["vtune"], tail})
    if not any(tail in item["nodes"] for item in bias):
        raise BenchError("vco: no device from the bias input drives the tail node")
    remaining = [item for item in remaining if item not in bias]
    varactor = closure(remaining, {role["vtune"]}, rails | tank_nodes | bands | {role["ib"], tail})
    if not varactor:
        raise BenchError("vco: nothing is connected to the tune input")
    rest = [item for item in remaining if item not in varactor]
    return {"role": role, "params": params, "directives": directives, "cross": cross, "kinds": kinds, "tail": tail,
            "coil": coil[0], "bias": bias, "varactor": varactor, "rest": rest, "elements": elements}


def closure(elements, start, blocked):
    group, frontier = [], set(start)
    for _ in range(len(elements) + 1):
        found = [item for item in elements if item not in group and frontier & set(item["nodes"])]
        if not found:
            break
        group += found
        frontier = {node for item in found for node in item["nodes"]} - blocked
    return group


def subcircuits(vco):
    """Cards of the generated subcircuits, each a piece of the real vco with its own parameters."""
    role, params, directives = vco["role"], vco["params"], vco["directives"]

    def block(name, ports, items):
        body = directives + [item["line"] for item in items]
        return "\n".join([f".subckt {name} {' '.join(ports)} {params}", *body, f".ends {name}"])

    ports = [role[name] for name in PORTS]
    return "\n\n".join([
        block("vco_core", [role["vdd"], role["vss"], role["tank_p"], role["tank_n"], role["ib"]], vco["cross"] + vco["bias"]),
        block("vco_tail", [role["vdd"], role["vss"], vco["tail"], role["ib"]], vco["bias"]),
        block("vco_varactor", [role["vdd"], role["vss"], role["tank_p"], role["tank_n"], role["vtune"]], vco["varactor"]),
        block("vco_rest", ports, vco["rest"]),
    ]) + "\n"


def device_length(item):
    match = re.search(r"(?i)\bl=([0-9.eE+-]+)(u?)\b", item["line"])
    if not match:
        raise BenchError(f"vco: {item['name']} has no plain length")
    return float(match[1]) * (1 if match[2] else 1e6)


# Running ngspice

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.runs = 0
        self.cpu = 0.0

    def deck(self, template, **values):
        text = (BENCHES / template).read_text()
        values = {"header": self.header, "out": self.folder, "fixtures": self.folder / "fixtures.spice",
                  "load": self.folder / "load.spice", **values}
        return string.Template(text).substitute(values)

    def run(self, name, text):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True, timeout=900)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        self.cpu += cpu
        say(f"{name} took {cpu:.1f} s of CPU")
        log.write_text(done.stdout + done.stderr)
        self.runs += 1
        trouble = [line for line in (done.stdout + done.stderr).splitlines() if LOG_ERROR.search(line)]
        if done.returncode != 0 or trouble:
            raise BenchError(f"{name}: ngspice failed ({done.returncode}): {' | '.join(trouble[:3])}")


LOG_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                       r"no such command|^Undefined parameter|Unable to open input file|singular matrix|"
                       r"^Too (few|many) parameters for subcircuit|could not find a valid modelname", re.I)


def read_table(path, columns, rows=None):
    """Numbers of a wrdata file, which must exist and hold a header and exactly this many columns of finite values.

    The run folder's .spiceinit sets wr_singlescale and wr_vecnames, so the file starts with the
    vector names and each row holds the scale followed by one column per real vector, or two
    (real and imaginary) per complex vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no bench output")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or len(lines[0].split()) != columns:
        raise BenchError(f"{path.name}: expected a header of {columns} names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path.name}: garbled bench output ({error})") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != columns:
        raise BenchError(f"{path.name}: expected {columns} columns, found shape {data.shape}")
    if rows is not None and data.shape[0] != rows:
        raise BenchError(f"{path.name}: expected {rows} rows, found {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: bench output holds a value that is not finite")
    return data


def complex_columns(row, count):
    """After the scale, wrdata writes each AC vector as its real and imaginary parts."""
    return np.array([complex(row[2 * index + 1], row[2 * index + 2]) for index in range(count)])


def real_columns(row, count):
    return np.array([row[index + 1] for index in range(count)])


# Device benches

def coil_bench(runner, vco, header_text):
    model = vco["coil"]["model"]
    coil_file = ROOT / "models" / "coil_1n5_q10.spice"
    include = "" if "coil_1n5_q10" in header_text else f'.include "{coil_file}"'
    runner.run("coil", runner.deck("coil.sp", coil_include=include, coil_model=model, frequency=FREQUENCY))
    return read_coil(runner.folder / "coil.txt")


def read_coil(path):
    currents = complex_columns(read_table(path, 5, rows=1)[0], 2)
    return tank.coil_from_ports(2 * math.pi * FREQUENCY, -currents[0], -currents[1])


def core_bench(runner, vco):
    lines, op_vectors, ac_vectors = [], [], []
    for index, width in enumerate(CORE_WIDTHS):
        lines += [f"xsink{index} ib{index} vbias 0 window_sink",
                  f"xcore{index} vdd 0 p{index} n{index} ib{index} vco_core wn={width}",
                  f"lshort{index} p{index} n{index} 1",
                  f"idrive{index}p 0 p{index} dc 0 ac 1",
                  f"idrive{index}n n{index} 0 dc 0 ac 1"]
        for item in vco["kinds"]["n"] + vco["kinds"]["p"]:
            device = "nsg13_lv_nmos" if "nmos" in item["model"] else "nsg13_lv_pmos"
            for quantity in ("gm", "gds", "ids"):
                op_vectors.append(f"@n.xcore{index}.{item['name'].lower()}.{device}[{quantity}]")
        op_vectors += [f"v(p{index})", f"v(xcore{index}.{vco['tail']})"]
        ac_vectors.append(f"v(p{index})-v(n{index})")
    runner.run("core", runner.deck("core.sp", cells=runner.folder / "window_cells.spice",
                                   fixtures=runner.folder / "fixtures.spice", instances="\n".join(lines),
                                   op_vectors=" ".join(op_vectors), ac_vectors=" ".join(ac_vectors), frequency=FREQUENCY))
    count = len(CORE_WIDTHS)
    per_width = 12 + 2
    op = real_columns(read_table(runner.folder / "core_op.txt", 1 + per_width * count, rows=1)[0], per_width * count)
    ac = complex_columns(read_table(runner.folder / "core_ac.txt", 1 + 2 * count, rows=1)[0], count)
    return core_fit(op.reshape(count, per_width), ac, vco)


def core_fit(op, ac, vco):
    """Fits of equations 18, 19, 21 and 22 and the pair's capacitance from the core bench.

    Columns of op hold gm, gds and ids of the two NMOS then the two PMOS devices, the tank node
    and the tail node. The PMOS width is a fixed multiple of wn, so the multiple folds into the
    PMOS fits and w is the NMOS width throughout."""
    widths = np.array(CORE_WIDTHS, float)
    gm = op[:, 0:12:3].reshape(len(widths), 4)
    gds = op[:, 1:12:3].reshape(len(widths), 4)
    ids = np.abs(op[:, 2:12:3].reshape(len(widths), 4))
    current = ids.mean(axis=1)
    gm_n, gm_p = gm[:, :2].mean(axis=1), gm[:, 2:].mean(axis=1)
    gds_n, gds_p = gds[:, :2].mean(axis=1), gds[:, 2:].mean(axis=1)
    length_n = device_length(vco["kinds"]["n"][0])
    length_p = device_length(vco["kinds"]["p"][0])
    omega = 2 * math.pi * FREQUENCY
    side = 2 / ac
    c0, c1 = tank.fit_line(widths, side.imag / omega)
    fit = {"widths": widths, "current": current, "vcm": op[:, 12], "vtail": op[:, 13], "tail_node": vco["tail"],
           "mucox_n": tank.fit_mucox(widths, gm_n, current, length_n),
           "mucox_p": tank.fit_mucox(widths, gm_p, current, length_p),
           "mucox_n_width": gm_n ** 2 * length_n / (2 * widths * current),
           "mucox_p_width": gm_p ** 2 * length_p / (2 * widths * current),
           "lambda_n": tank.fit_lambda(widths, gds_n, current, length_n),
           "lambda_p": tank.fit_lambda(widths, gds_p, current, length_p),
           "length_n": length_n, "length_p": length_p, "c0": c0, "c1": c1,
           "measured": {"gm": gm_n + gm_p, "go": gds_n + gds_p, "c": side.imag / omega, "g": side.real}}
    model_gm = [tank.transconductance(fit["mucox_n"], w, i, length_n) + tank.transconductance(fit["mucox_p"], w, i, length_p)
                for w, i in zip(widths, current)]
    model_go = [tank.output_conductance(fit["lambda_n"], w, i, length_n) + tank.output_conductance(fit["lambda_p"], w, i, length_p)
                for w, i in zip(widths, current)]
    fit["error"] = {"gm": tank.rms_error(model_gm, gm_n + gm_p), "go": tank.rms_error(model_go, gds_n + gds_p),
                    "c": tank.rms_error(c0 + c1 * widths, side.imag / omega)}
    return fit


def swing_bench(runner, pair, coil):
    """Fundamental capacitance of the pair per side while both tank nodes are driven with the running tank's swing.

    The pair's capacitance at balance reads low once the devices swing into triode and cut-off, so the
    tank uses this large-signal value at its own swing. The drive floats on a capacitor so that the
    common mode settles near where it does in the running oscillator, 0.05 to 0.1 V under the
    balanced bias, because a common mode held at balance puts the tail node up to 0.05 V too high.

    A sine alone reads the running pair about 10 % low (833 against 917 fF at wn = 100 um and
    0.558 V, tt), because the pair's third-harmonic current leaves a third harmonic of about 8 % on
    the tank. A first run with a sine gives that current, the tank resonating at the drive turns it
    into a voltage, and a second run adds it to the drive."""
    time, currents, tail_volts = swing_run(runner, pair, "swing", None)
    harmonics = third_harmonic_drive(time, currents, coil)
    time, currents, tail_volts = swing_run(runner, pair, "swing_harmonic", harmonics)
    fit = swing_fit(time, currents, tail_volts)
    fit["third"] = np.abs(harmonics) / np.array(SWING_AMPLITUDES)[None, :]
    return fit


def third_harmonic_drive(time, currents, coil):
    """Third-harmonic tank voltage per side, as a phasor of cos(3 omega t), for each width and amplitude.

    currents is the current into the pair for a drive of amplitude * sin(omega t). At three times
    the resonance the tank's admittance per side is j (8/3) / (omega Ls), the capacitance's 9/9
    less the coil's 1/9."""
    omega = 2 * math.pi * FREQUENCY
    start, stop = (cycles / FREQUENCY for cycles in SWING_CYCLES)
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(keep) < 40:
        raise BenchError("swing: transient too short to measure")
    t = time[keep]
    into_pair = np.trapezoid(currents[:, :, keep] * np.exp(-3j * omega * t), t, axis=-1) * 2 / (stop - start)
    return -into_pair / (1j * 8 / 3 / (omega * coil["Ls"]))


def swing_run(runner, pair, name, harmonics):
    lines, vectors, tails = [], [], []
    period = 1 / FREQUENCY
    pair_tail = pair["tail_node"]
    for index, width in enumerate(CORE_WIDTHS):
        for step, amplitude in enumerate(SWING_AMPLITUDES):
            label = f"{index}a{step}"
            lines += [f"xsink{label} ib{label} vbias 0 window_sink",
                      f"chold{label} ib{label} 0 {HOLD_FARADS:g}",
                      f"xcore{label} vdd 0 p{label} n{label} ib{label} vco_core wn={width}",
                      f"cc{label} c{label} 0 {COMMON_MODE_FARADS:g}"]
            if harmonics is None:
                lines += [f"vp{label} p{label} c{label} dc 0 sin(0 {amplitude} {FREQUENCY:g})",
                          f"vn{label} n{label} c{label} dc 0 sin(0 {-amplitude} {FREQUENCY:g})"]
            else:
                # ngspice's sin takes its phase in degrees against sin, and the phasor is against cos
                third = harmonics[index, step]
                phase = math.degrees(np.angle(third)) + 90
                lines += [f"vp{label} p{label} h{label} dc 0 sin(0 {amplitude} {FREQUENCY:g})",
                          f"vn{label} n{label} k{label} dc 0 sin(0 {-amplitude} {FREQUENCY:g})",
                          f"vhp{label} h{label} c{label} dc 0 sin(0 {abs(third):.6g} {3 * FREQUENCY:g} 0 0 {phase:.4f})",
                          f"vhn{label} k{label} c{label} dc 0 sin(0 {-abs(third):.6g} {3 * FREQUENCY:g} 0 0 {phase:.4f})"]
            vectors.append(f"i(vp{label})")
            tails.append(f"v(xcore{label}.{pair_tail})")
    runner.run(name, runner.deck("swing.sp", cells=runner.folder / "window_cells.spice", instances="\n".join(lines),
                                 tran_vectors=" ".join(vectors + tails), step=SWING_STEP, stop=SWING_CYCLES[1] * period,
                                 name=name))
    data = read_table(runner.folder / f"{name}.txt", 1 + len(vectors) + len(tails))
    shape = (len(CORE_WIDTHS), len(SWING_AMPLITUDES), -1)
    return data[:, 0], -data[:, 1:1 + len(vectors)].T.reshape(shape), data[:, 1 + len(vectors):].T.reshape(shape)


def swing_fit(time, currents, tail_volts=None):
    """Capacitance per side against width at each drive amplitude, from the quadrature fundamental.

    The highest tail voltage over the measured cycles is kept for the maximum tank-voltage line."""
    omega = 2 * math.pi * FREQUENCY
    start, stop = (cycles / FREQUENCY for cycles in SWING_CYCLES)
    keep = (time >= start - 1e-15) & (time <= stop + 1e-15)
    if np.count_nonzero(keep) < 40:
        raise BenchError("swing: transient too short to measure")
    t = time[keep]
    widths = np.array(CORE_WIDTHS, float)
    c0, c1, conductance, table = [], [], [], []
    for step, amplitude in enumerate(SWING_AMPLITUDES):
        quadrature = np.trapezoid(currents[:, step, keep] * np.cos(omega * t), t, axis=1) * 2 / (stop - start)
        in_phase = np.trapezoid(currents[:, step, keep] * np.sin(omega * t), t, axis=1) * 2 / (stop - start)
        offset, slope = tank.fit_line(widths, quadrature / (amplitude * omega))
        c0.append(offset)
        c1.append(slope)
        conductance.append(in_phase / amplitude)
        table.append(quadrature / (amplitude * omega))
    if min(c1) <= 0:
        raise BenchError("swing: pair capacitance does not grow with width")
    # Keep the capacitance at every width too, because the third harmonic grows with the pair and
    # bends the line (1064 fF at 110 um and 0.55 V against 1115 fF from the line, tt).
    fit = {"amplitudes": np.array(SWING_AMPLITUDES, float), "c0": np.array(c0), "c1": np.array(c1),
           "widths": widths, "g": np.array(conductance).T, "c": np.array(table).T}
    if tail_volts is not None:
        fit["tail_peak"] = np.max(tail_volts[:, :, keep], axis=2)
    return fit


def tail_bench(runner, vdd):
    step = 0.01
    runner.run("tail", runner.deck("tail.sp", cells=runner.folder / "window_cells.spice",
                                   fixtures=runner.folder / "fixtures.spice", vdd=vdd, step=step))
    data = read_table(runner.folder / "tail.txt", 2)
    return tail_fit(data[:, 0], data[:, 1], vdd)


def tail_fit(drain, current, vdd):
    """Saturated line of the tail and the source-drain voltage where the current falls 5 % below it.

    The line is fitted between 40 and 60 % of vdd across the tail, so channel-length modulation
    is not taken for the loss of saturation."""
    drain, current = np.asarray(drain, float), np.abs(np.asarray(current, float))
    if drain.size < 10 or np.any(np.diff(drain) <= 0):
        raise BenchError("tail: sweep is not a rising drain voltage")
    headroom = vdd - drain
    deep = (headroom >= 0.4 * vdd) & (headroom <= 0.6 * vdd)
    if np.count_nonzero(deep) < 3:
        raise BenchError("tail: sweep holds too few points in saturation")
    offset, slope = tank.fit_line(headroom[deep], current[deep])
    share = current / (offset + slope * headroom)
    if offset <= 0 or not np.all(share[deep] > SATURATED_SHARE):
        raise BenchError("tail: no saturated current")
    order = np.argsort(headroom)[::-1]
    below = [index for index in order if headroom[index] < 0.4 * vdd and share[index] < SATURATED_SHARE]
    if not below:
        raise BenchError("tail: current never leaves saturation over the sweep")
    last = below[0]
    previous = order[list(order).index(last) - 1]
    fraction = (share[previous] - SATURATED_SHARE) / (share[previous] - share[last])
    vsat = headroom[previous] + fraction * (headroom[last] - headroom[previous])
    return {"current": offset + slope * vdd / 2, "offset": offset, "slope": slope, "vsat": float(vsat), "vmax": float(vdd - vsat)}


def varactor_bench(runner, vco, vcm):
    """Small-signal admittance of the whole varactor network per side at both tune ends and two widths.

    The network holds every section with its coupling capacitor, gate resistor and gate bias, so the
    width scales all sections together and their ratio stays fixed (section 2.1, item 3)."""
    lines, vectors = [], []
    index = 0
    for width in VARACTOR_WIDTHS:
        for vtune in VARACTOR_ENDS:
            lines += [f"xvar{index} vdd 0 p{index} n{index} t{index} vco_varactor wvar={width}",
                      f"vp{index} p{index} 0 dc {vcm:.4f} ac 1",
                      f"vn{index} n{index} 0 dc {vcm:.4f} ac 1 180",
                      f"vt{index} t{index} 0 dc {vtune}"]
            vectors.append(f"i(vp{index})")
            index += 1
    runner.run("varactor", runner.deck("varactor.sp", cells=runner.folder / "window_cells.spice",
                                       instances="\n".join(lines), ac_vectors=" ".join(vectors), frequency=FREQUENCY))
    data = complex_columns(read_table(runner.folder / "varactor.txt", 1 + 2 * index, rows=1)[0], index)
    return varactor_fit(-data.reshape(len(VARACTOR_WIDTHS), len(VARACTOR_ENDS)), VARACTOR_ENDS)


def varactor_fit(admittance, ends):
    """Lines over the width of the branch capacitance per side at each tune end, and its Q.

    admittance is the branch current for 1 V on the tank, indexed [width, tune end]. Q is the
    wider branch's, for the conductance of equation 16 when no driven-swing fit is there."""
    omega = 2 * math.pi * FREQUENCY
    low, high = VARACTOR_WIDTHS
    table = {}
    for column, vtune in enumerate(ends):
        c1 = (admittance[1, column].imag - admittance[0, column].imag) / omega / (high - low)
        if c1 <= 0:
            raise BenchError(f"varactor: capacitance does not grow with width at vtune {vtune}")
        if admittance[1, column].real <= 0:
            raise BenchError(f"varactor: no loss at vtune {vtune}, so no Q")
        table[vtune] = {"c0": float(admittance[0, column].imag / omega - c1 * low), "c1": float(c1),
                        "q": float(admittance[1, column].imag / admittance[1, column].real)}
    high_c = tank.worst_high(ends, lambda vtune: table[vtune]["c1"])
    low_c = tank.worst_low(ends, lambda vtune: table[vtune]["c1"])
    if high_c == low_c:
        raise BenchError("varactor: both tune ends give the same capacitance")
    return {"table": table, "high_c": high_c, "low_c": low_c, "ratio": table[high_c]["c1"] / table[low_c]["c1"]}


def varactor_swing_bench(runner, vcm):
    """Fundamental capacitance and conductance of the varactor network per side under a tank swing.

    Both tank nodes are driven in antiphase at each amplitude, at both tune ends and two widths. The
    staggered sections leave and enter inversion at different points of the cycle, so the tank takes
    this large-signal value at its own swing rather than the small-signal one."""
    lines, vectors = [], []
    index = 0
    for width in VARACTOR_WIDTHS:
        for vtune in VARACTOR_ENDS:
            for amplitude in VARACTOR_AMPLITUDES:
                lines += [f"xvar{index} vdd 0 p{index} n{index} t{index} vco_varactor wvar={width}",
                          f"vp{index} p{index} 0 dc {vcm:.4f} sin({vcm:.4f} {amplitude} {FREQUENCY:g})",
                          f"vn{index} n{index} 0 dc {vcm:.4f} sin({vcm:.4f} {-amplitude} {FREQUENCY:g})",
                          f"vt{index} t{index} 0 dc {vtune}"]
                vectors.append(f"i(vp{index})")
                index += 1
    runner.run("varactor_swing", runner.deck("varactor_swing.sp", cells=runner.folder / "window_cells.spice",
                                             instances="\n".join(lines), tran_vectors=" ".join(vectors),
                                             step=VARACTOR_STEP, stop=VARACTOR_STOP))
    data = read_table(runner.folder / "varactor_swing.txt", 1 + index)
    shape = (len(VARACTOR_WIDTHS), len(VARACTOR_ENDS), len(VARACTOR_AMPLITUDES), -1)
    return varactor_swing_fit(data[:, 0], -data[:, 1:].T.reshape(shape), VARACTOR_ENDS, VARACTOR_AMPLITUDES)


def fundamental(time, waves, amplitude, cycles, label):
    """Capacitance and conductance of currents driven by amplitude * sin(omega t), over the last CYCLES periods.

    waves holds the samples on its last axis; the quadrature part gives the capacitance and the in-phase
    part the conductance."""
    omega = 2 * math.pi * FREQUENCY
    start = time[-1] - cycles / FREQUENCY
    keep = time >= start - 1e-15
    if start <= 0 or np.count_nonzero(keep) < 8 * cycles:
        raise BenchError(f"{label}: transient too short to measure")
    t = time[keep]
    span = t[-1] - t[0]
    wave = np.asarray(waves)[..., keep]
    capacitance = np.trapezoid(wave * np.cos(omega * t), t, axis=-1) * 2 / span / (amplitude * omega)
    conductance = np.trapezoid(wave * np.sin(omega * t), t, axis=-1) * 2 / span / amplitude
    return capacitance, conductance


def varactor_swing_fit(time, currents, ends, amplitudes):
    """Lines over the width of the fundamental capacitance and conductance at each tune end and amplitude.

    currents is the current into the tank_p side, indexed [width, tune end, amplitude, sample], for a
    drive of amplitude * sin(omega t). Its quadrature part over the last VARACTOR_CYCLES periods gives
    the capacitance and its in-phase part the conductance of equation 16."""
    low, high = VARACTOR_WIDTHS
    fit = {}
    for column, vtune in enumerate(ends):
        rows = {"amplitudes": np.array(amplitudes, float), "c0": [], "c1": [], "g0": [], "g1": []}
        for step, amplitude in enumerate(amplitudes):
            capacitance, conductance = fundamental(time, currents[:, column, step], amplitude, VARACTOR_CYCLES,
                                                   "varactor swing")
            c1 = (capacitance[1] - capacitance[0]) / (high - low)
            g1 = (conductance[1] - conductance[0]) / (high - low)
            if c1 <= 0:
                raise BenchError(f"varactor swing: capacitance does not grow with width at vtune {vtune}")
            rows["c0"].append(capacitance[0] - c1 * low)
            rows["c1"].append(c1)
            rows["g0"].append(conductance[0] - g1 * low)
            rows["g1"].append(g1)
        fit[vtune] = {name: np.array(values, float) for name, values in rows.items()}
    return fit


def divider_instances(name, supply="s"):
    """A div2_cml and its route on tank nodes p{name} and n{name}, fed 50 uA from its own supply, its outputs on cmim dummies."""
    outputs = [f"{node}{name}" for node in ("dip", "din", "dqp", "dqn")]
    lines = [f"vdd{supply}{name} {supply}{name} 0 dc {{vdd}}",
             f"iib{name} {supply}{name} dib{name} {SINK_AMPS:g}",
             f"xdiv{name} {supply}{name} 0 p{name} n{name} {' '.join(outputs)} dib{name} div2_cml",
             f"crp{name} p{name} 0 {ROUTE_GROUND:.4g}",
             f"crn{name} n{name} 0 {ROUTE_GROUND:.4g}",
             f"crc{name} p{name} n{name} {ROUTE_COUPLING:.4g}"]
    lines += [f"xdummy{node} {node} 0 cap_cmim w={DUMMY_SIDE}u l={DUMMY_SIDE}u" for node in outputs]
    # Start the latches off balance, because a symmetric drive never moves them from it
    lines.append(".ic " + " ".join(f"v({node})={level}" for node, level in zip(outputs, (1.1, 0.8, 1.1, 0.8))))
    return lines


def divider_bench(runner, vcm):
    """Fundamental capacitance and conductance per side of the divider and its route on a driven tank swing."""
    lines, vectors = [], []
    for index, amplitude in enumerate(DIVIDER_AMPLITUDES):
        name = f"d{index}"
        lines += divider_instances(name)
        lines += [f"vp{name} p{name} 0 dc {vcm:.4f} sin({vcm:.4f} {amplitude} {FREQUENCY:g})",
                  f"vn{name} n{name} 0 dc {vcm:.4f} sin({vcm:.4f} {-amplitude} {FREQUENCY:g})"]
        vectors.append(f"i(vp{name})")
    runner.run("divider", runner.deck("divider.sp", cells=runner.folder / "window_cells.spice",
                                      instances="\n".join(lines), tran_vectors=" ".join(vectors),
                                      step=DIVIDER_STEP, stop=DIVIDER_STOP))
    data = read_table(runner.folder / "divider.txt", 1 + len(vectors))
    return divider_fit(data[:, 0], -data[:, 1:].T, DIVIDER_AMPLITUDES)


def divider_fit(time, currents, amplitudes):
    """Capacitance and conductance per side at each amplitude, from the fundamental of the current into tank_p.

    currents is indexed [amplitude, sample], for a drive of amplitude * sin(omega t)."""
    pairs = [fundamental(time, wave, amplitude, DIVIDER_CYCLES, "divider")
             for wave, amplitude in zip(currents, amplitudes)]
    c, g = [float(pair[0]) for pair in pairs], [float(pair[1]) for pair in pairs]
    if min(c) <= 0:
        raise BenchError("divider: the input shows no capacitance")
    return {"amplitudes": np.array(amplitudes, float), "c": np.array(c), "g": np.array(g)}


def rest_bench(runner, vco, vcm, vdd):
    lines, vectors = [], []
    for code in CODES:
        bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
        levels = ["high" if bit else "0" for bit in bits]
        lines += [f"xrest{code} vdd 0 p{code} n{code} tune {' '.join(levels)} high vco_rest",
                  f"vp{code} p{code} 0 dc {vcm} ac 1",
                  f"vn{code} n{code} 0 dc {vcm} ac 1 180"]
        vectors.append(f"i(vp{code})")
    runner.run("rest", runner.deck("rest.sp", cells=runner.folder / "window_cells.spice", vtune=0.57,
                                   vcm=round(vcm, 4), instances="\n".join(lines),
                                   ac_vectors=" ".join(vectors), frequency=FREQUENCY))
    currents = -complex_columns(read_table(runner.folder / "rest.txt", 1 + 2 * len(CODES), rows=1)[0], len(CODES))
    return rest_fit(currents)


def rest_fit(codes):
    omega = 2 * math.pi * FREQUENCY
    rest = {"c": {}, "g": {}}
    for code, admittance in zip(CODES, codes):
        rest["c"][code] = admittance.imag / omega
        rest["g"][code] = max(admittance.real, 0.0)
    if rest["c"][0] <= rest["c"][7]:
        raise BenchError("bank: code 0 does not hold more capacitance than code 7")
    return rest


# Grid simulation

def grid_instances(width, cvmax, wvar, cases, prefix, fit, probe=False, divider=False):
    lines = []
    for index, (code, vtune) in enumerate(cases):
        name = f"{prefix}{index}"
        bits = ["high" if (code >> bit) & 1 else "0" for bit in (2, 1, 0)]
        lines += [f"xsink{name} ib{name} vbias 0 window_sink",
                  f"vt{name} t{name} 0 dc {vtune}"]
        lines += divider_instances(name, supply="sd") if divider else [f"xload{name} p{name} n{name} window_load"]
        if probe:
            lines += [f"xdut{name} vdd 0 p{name} n{name} t{name} {' '.join(bits)} ib{name} vco wn={width:g} wvar={wvar:.4g}",
                      f"ip{name} 0 p{name} dc 0 ac 0.5",
                      f"in{name} 0 n{name} dc 0 ac 0.5 180",
                      f"ridle{name} vdd bi{name} 10k",
                      f"xidle{name} vdd 0 pi{name} ni{name} t{name} {' '.join(bits)} bi{name} vco wn={width:g} wvar={wvar:.4g}",
                      f"xloadi{name} pi{name} ni{name} window_load",
                      f"iip{name} 0 pi{name} dc 0 ac 0.5",
                      f"iin{name} 0 ni{name} dc 0 ac 0.5 180"]
        else:
            lines += [f"vdd{name} s{name} 0 dc {{vdd}}",
                      f"chold{name} ib{name} 0 {HOLD_FARADS:g}",
                      f"xdut{name} s{name} 0 p{name} n{name} t{name} {' '.join(bits)} ib{name} vco wn={width:g} wvar={wvar:.4g}",
                      f"ikick{name} p{name} 0 pulse(0 100u 0.1n 20p 20p 50p 1)"]
    return lines


def grid_cases(fit):
    varactor = fit["varactor"]
    return [(0, varactor["high_c"]), (0, varactor["low_c"]), (7, varactor["low_c"]), (7, varactor["high_c"])]


def startup_bench(runner, fit, points):
    """Start-up loop gain of every grid case, read as the start-up row reads it.

    The biased tank's differential admittance is compared at its resonance with that of a copy whose
    tail is off, so the pair's own output conductance counts against its gain and not as tank loss.
    Each grid point gets its own sweep. One deck of all 128 oscillators spent about 60 s in netlist
    expansion and the solver's first ordering, against under 2 s for the whole of a one-point deck."""
    cases = grid_cases(fit)
    gains = []
    for number, (width, cvmax, wvar) in enumerate(points):
        lines = grid_instances(width, cvmax, wvar, cases, f"g{number}c", fit, probe=True)
        vectors = []
        for index in range(len(cases)):
            name = f"g{number}c{index}"
            vectors += [f"v(p{name})-v(n{name})", f"v(pi{name})-v(ni{name})"]
        run = f"startup{number}"
        runner.run(run, runner.deck("startup.sp", cells=runner.folder / "window_cells.spice",
                                    fixtures=runner.folder / "fixtures.spice", instances="\n".join(lines),
                                    ac_vectors=" ".join(vectors), points=STARTUP_POINTS, f_start=STARTUP_START,
                                    f_stop=STARTUP_STOP, name=run))
        data = read_table(runner.folder / f"{run}.txt", 1 + 2 * len(vectors), rows=STARTUP_POINTS)
        frequency = data[:, 0]
        per_case = []
        for index in range(len(cases)):
            column = 2 * index
            biased = 0.5 / (data[:, 2 * column + 1] + 1j * data[:, 2 * column + 2])
            idle = 0.5 / (data[:, 2 * column + 3] + 1j * data[:, 2 * column + 4])
            per_case.append(tank_gain(frequency, biased, idle))
        gains.append(per_case)
    return gains


def tank_gain(frequency, biased, idle):
    """Net negative conductance of the biased tank over the idle tank's loss, where the biased susceptance rises through zero; 0 without one."""
    rising = np.nonzero((biased.imag[:-1] < 0) & (biased.imag[1:] >= 0))[0]
    if rising.size != 1:
        return 0.0
    index = rising[0]
    share = -biased.imag[index] / (biased.imag[index + 1] - biased.imag[index])
    active = biased.real[index] + share * (biased.real[index + 1] - biased.real[index])
    loss = idle.real[index] + share * (idle.real[index + 1] - idle.real[index])
    if loss <= 0:
        raise BenchError("grid: the idle tank shows no loss at the resonance")
    return float((loss - active) / loss)


def waveform_figures(time, positive, negative, supply, settled, tail=None):
    """Frequency, single-ended peak swing, mean supply current and tail peak after the settling time."""
    time, positive, negative, supply = map(np.asarray, (time, positive, negative, supply))
    keep = time >= settled
    if np.count_nonzero(keep) < 20:
        raise BenchError("grid: transient too short to measure")
    t, difference = time[keep], (positive - negative)[keep]
    rising = np.nonzero((difference[:-1] < 0) & (difference[1:] >= 0))[0]
    crossings = t[rising] - difference[rising] * (t[rising + 1] - t[rising]) / (difference[rising + 1] - difference[rising])
    current = float(np.trapezoid(np.abs(supply[keep]), t) / (t[-1] - t[0]))
    swing = float(np.max(positive[keep]) - np.min(positive[keep])) / 2
    figures = {"started": True, "f": 0.0, "swing": swing, "current": current,
               "tail_peak": float(np.max(np.asarray(tail)[keep])) if tail is not None else None}
    if crossings.size < 5 or np.max(np.abs(difference)) < STARTED_VOLTS:
        return {**figures, "started": False}
    return {**figures, "f": float((crossings.size - 1) / (crossings[-1] - crossings[0]))}


def transient_bench(runner, fit, number, width, cvmax, wvar, divider=False):
    cases = grid_cases(fit)
    lines = grid_instances(width, cvmax, wvar, cases, f"g{number}c", fit, divider=divider)
    vectors = []
    for index in range(len(cases)):
        name = f"g{number}c{index}"
        vectors += [f"v(p{name})", f"v(n{name})", f"i(vdd{name})", f"v(xdut{name}.{fit['pair']['tail_node']})"]
    name = f"grid{number}"
    runner.run(name, runner.deck("grid.sp", cells=runner.folder / "window_cells.spice",
                                 fixtures=runner.folder / "fixtures.spice", instances="\n".join(lines),
                                 tran_vectors=" ".join(vectors), step=TRAN_STEP, stop=TRAN_STOP, name=name))
    data = read_table(runner.folder / f"{name}.txt", 1 + len(vectors))
    figures = []
    for index in range(len(cases)):
        column = 4 * index
        figures.append(waveform_figures(data[:, 0], data[:, column + 1], data[:, column + 2], data[:, column + 3],
                                        TRAN_SETTLED, data[:, column + 4]))
    return figures


def simulated_margins(figures, gains, fit, targets, width):
    """The same lines as the window, read from the transistor-level runs of one grid point.

    The maximum tank-voltage line reads the tail node's peak in each run against the tail's
    saturation voltage, as the window does."""
    bottom, _, top, _ = figures
    started = all(case["started"] for case in figures)
    least_swing = tank.worst_low(figures, lambda case: case["swing"])["swing"]
    highest_tail = tank.worst_high(figures, lambda case: case["tail_peak"])["tail_peak"]
    vmax = (fit["vdd"] - highest_tail) / fit["tail"]["vsat"] - 1
    gain = min(gains)
    if not started:
        return {"high": -1.0, "low": -1.0, "fine": -1.0, "vmin": -1.0, "vmax": vmax,
                "startup": min(gain / targets["gain"] - 1, -1e-3)}
    band_ranges = [tank.tune_range(figures[0]["f"], figures[1]["f"]), tank.tune_range(figures[2]["f"], figures[3]["f"])]
    return {"high": top["f"] / targets["f_high"] - 1,
            "low": 1 - bottom["f"] / targets["f_low"],
            "fine": min(band_ranges) / targets["fine"] - 1,
            "vmin": least_swing / targets["swing_min"] - 1,
            "vmax": vmax,
            "startup": gain / targets["gain"] - 1}


def compare(point, predicted, simulated):
    """A disagreement line for a point whose window verdict and simulated verdict differ, else None."""
    inside, failed = tank.verdict(predicted)
    passed, missed = tank.verdict(simulated)
    if inside == passed:
        return None
    width, cvmax = point
    told = "inside" if inside else "outside (" + ", ".join(failed) + ")"
    found = "meets every line" if passed else "misses " + ", ".join(missed)
    return f"miss wn={width:g} cvmax={cvmax * 1e12:.2f}p predicted {told}, simulated {found}"


# Window

def ascii_map(margins, cvmaxes):
    """Text picture of the plane: '#' inside, else the letter of the first line missed."""
    letters = {"high": "H", "low": "L", "fine": "F", "vmin": "m", "vmax": "M", "startup": "S"}
    rows = []
    for row in range(len(PLANE_WVAR) - 1, -1, -1):
        text = ""
        for column in range(len(PLANE_WIDTHS)):
            missed = [letters[name] for name in letters if margins[name][row, column] <= 0]
            text += missed[0] if missed else "#"
        rows.append(f"wvar {PLANE_WVAR[row]:3.0f} ({cvmaxes[row] * 1e12:4.2f}p) {text}")
    rows.append(f"wn {PLANE_WIDTHS[0]:g} to {PLANE_WIDTHS[-1]:g} um")
    return rows


# Corner files and the common point

def write_corner(path, corner, margins):
    record = {"corner": corner, "widths": PLANE_WIDTHS.tolist(), "wvar": PLANE_WVAR.tolist(),
              "margins": {name: margins[name].tolist() for name in LINES}}
    Path(path).write_text(json.dumps(record) + "\n")


def read_corner(path):
    """One corner's margins over the plane; a missing, garbled or foreign file is refused."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no corner file")
    try:
        record = json.loads(path.read_text())
        corner = record["corner"]
        widths = np.array(record["widths"], float)
        wvar = np.array(record["wvar"], float)
        margins = {name: np.array(record["margins"][name], float) for name in LINES}
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path}: garbled corner file ({error!r})") from None
    if not isinstance(corner, str) or not corner:
        raise BenchError(f"{path}: corner file names no corner")
    for name, values in margins.items():
        if values.shape != (len(wvar), len(widths)) or not np.all(np.isfinite(values)):
            raise BenchError(f"{path}: line {name} does not cover the plane with finite margins")
    return {"corner": corner, "widths": widths, "wvar": wvar, "margins": margins, "path": str(path)}


def choose_common(records):
    """Point of the plane with the largest least margin over every line at every corner.

    The corners are sorted by name first, so the order of the files cannot change the answer."""
    if not records:
        raise BenchError("no corner files")
    records = sorted(records, key=lambda record: record["corner"])
    names = [record["corner"] for record in records]
    if len(set(names)) != len(names):
        raise BenchError(f"a corner is given twice: {' '.join(names)}")
    widths, wvar = records[0]["widths"], records[0]["wvar"]
    for record in records[1:]:
        if not (np.array_equal(record["widths"], widths) and np.array_equal(record["wvar"], wvar)):
            raise BenchError(f"{record['path']}: plane differs from {records[0]['path']}")
    least = np.min(np.stack([margin for record in records for margin in record["margins"].values()]), axis=0)
    row, column = np.unravel_index(int(np.argmax(least)), least.shape)
    worst = {}
    for record in records:
        name = min(LINES, key=lambda line: (record["margins"][line][row, column], line))
        worst[record["corner"]] = (name, float(record["margins"][name][row, column]))
    inside = np.count_nonzero(least > 0)
    return {"wn": float(widths[column]), "wvar": float(wvar[row]), "least": float(least[row, column]),
            "worst": worst, "inside": int(inside)}


def choose_main(paths):
    say(f"reading {len(paths)} corner files")
    records = [read_corner(path) for path in paths]
    point = choose_common(records)
    say(f"{point['inside']} plane points lie inside the window at every corner")
    for corner, (name, margin) in point["worst"].items():
        say(f"{corner}: least margin {margin:.1%} on the {name} line")
    if point["least"] <= 0:
        say(f"the common window is empty; the point below misses its worst line by {-point['least']:.1%}")
    print(f"wn_um = {point['wn']:g}")
    print(f"wvar_um = {point['wvar']:g}")
    print(f"least_margin_pct = {point['least'] * 100:.2f}")


def design_point(vco):
    """Default wn and wvar of the committed oscillator."""
    values = dict(word.split("=", 1) for word in vco["params"].split())
    try:
        return float(values["wn"]), float(values["wvar"])
    except (KeyError, ValueError):
        raise BenchError(f"vco: defaults '{vco['params']}' hold no plain wn and wvar") from None


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise SystemExit(f"window: {missing} is not set; run through signoff") from None
    try:
        spice.write_spiceinit(str(folder))
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    targets = {**TARGETS, **TARGETS_COMMON}
    header_text = header.read_text()

    # Read the oscillator
    say(f"reading vco at {corner}")
    vco = read_vco(netlist.read_text())
    (folder / "window_cells.spice").write_text(netlist.read_text() + "\n" + subcircuits(vco))
    (folder / "fixtures.spice").write_text((BENCHES / "fixtures.sp").read_text())
    runner = Runner(folder, header, folder / "window_cells.spice")

    # Measure the devices
    say("coil bench")
    coil = coil_bench(runner, vco, header_text)
    say(f"coil Ls {coil['Ls'] * 1e9:.3f} nH, Rs {coil['Rs']:.3f} ohm, C_L {coil['CL'] * 1e15:.1f} fF, Rp {coil['Rp']:.0f} ohm per side")
    say("tail bench")
    tail = tail_bench(runner, vdd)
    say(f"tail {tail['current'] * 1e3:.3f} mA, leaves saturation below {tail['vsat'] * 1e3:.0f} mV, so its node must stay under {tail['vmax']:.3f} V")
    say("cross-coupled pair bench")
    pair = core_bench(runner, vco)
    say(f"pair muCox n {pair['mucox_n'] * 1e6:.1f} uA/V2, p {pair['mucox_p'] * 1e6:.1f} uA/V2, lambda n {pair['lambda_n']:.3g}, "
        f"p {pair['lambda_p']:.3g}, C {pair['c0'] * 1e15:.1f} fF + {pair['c1'] * 1e15:.2f} fF/um")
    say(f"pair fit error gm {pair['error']['gm']:.1%}, go {pair['error']['go']:.1%}, C {pair['error']['c']:.1%}")
    say("driven swing bench")
    pair["swing"] = swing_bench(runner, pair, coil)
    say("third harmonic on the drive at wn 110 " + ", ".join(f"{amplitude:g} V {share:.1%}" for amplitude, share
                                                        in zip(SWING_AMPLITUDES, pair["swing"]["third"][CORE_WIDTHS.index(110)])))
    say("pair C per um at " + ", ".join(f"{amplitude:g} V {c1 * 1e15:.2f} fF" for amplitude, c1
                                        in zip(pair["swing"]["amplitudes"], pair["swing"]["c1"])))
    say("tail peak at 0.5 V swing " + ", ".join(f"wn {width:g} {peak:.3f} V" for width, peak
                                                 in zip(pair["widths"], pair["swing"]["tail_peak"][:, SWING_AMPLITUDES.index(0.5)])))
    vcm = float(np.interp(80, pair["widths"], pair["vcm"]))
    say(f"tank bias {vcm:.3f} V")
    say("varactor bench")
    varactor = varactor_bench(runner, vco, vcm)
    ends = varactor["table"]
    say(f"varactor {varactor['ratio']:.2f} between tune ends, high capacitance at vtune {varactor['high_c']} V, "
        f"{ends[varactor['high_c']]['c1'] * 1e15:.2f} fF/um small-signal")
    say("driven varactor bench")
    varactor["swing"] = varactor_swing_bench(runner, vcm)
    for end in VARACTOR_ENDS:
        swing = varactor["swing"][end]
        say(f"varactor at {end} V per um " + ", ".join(f"{amplitude:g} V {c1 * 1e15:.2f} fF"
                                                     for amplitude, c1 in zip(swing["amplitudes"], swing["c1"])))
    say("bank bench")
    rest = rest_bench(runner, vco, vcm, vdd)
    say("bank " + " ".join(f"{code}:{rest['c'][code] * 1e15:.0f}fF" for code in CODES))
    say("divider bench")
    divider = divider_bench(runner, vcm)
    say(f"route per side {ROUTE_GROUND * 1e15:.2f} fF to ground and {ROUTE_COUPLING * 1e15:.2f} fF to the other side")
    say("divider and route per side " + ", ".join(f"{amplitude:g} V {c * 1e15:.1f} fF {g * 1e6:.0f} uS" for amplitude, c, g
                                        in zip(divider["amplitudes"], divider["c"], divider["g"])))
    grid_load = float(np.interp(GRID_AMPLITUDE, divider["amplitudes"], divider["c"]))
    side = math.sqrt(grid_load / CMIM_DENSITY)
    load = string.Template((BENCHES / "load.sp").read_text()).substitute(load_side=round(side, 3))
    (folder / "load.spice").write_text(load)
    fit = {"coil": coil, "tail": tail, "pair": pair, "varactor": varactor, "rest": rest, "divider": divider, "vdd": vdd}
    say("largest swing with the tail saturated " + ", ".join(f"wn {width:g} {tank.tank_voltage_max(fit, width):.3f} V"
                                                             for width in (60, 90, 120, 150, 180)))

    # Map the window
    cvmaxes = np.array([tank.varactor_cvmax(fit, wvar) for wvar in PLANE_WVAR])
    say(f"mapping {len(PLANE_WIDTHS)} x {len(PLANE_WVAR)} points, targets {targets['f_low'] / 1e9:.2f} to {targets['f_high'] / 1e9:.2f} GHz")
    margins = tank.window_map(fit, PLANE_WIDTHS, cvmaxes, targets)
    for row in ascii_map(margins, cvmaxes):
        say(row)
    write_corner(folder / "window.json", corner, margins)
    say(f"corner lines written to {folder / 'window.json'}")
    width, cvmax, least = tank.choose(margins, PLANE_WIDTHS, cvmaxes)
    if least > 0:
        say(f"best point of this corner has {least:.1%} least margin")
    else:
        say(f"the window is empty at this corner; the point below misses its worst line by {-least:.1%}")
    print(f"corner_wn_um = {width:g}")
    print(f"corner_wvar_um = {tank.varactor_width(fit, cvmax):.0f}")
    print(f"corner_cvmax_ff = {cvmax * 1e15:.0f}")

    # Place the committed point
    design_wn, design_wvar = design_point(vco)
    design, design_figures = tank.lines(fit, design_wn, tank.varactor_cvmax(fit, design_wvar), targets)
    name = min(LINES, key=lambda line: (design[line], line))
    say(f"committed wn={design_wn:g} wvar={design_wvar:g} (cvmax {tank.varactor_cvmax(fit, design_wvar) * 1e15:.0f} fF): "
        f"f {design_figures['f_bottom'] / 1e9:.3f}-{design_figures['f_top'] / 1e9:.3f} GHz fine {design_figures['fine']:.1%} "
        f"swing {design_figures['swing_min']:.2f}-{design_figures['swing_max']:.2f} V gain {design_figures['gain']:.2f} "
        f"tail peak {design_figures['tail_peak']:.3f} V at {design_figures['amplitude']:.2f} V, least margin on {name}")
    print(f"design_margin_pct = {design[name] * 100:.2f}")
    print(f"design_inside = {1 if design[name] > 0 else 0}")

    # Simulate the grid
    points = [(width, cvmax) for cvmax in GRID_CVMAX for width in GRID_WIDTHS]
    sized = [(width, cvmax, tank.varactor_width(fit, cvmax)) for width, cvmax in points]
    say(f"start-up gain of {len(points)} grid points")
    gains = startup_bench(runner, fit, sized)
    misses = 0
    for number, ((width, cvmax, wvar), gain) in enumerate(zip(sized, gains)):
        say(f"grid point {number + 1} of {len(points)}: wn={width:g} cvmax={cvmax * 1e12:.2f}p wvar={wvar:.1f}")
        predicted, model = tank.lines(fit, width, cvmax, targets)
        figures = transient_bench(runner, fit, number, width, cvmax, wvar)
        simulated = simulated_margins(figures, gain, fit, targets, width)
        say(f"  window f {model['f_bottom'] / 1e9:.3f}-{model['f_top'] / 1e9:.3f} GHz fine {model['fine']:.1%} "
            f"swing {model['swing_min']:.2f}-{model['swing_max']:.2f} V gain {model['gain']:.2f} "
            f"tail peak {model['tail_peak']:.3f} V; "
            f"simulated f {figures[0]['f'] / 1e9:.3f}-{figures[2]['f'] / 1e9:.3f} GHz "
            f"swing {min(case['swing'] for case in figures):.2f}-{max(case['swing'] for case in figures):.2f} V "
            f"gain {min(gain):.2f} tail peak {max(case['tail_peak'] for case in figures):.3f} V")
        say(f"  window misses {', '.join(tank.verdict(predicted)[1]) or 'nothing'}; "
            f"simulation misses {', '.join(tank.verdict(simulated)[1]) or 'nothing'}")
        line = compare((width, cvmax), predicted, simulated)
        if line:
            misses += 1
            say(line)
    # Simulate the committed point for the frequency lines' error
    say(f"committed point transient: wn={design_wn:g} wvar={design_wvar:g}")
    committed = transient_bench(runner, fit, len(points), design_wn, tank.varactor_cvmax(fit, design_wvar), design_wvar,
                                divider=True)
    if not all(case["started"] for case in committed):
        raise BenchError("the committed point did not start in its transient")
    errors = {"top": design_figures["f_top"] / committed[2]["f"] - 1, "bottom": design_figures["f_bottom"] / committed[0]["f"] - 1}
    for label, (code, end) in (("top", (7, fit["varactor"]["low_c"])), ("bottom", (0, fit["varactor"]["high_c"]))):
        case = tank.evaluate(fit, design_wn, tank.varactor_cvmax(fit, design_wvar), code, end)
        say(f"committed band {label} per side at {case['amplitude']:.3f} V: pair {case['cpair'] * 1e15:.1f} fF, "
            f"varactor {case['cv'] * 1e15:.1f} fF, bank {case['cbank'] * 1e15:.1f} fF, divider and route {case['cload'] * 1e15:.1f} fF, "
            f"coil {fit['coil']['CL'] * 1e15:.1f} fF")
    say(f"committed point simulated f {committed[0]['f'] / 1e9:.3f}-{committed[2]['f'] / 1e9:.3f} GHz, "
        f"window reads the band top {errors['top']:+.1%} and the band bottom {errors['bottom']:+.1%} off")
    say(f"{runner.runs} ngspice runs took {runner.cpu:.0f} s of CPU")
    print(f"grid_points = {len(points)}")
    print(f"disagreements = {misses}")
    print(f"line_error_pct = {max(abs(value) for value in errors.values()) * 100:.2f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--choose"]:
            choose_main(sys.argv[2:])
        else:
            main()
    except (BenchError, ValueError) as error:
        print(f"window: failed: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"cpu_s = {spice.cpu_seconds():.1f}", flush=True)
