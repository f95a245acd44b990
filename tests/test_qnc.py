# Cancelling DAC bench measurement tests

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "qnc"
sys.path.insert(0, str(ROOT / "benches"))
import qnc_post  # noqa: E402

from measure import MeasureError  # noqa: E402

PUMP = 100e-6
WIDTH = 2.0e-9
# Icp T / 16 with T a quarter of the pulse: 100 uA x 0.5 ns / 16
STEP = 3.125e-15


def charges(positive, negative, offset):
    """Charges of the three words for these steps a code on each side of q = 0."""
    return {15: offset + 15 * positive, 0: offset, -15: offset - 15 * negative}


def write_table(path, levels, width=WIDTH, repeat=None, drop=None):
    """The pulse deck's table, each level's charges given as a word-to-charge map."""
    lines = [" ".join(qnc_post.COLUMNS)]
    index = 0
    for level, values in levels.items():
        for word, charge in values.items():
            if drop == (level, word):
                continue
            copies = 2 if repeat == (level, word) else 1
            for _ in range(copies):
                lines.append(f"{index:.8e} {level:.8e} {word:.8e} {charge:.10e} {width:.8e}")
                index += 1
    Path(path).write_text("\n".join(lines) + "\n")


def even_levels(positive=STEP, negative=STEP, offset=-3e-15):
    return {level: charges(positive, negative, offset) for level in qnc_post.LEVELS}


class LevelFigures(unittest.TestCase):
    def test_exact_steps_give_no_error(self):
        print("qnc test: steps of exactly Icp T / 16", flush=True)
        values = qnc_post.level_figures(charges(STEP, STEP, -3e-15), PUMP, WIDTH)
        self.assertAlmostEqual(values["gain_positive_pct"], 0.0, places=9)
        self.assertAlmostEqual(values["gain_negative_pct"], 0.0, places=9)
        self.assertAlmostEqual(values["halves_pct"], 0.0, places=9)
        self.assertAlmostEqual(values["inl_lsb"], 0.0, places=9)
        self.assertAlmostEqual(values["offset_c"], -3e-15, places=24)

    def test_unequal_halves_give_their_errors(self):
        print("qnc test: halves 2 % high and 1 % low", flush=True)
        positive, negative = STEP * 1.02, STEP * 0.99
        values = qnc_post.level_figures(charges(positive, negative, 1e-15), PUMP, WIDTH)
        self.assertAlmostEqual(values["gain_positive_pct"], 2.0, places=9)
        self.assertAlmostEqual(values["gain_negative_pct"], -1.0, places=9)
        self.assertAlmostEqual(values["halves_pct"], 0.03 / 1.005 * 100, places=9)
        # The line through three points misses q = 0 by five times the difference of the steps
        self.assertAlmostEqual(values["inl_lsb"], 5 * (positive - negative) / ((positive + negative) / 2), places=9)

    def test_sign_reversed_dac_reads_far_off(self):
        print("qnc test: a DAC of the wrong sign", flush=True)
        values = qnc_post.level_figures(charges(-STEP, -STEP, 0.0), PUMP, WIDTH)
        self.assertAlmostEqual(values["gain_positive_pct"], -200.0, places=9)
        self.assertAlmostEqual(values["gain_negative_pct"], -200.0, places=9)

    def test_wider_pulse_is_not_the_dac_gain(self):
        print("qnc test: the step follows the measured pulse width", flush=True)
        values = qnc_post.level_figures(charges(STEP * 1.01, STEP * 1.01, 0.0), PUMP, WIDTH * 1.01)
        self.assertAlmostEqual(values["gain_positive_pct"], 0.0, places=9)

    def test_missing_zero_fails(self):
        print("qnc test: no pulse at q = 0", flush=True)
        with self.assertRaises(qnc_post.BenchError):
            qnc_post.level_figures({15: 4e-14, -15: -4e-14}, PUMP, WIDTH)

    def test_no_pump_current_fails(self):
        print("qnc test: no pump current", flush=True)
        with self.assertRaises(qnc_post.BenchError):
            qnc_post.level_figures(charges(STEP, STEP, 0.0), 0.0, WIDTH)


