# Finger merge tests
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def devices(lines):
    return [line.split() for line in lines if line and line[0] in "Xx"]


class MergeFingers(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.lines = handle.read().splitlines()

    def test_swapped_fingers_join_with_their_diffusions(self):
        out, fingers, merged = merge_fingers.merge(self.lines)
        self.assertEqual((fingers, merged), (3, 2))
        joined = [words for words in devices(out) if words[0] == "X0"][0]
        params = dict(word.split("=") for word in joined[6:])
        self.assertEqual(joined[1:6], ["out", "a", "tail", "vss", "sg13_lv_nmos"])
        self.assertEqual((params["w"], params["ng"], params["l"]), ("2u", "2", "0.13u"))

        # Check that the out net holds X0's drain and X1's source, 0.34 um2 each
        self.assertAlmostEqual(merge_fingers.value(params["ad"]), 0.68e-12)
        self.assertAlmostEqual(merge_fingers.value(params["as"]), 1.14e-12)
        self.assertAlmostEqual(merge_fingers.value(params["pd"]), 5.36e-6)

    def test_other_lengths_and_lines_stay(self):
        out, _, _ = merge_fingers.merge(self.lines)
        names = [words[0] for words in devices(out)]
        self.assertEqual(names, ["X0", "X2", "X3"])
        self.assertIn("Cw0 out vss 1.5e-15", out)
        self.assertIn(".ends pair", out)

    def test_multiplier_is_refused(self):
        lines = [line.replace("pre_layout=0", "m=2 pre_layout=0") if line.startswith("X2") else line
                 for line in self.lines]
        with self.assertRaises(ValueError):
            merge_fingers.merge(lines)

    def test_garbled_number_is_refused(self):
        lines = [line.replace("w=1u l=0.18u", "w=1x l=0.18u") for line in self.lines]
        with self.assertRaises(ValueError):
            merge_fingers.merge(lines)

    def test_file_without_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            empty = os.path.join(folder, "empty.spice")
            with open(empty, "w") as handle:
                handle.write("* nothing here\n")
            with self.assertRaises(SystemExit):
                merge_fingers.main(empty, os.path.join(folder, "out.spice"))


if __name__ == "__main__":
    unittest.main()
