# Cancelling DAC bench

import os
import re
import sys

import numpy as np

BENCH = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(BENCH, ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import spice  # noqa: E402

REFERENCE_DECK = os.path.join(BENCH, "qnc_reference.sp")
PULSE_DECK = os.path.join(BENCH, "qnc.sp")
NODESETS = os.path.join(BENCH, "qnc_nodesets.txt")
TABLE = "qnc_charges.txt"
COLUMNS = ("index_row", "level_v", "q", "charge_c", "width_s")

CODE = 8
LEVELS = (0.30, 0.57, 0.85)
WORDS = (15, -15, 0)
CORE_PERIODS = 4
STEPS_PER_PERIOD = 16

# A pulse narrower or wider than this is a failed stimulus, not a DAC figure
WIDTH_RANGE_S = (1.9e-9, 2.1e-9)


class BenchError(Exception):
    """A bench output that is missing, garbled or outside the run."""


def say(text):
    print(f"qnc_post: {text}", flush=True)


def read_table(path):
    """Rows of the pulse deck's table, indexed by level and word: (charge, pulse width)."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no bench output")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise BenchError(f"{path}: expected the columns {' '.join(COLUMNS)}")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]], dtype=float)
    except ValueError as error:
        raise BenchError(f"{path}: garbled bench output ({error})") from None
    if data.ndim != 2 or data.shape[0] == 0 or data.shape[1] != len(COLUMNS):
        raise BenchError(f"{path}: expected rows of {len(COLUMNS)} values")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    rows = {}
    for _, level, word, charge, width in data:
        key = (round(level, 3), int(round(word)))
        if key[0] not in LEVELS or key[1] not in WORDS or abs(word - key[1]) > 1e-9:
            raise BenchError(f"{path}: a pulse at {level:g} V and q = {word:g} is not in the run")
        if key in rows:
            raise BenchError(f"{path}: the pulse at {level:g} V and q = {word:g} appears twice")
        if not WIDTH_RANGE_S[0] < width < WIDTH_RANGE_S[1]:
            raise BenchError(f"{path}: a pulse width of {width * 1e9:g} ns at {level:g} V")
        rows[key] = (charge, width)
    missing = [f"{level:g} V, q = {word}" for level in LEVELS for word in WORDS if (level, word) not in rows]
    if missing:
        raise BenchError(f"{path}: no pulse at {'; '.join(missing)}")
    return rows


def slope(words, charges):
    """Least-squares charge per step of q through the given words."""
    words = np.asarray(words, dtype=float)
    charges = np.asarray(charges, dtype=float)
    return float(np.polyfit(words, charges, 1)[0])


def level_figures(charges, pump_a, width_s):
    """Charge per step of each sign, their errors against Icp T / 16, the INL and the offset at one level.

    charges maps each word to its pulse's charge. T is the measured pulse width over its four core
    periods, so that the stimulus's own width error stays out of the DAC's gain."""
    step = pump_a * width_s / CORE_PERIODS / STEPS_PER_PERIOD
    if step <= 0:
        raise BenchError(f"pump current {pump_a:g} A gives no step")
    positive = [word for word in sorted(charges) if word >= 0]
    negative = [word for word in sorted(charges) if word <= 0]
    if len(positive) < 2 or len(negative) < 2 or 0 not in charges:
        raise BenchError("each sign needs q = 0 and at least one other word")
    rising = slope(positive, [charges[word] for word in positive])
    falling = slope(negative, [charges[word] for word in negative])
    words = sorted(charges)
    fit = np.polyfit(words, [charges[word] for word in words], 1)
    deviation = [charges[word] - np.polyval(fit, word) for word in words]
    return {
        "step_positive_c": rising,
        "step_negative_c": falling,
        "gain_positive_pct": (rising / step - 1) * 100,
        "gain_negative_pct": (falling / step - 1) * 100,
        "halves_pct": (rising - falling) / ((rising + falling) / 2) * 100,
        "inl_lsb": float(max(abs(value) for value in deviation) / fit[0]),
        "offset_c": charges[0],
    }


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise BenchError("no value to pick a worst from")
    return max(values, key=abs)


def figures(rows, pump):
    """Bench figures from the pulse table and the pump's current at each level."""
    result = {}
    per_level = {}
    for level in LEVELS:
        if level not in pump:
            raise BenchError(f"no pump current at {level:g} V")
        charges = {word: rows[(level, word)][0] for word in WORDS}
        widths = {rows[(level, word)][1] for word in WORDS}
        if len(widths) != 1:
            raise BenchError(f"the pulses at {level:g} V report different widths")
        width = widths.pop()
        per_level[level] = level_figures(charges, pump[level], width)
        per_level[level]["width_s"] = width
    for level, values in per_level.items():
        tag = f"{round(level * 100):03d}"
        result[f"step_positive_{tag}_fc"] = values["step_positive_c"] * 1e15
        result[f"step_negative_{tag}_fc"] = values["step_negative_c"] * 1e15
    gains = [values[name] for values in per_level.values() for name in ("gain_positive_pct", "gain_negative_pct")]
    result["gain_error_pct"] = abs(worst(gains))
    result["gain_signed_pct"] = worst(gains)
    result["halves_error_pct"] = abs(worst(values["halves_pct"] for values in per_level.values()))
    result["inl_lsb"] = max(values["inl_lsb"] for values in per_level.values())
    result["offset_fc"] = worst(values["offset_c"] for values in per_level.values()) * 1e15
    result["clk_width_ps"] = worst(values["width_s"] for values in per_level.values()) * 1e12
    return result, per_level


def node_fractions(text, vdd):
    """Each node's voltage as a fraction of vdd, from wrnodev's .ic lines."""
    fractions = {}
    for match in re.finditer(r"^\.ic v\((\S+)\) = (\S+)$", text, re.M):
        fractions[match[1]] = float(match[2]) / vdd
    if not fractions:
        raise BenchError("the reference deck wrote no node voltages")
    return fractions


def read_fractions(path):
    """The committed node fractions, or none if the file is missing."""
    if not os.path.isfile(path):
        say(f"no {os.path.basename(path)}, so the operating points start from nothing")
        return {}
    fractions = {}
    with open(path) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                node, value = line.split()
                fractions[node] = float(value)
    return fractions


def write_nodesets(path, fractions, vdd, prefix=""):
    """Nodesets at this supply for the nodes that start with prefix.

    They only move where each operating point's iteration starts, never where it ends. ngspice refuses
    an expression on a node that a deck lacks, so the values are written as numbers."""
    with open(path, "w") as handle:
        for node, fraction in sorted(fractions.items()):
            if node.startswith(prefix):
                handle.write(f".nodeset v({node})={fraction * vdd:.6f}\n")


def pump_currents(log):
    """The pump's sink current at each level and the DAC's reference, from the reference deck's log."""
    pump = {level: spice.echoed(log, f"pump_{round(level * 100):03d}_a") for level in LEVELS}
    reference = spice.echoed(log, "reference_a")
    for level, current in pump.items():
        if not current > 0:
            raise BenchError(f"pump current {current:g} A at {level:g} V")
    if not reference > 0:
        raise BenchError(f"reference current {reference:g} A")
    return pump, reference


def run(corner):
    """Run both decks of the sample and return its figures."""
    fractions = read_fractions(NODESETS)
    reference_nodesets = os.path.join(corner.folder, "qnc_reference_nodesets.inc")
    pulse_nodesets = os.path.join(corner.folder, "qnc_nodesets.inc")
    write_nodesets(reference_nodesets, fractions, corner.vdd)
    write_nodesets(pulse_nodesets, fractions, corner.vdd, "xdac.")
    values = {"header": corner.header, "netlist": corner.netlist, "nodesets": reference_nodesets, "code": CODE}
    log = spice.simulate(corner.folder, "qnc_reference", spice.fill(REFERENCE_DECK, values)).log
    pump, reference = pump_currents(log)
    say(f"reference {reference * 1e6:.4f} uA, pump {', '.join(f'{pump[level] * 1e6:.3f}' for level in LEVELS)} uA "
        f"at {', '.join(f'{level:.2f}' for level in LEVELS)} V")
    if os.environ.get("QNC_NODESETS"):
        with open(os.path.join(corner.folder, "qnc_reference.ic")) as handle:
            fractions = node_fractions(handle.read(), corner.vdd)
        with open(os.environ["QNC_NODESETS"], "w") as handle:
            handle.write("# Node voltages of the reference deck at tt without mismatch, as fractions of vdd\n")
            handle.writelines(f"{node} {fraction:.6f}\n" for node, fraction in sorted(fractions.items()))
        say(f"wrote {len(fractions)} node voltages into {os.environ['QNC_NODESETS']}")
    values["reference"] = f"{reference:.9e}"
    values["nodesets"] = pulse_nodesets
    log = spice.simulate(corner.folder, "qnc", spice.fill(PULSE_DECK, values)).log
    rows = read_table(os.path.join(corner.folder, TABLE))
    result, per_level = figures(rows, pump)
    for level, level_values in per_level.items():
        say(f"{level:.2f} V: {level_values['step_positive_c'] * 1e15:.4f} and {level_values['step_negative_c'] * 1e15:.4f} fC "
            f"a step, gain {level_values['gain_positive_pct']:+.3f} and {level_values['gain_negative_pct']:+.3f} %, "
            f"halves {level_values['halves_pct']:+.3f} %, offset {level_values['offset_c'] * 1e15:+.3f} fC")
    result["pump_ua"] = pump[0.57] * 1e6
    result["reference_ua"] = reference * 1e6
    result["power_uw"] = spice.echoed(log, "power_w") * 1e6
    return result


def main():
    try:
        corner = spice.Corner()
        say(f"corner {corner.name}, {corner.vdd} V, {corner.temp} C, code {CODE}")
        spice.write_spiceinit(corner.folder)
        result = run(corner)
        result["cpu_s"] = spice.cpu_seconds()
    except (OSError, BenchError, spice.SimulationError, spice.MeasureError) as error:
        print(f"qnc_post: error: {error}", file=sys.stderr, flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