class BenchFigures(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)
        self.pump = {level: PUMP for level in qnc_post.LEVELS}

    def tearDown(self):
        self.temporary.cleanup()

    def table(self, levels, **options):
        path = self.folder / qnc_post.TABLE
        write_table(path, levels, **options)
        return qnc_post.read_table(path)

    def test_worst_level_in_both_orders(self):
        print("qnc test: worst gain, halves and offset picked in both orders", flush=True)
        levels = even_levels()
        levels[0.30] = charges(STEP * 1.03, STEP * 1.03, 2e-15)
        levels[0.85] = charges(STEP * 0.96, STEP * 0.99, -5e-15)
        figures, _ = qnc_post.figures(self.table(levels), self.pump)
        self.assertAlmostEqual(figures["gain_error_pct"], 4.0, places=6)
        self.assertAlmostEqual(figures["gain_signed_pct"], -4.0, places=6)
        self.assertAlmostEqual(figures["halves_error_pct"], 3 / 0.975, places=6)
        self.assertAlmostEqual(figures["offset_fc"], -5.0, places=6)

        levels[0.30], levels[0.85] = charges(STEP * 0.96, STEP * 0.99, -5e-15), charges(STEP * 1.03, STEP * 1.03, 2e-15)
        figures, _ = qnc_post.figures(self.table(levels), self.pump)
        self.assertAlmostEqual(figures["gain_error_pct"], 4.0, places=6)
        self.assertAlmostEqual(figures["halves_error_pct"], 3 / 0.975, places=6)
        self.assertAlmostEqual(figures["offset_fc"], -5.0, places=6)

    def test_positive_worst_keeps_its_sign(self):
        print("qnc test: a gain error above the pump's", flush=True)
        levels = even_levels()
        levels[0.57] = charges(STEP * 1.045, STEP * 0.98, 0.0)
        figures, _ = qnc_post.figures(self.table(levels), self.pump)
        self.assertAlmostEqual(figures["gain_error_pct"], 4.5, places=6)
        self.assertAlmostEqual(figures["gain_signed_pct"], 4.5, places=6)

    def test_each_level_takes_its_own_pump_current(self):
        print("qnc test: pump current of each level", flush=True)
        self.pump[0.85] = PUMP * 1.02
        figures, per_level = qnc_post.figures(self.table(even_levels()), self.pump)
        self.assertAlmostEqual(per_level[0.85]["gain_positive_pct"], (1 / 1.02 - 1) * 100, places=6)
        self.assertAlmostEqual(per_level[0.57]["gain_positive_pct"], 0.0, places=6)
        self.assertAlmostEqual(figures["step_positive_085_fc"], STEP * 1e15, places=6)

    def test_missing_pump_level_fails(self):
        print("qnc test: pump current missing at a level", flush=True)
        del self.pump[0.30]
        with self.assertRaises(qnc_post.BenchError):
            qnc_post.figures(self.table(even_levels()), self.pump)

    def test_missing_or_repeated_pulse_fails(self):
        print("qnc test: a pulse missing or given twice", flush=True)
        with self.assertRaises(qnc_post.BenchError):
            self.table(even_levels(), drop=(0.57, 15))
        with self.assertRaises(qnc_post.BenchError):
            self.table(even_levels(), repeat=(0.30, 0))

    def test_width_outside_the_stimulus_fails(self):
        print("qnc test: a pulse of 1 ns", flush=True)
        with self.assertRaises(qnc_post.BenchError):
            self.table(even_levels(), width=1e-9)

    def test_missing_file_fails(self):
        print("qnc test: missing table", flush=True)
        with self.assertRaises(qnc_post.BenchError):
            qnc_post.read_table(self.folder / "none.txt")

    def test_garbled_cases_fail(self):
        print("qnc test: garbled tables", flush=True)
        for case in ("charges_garbled.txt", "charges_no_header.txt", "charges_short_row.txt",
                     "charges_foreign_level.txt", "charges_missing_pulse.txt"):
            with self.subTest(case=case), self.assertRaises(qnc_post.BenchError):
                qnc_post.read_table(CASES / case)


class ReferenceDeck(unittest.TestCase):
    def test_currents_read_from_the_log(self):
        print("qnc test: reference and pump currents from the reference deck's log", flush=True)
        log = "reference_a = 9.9e-06\npump_030_a = 1.01e-04\npump_057_a = 1.0e-04\npump_085_a = 0.99e-04\n"
        pump, reference = qnc_post.pump_currents(log)
        self.assertAlmostEqual(reference, 9.9e-6, places=15)
        self.assertAlmostEqual(pump[0.30], 1.01e-4, places=15)
        self.assertAlmostEqual(pump[0.85], 0.99e-4, places=15)

    def test_missing_current_fails(self):
        print("qnc test: a pump current missing from the log", flush=True)
        with self.assertRaises((qnc_post.BenchError, MeasureError)):
            qnc_post.pump_currents((CASES / "reference_no_pump.log").read_text())

    def test_negative_current_fails(self):
        print("qnc test: a pump current of the wrong sign", flush=True)
        log = "reference_a = 9.9e-06\npump_030_a = -1.0e-04\npump_057_a = 1.0e-04\npump_085_a = 1.0e-04\n"
        with self.assertRaises(qnc_post.BenchError):
            qnc_post.pump_currents(log)

    def test_nodesets_scale_with_the_supply(self):
        print("qnc test: nodesets at another supply", flush=True)
        fractions = qnc_post.node_fractions(".ic v(xdac.pdiode) = 0.78\n.ic v(xbias.pd) = 0.6\n", 1.2)
        self.assertAlmostEqual(fractions["xdac.pdiode"], 0.65, places=12)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nodesets.inc"
            qnc_post.write_nodesets(path, fractions, 1.26, "xdac.")
            self.assertEqual(path.read_text(), ".nodeset v(xdac.pdiode)=0.819000\n")

    def test_no_node_voltages_fail(self):
        print("qnc test: a reference deck that wrote no node voltages", flush=True)
        with self.assertRaises(qnc_post.BenchError):
            qnc_post.node_fractions("* Intermediate Transient Solution\n", 1.2)


class Script(unittest.TestCase):
    def test_script_outside_signoff_fails(self):
        print("qnc test: bench script run without a corner", flush=True)
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "qnc_post.py")], env=environment,
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
