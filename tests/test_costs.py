"""Bench cost tests"""

import os
import re
import subprocess
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "costs.tcl")
CASES = os.path.join(HERE, "cases", "costs")


def costs(*names):
    result = subprocess.run(["tclsh", SCRIPT, *(os.path.join(CASES, name) for name in names)],
                            capture_output=True, text=True, check=False)
    return result.returncode, result.stdout


def row(output, *fields):
    pattern = r"^" + r"\s+".join(re.escape(field) for field in fields) + r"\s+(\S+)\s*$"
    found = re.findall(pattern, output, re.M)
    return found[0] if len(found) == 1 else None


class Costs(unittest.TestCase):
    def test_known_sums(self):
        print("costs: runs of a bench at one corner add up, samples and faults included")
        status, output = costs("good")
        self.assertEqual(status, 0, output)
        self.assertEqual(row(output, "good", "duty", "tt", "2"), "8.0")
        self.assertEqual(row(output, "good", "vco", "ss_hot", "1"), "120.2")
        self.assertEqual(row(output, "good", "loop", "tt", "1"), "300.0")
        self.assertEqual(row(output, "good fault fault-circuit", "comp", "ff_cold", "1"), "9.0")
        self.assertEqual(row(output, "good", "vco"), "3.68")
        self.assertEqual(row(output, "good", "all benches"), "8.96")

    def test_last_line_counts(self):
        print("costs: a log with two cpu_s lines counts its last")
        status, output = costs("good")
        self.assertEqual(status, 0, output)
        self.assertNotIn("121.2", output)

    def test_missing_line_fails(self):
        print("costs: a run without a cpu_s line fails the whole reading")
        status, output = costs("good", "missing")
        self.assertEqual(status, 1)
        self.assertIn("has no cpu_s line", output)

    def test_garbled_line_fails(self):
        print("costs: an unreadable cpu_s value fails")
        status, output = costs("garbled")
        self.assertEqual(status, 1)
        self.assertIn("unreadable cpu_s line", output)

    def test_run_without_log_fails(self):
        print("costs: a run folder without its log fails")
        status, output = costs("empty")
        self.assertEqual(status, 1)
        self.assertIn("holds no run log", output)

    def test_missing_folder_fails(self):
        print("costs: a sign-off folder without its spec runs fails")
        status, output = costs("absent")
        self.assertEqual(status, 1)
        self.assertIn("holds no spec folder", output)


if __name__ == "__main__":
    unittest.main()
