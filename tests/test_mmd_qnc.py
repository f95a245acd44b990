"""Cancelling pulse check of the divider bench"""

import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "mmd.sp"
START = "* Check every qnc_clk pulse"
STOP = re.compile(r"^\s*if fastv eq 0\s*$")

PERIOD = 0.5e-9
EDGE = 30e-12
VDD = 1.2


def check_block():
    """The bench's qnc_clk check, from its first comment to the figures of the count check"""
    lines = BENCH.read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.strip().startswith(START))
    last = next(index for index in range(first, len(lines)) if STOP.match(lines[index]))
    return "\n".join(lines[first:last])


def pwl(name, node, edges, stop):
    """A PWL source from (time, level) steps with linear edges"""
    points = [(0.0, 0.0)]
    level = 0.0
    for time, new in edges:
        points.append((time, level))
        points.append((time + EDGE, new))
        level = new
    points.append((stop, level))
    text = " ".join(f"{time:.6e} {value * VDD:g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def divider(ratios, loads, start=2e-9):
    """div_clk rise times for the periods given, each high for 4 + (load mod 4) periods"""
    rises = []
    edges = []
    time = start
    for ratio, load in zip(ratios, loads):
        rises.append(time)
        edges.append((time, 1.0))
        edges.append((time + (4 + load % 4) * PERIOD, 0.0))
        time += ratio * PERIOD
    return rises, edges, time


def run_check(ratios, loads, pulses, seen=None, stop=None, qnc=True):
    """Run the bench's check on div_clk and qnc_clk steps, and return its figures and output"""
    rises, div_edges, end = divider(ratios, loads)
    stop = stop or end + 2e-9
    if seen is None:
        seen = {8 + load for load in loads[2:-1]}
    crossings = [time + EDGE / 2 for time in rises]
    lines = ["qnc check", pwl("vdiv", "div_clk", div_edges, stop)]
    if qnc:
        lines.append(pwl("vqnc", "qnc_clk", pulses, stop))
    lines += [".control", "set num_threads=1", f"tran 2p {stop:.6e}",
              f"let vth = {VDD / 2}", f"let tper = {PERIOD}", f"let tstop = {stop:.6e}", "set fc = 2e9", "let f = 2e9",
              f"let nrise = {len(rises)}", "let rises = vector(64)*0", "let loads = vector(64)*0",
              "let seen = vector(16)*0"]
    for index, (time, load) in enumerate(zip(crossings, loads)):
        lines.append(f"let rises[{index}] = {time:.6e}")
        lines.append(f"let loads[{index}] = {load}")
    for ratio in sorted(seen):
        lines.append(f"let seen[{ratio}] = 1")
    lines += [check_block(), ".endc", ".end", ""]
    folder = tempfile.mkdtemp(prefix="qnc_")
    try:
        deck = os.path.join(folder, "qnc.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(lines))
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    finally:
        shutil.rmtree(folder)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.match(r"^(qnc_\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, done.stdout + done.stderr


def pulses_after(ratios, loads, errors, delay=20e-12):
    """qnc_clk steps, one pulse of four periods plus its error after each div_clk rise"""
    rises, _, _ = divider(ratios, loads)
    edges = []
    for time, error in zip(rises, errors):
        edges.append((time + delay, 1.0))
        edges.append((time + delay + 4 * PERIOD + error, 0.0))
    return edges


RATIOS = [8, 11, 11, 12, 12, 13, 8, 8]
LOADS = [0, 3, 3, 4, 4, 5, 0, 0]


class KnownPulses(unittest.TestCase):
    def test_fixed_error_and_delay(self):
        print("mmd qnc test: pulses 6 ps long of four periods, 20 ps after div_clk", flush=True)
        figures, output = run_check(RATIOS, LOADS, pulses_after(RATIOS, LOADS, [6e-12] * len(RATIOS)))
        self.assertAlmostEqual(figures["qnc_width_error_ps"], 6.0, delta=0.2, msg=output)
        self.assertAlmostEqual(figures["qnc_delay_ps"], 20.0, delta=0.2)
        # Rises 1 to 6 are checked: from the first change of p to the last complete period
        self.assertEqual(figures["qnc_pulses_checked"], 6)
        for ratio in (11, 12, 13, 8):
            self.assertRegex(output, rf"qnc_clk at \S+ Hz and N = {ratio}, worst width error 6 ps")

    def test_worst_in_both_orders(self):
        print("mmd qnc test: errors of +7 and -19 ps in both orders give 19 ps", flush=True)
        for errors in ([0, 7e-12, -19e-12, 0, 0, 0, 0, 0], [0, -19e-12, 7e-12, 0, 0, 0, 0, 0]):
            figures, output = run_check(RATIOS, LOADS, pulses_after(RATIOS, LOADS, errors))
            self.assertAlmostEqual(figures["qnc_width_error_ps"], 19.0, delta=0.2, msg=output)

    def test_double_width(self):
        print("mmd qnc test: pulses of eight periods read four periods long", flush=True)
        figures, _ = run_check(RATIOS, LOADS, pulses_after(RATIOS, LOADS, [4 * PERIOD] * len(RATIOS)))
        self.assertAlmostEqual(figures["qnc_width_error_ps"], 2000.0, delta=0.5)

    def test_inverted_pulse(self):
        print("mmd qnc test: a pulse low for four periods instead of high fails", flush=True)
        rises, _, end = divider(RATIOS, LOADS)
        edges = [(0.5e-9, 1.0)]
        for time in rises:
            edges.append((time + 20e-12, 0.0))
            edges.append((time + 20e-12 + 4 * PERIOD, 1.0))
        figures, _ = run_check(RATIOS, LOADS, edges)
        self.assertGreater(figures["qnc_width_error_ps"], 1000.0)


class BrokenPulses(unittest.TestCase):
    def test_missing_pulse(self):
        print("mmd qnc test: one pulse missing reads as zero high time", flush=True)
        edges = pulses_after(RATIOS, LOADS, [0.0] * len(RATIOS))
        del edges[6:8]
        figures, _ = run_check(RATIOS, LOADS, edges)
        self.assertAlmostEqual(figures["qnc_width_error_ps"], 2000.0, delta=0.5)
        self.assertEqual(figures["qnc_pulses_checked"], 6)

    def test_flat_output(self):
        print("mmd qnc test: a flat qnc_clk fails and gives no delay", flush=True)
        figures, output = run_check(RATIOS, LOADS, [])
        self.assertAlmostEqual(figures["qnc_width_error_ps"], 2000.0, delta=0.5)
        self.assertNotIn("qnc_delay_ps", figures)
        self.assertIn("no qnc_clk pulse found", output)

    def test_stuck_high(self):
        print("mmd qnc test: a qnc_clk that never falls again fails", flush=True)
        edges = pulses_after(RATIOS, LOADS, [0.0] * len(RATIOS))[:5]
        figures, _ = run_check(RATIOS, LOADS, edges)
        self.assertGreater(figures["qnc_width_error_ps"], 2000.0)

    def test_missing_node(self):
        print("mmd qnc test: a deck without qnc_clk fails", flush=True)
        figures, output = run_check(RATIOS, LOADS, [], qnc=False)
        self.assertRegex(output, r"(?i)error.*qnc_clk|qnc_clk.*(not found|no such)")
        self.assertGreaterEqual(figures.get("qnc_width_error_ps", 2000.0), 2000.0)

    def test_unvisited_ratio(self):
        print("mmd qnc test: a ratio counted but not covered leaves the pulse count out", flush=True)
        figures, output = run_check(RATIOS, LOADS, pulses_after(RATIOS, LOADS, [0.0] * len(RATIOS)),
                                    seen={8, 9, 11, 12, 13})
        self.assertNotIn("qnc_pulses_checked", figures)
        self.assertIn("misses 1 ratios", output)


if __name__ == "__main__":
    unittest.main()
