# Finger merge tests
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "fingers.spice")


def devices(lines):
    return [line.split() for line in lines if line and line[0] in "Xx"]


def mos_settings(lines):
    settings = []
    for words in devices(lines):
        if len(words) > 5 and words[5] in merge_fingers.MOS_MODELS:
            params = dict(word.split("=", 1) for word in words[6:])
            settings.append(params.get("pre_layout"))
    return settings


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
                merge_fingers.main(empty, os.path.join(folder, "out.spice"),
                                   os.path.join(folder, "out_tool.spice"))


class PreLayout(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.lines = handle.read().splitlines()
        self.folder = tempfile.TemporaryDirectory()
        self.judged = os.path.join(self.folder.name, "pair.spice")
        self.tool = os.path.join(self.folder.name, "pair_tool.spice")

    def tearDown(self):
        self.folder.cleanup()

    def read(self, path):
        with open(path) as handle:
            return handle.read().splitlines()

    def test_judged_netlist_carries_pre_layout_1(self):
        merge_fingers.main(CASE, self.judged, self.tool)
        lines = self.read(self.judged)
        self.assertEqual(mos_settings(lines), ["1", "1"])
        self.assertNotIn("pre_layout=0", "\n".join(lines))
        self.assertIn(".subckt pair vdd vss a b out tail", lines)
        self.assertIn(".ends pair", lines)

    def test_tool_copy_keeps_the_extraction_setting(self):
        self.assertEqual(set(mos_settings(self.lines)), {"0"})
        merge_fingers.main(CASE, self.judged, self.tool)
        lines = self.read(self.tool)
        self.assertEqual(mos_settings(lines), ["0", "0"])
        self.assertIn(".subckt pair_tool vdd vss a b out tail", lines)
        self.assertIn(".ends pair_tool", lines)

    def test_both_copies_hold_the_same_devices(self):
        merge_fingers.main(CASE, self.judged, self.tool)
        judged = [[word for word in words if not word.startswith("pre_layout=")]
                  for words in devices(self.read(self.judged))]
        tool = [[word for word in words if not word.startswith("pre_layout=")]
                for words in devices(self.read(self.tool))]
        self.assertEqual(judged, tool)

    def test_missing_pre_layout_fails(self):
        lines = [line.replace(" pre_layout=0", "") if line.startswith("X1") else line for line in self.lines]
        with self.assertRaises(ValueError):
            merge_fingers.merge(lines, merge_fingers.JUDGED_PRE_LAYOUT)
        with self.assertRaises(ValueError):
            merge_fingers.merge(lines)

    def test_unknown_pre_layout_fails(self):
        for setting in ("2", "0.5", "yes", ""):
            lines = [line.replace("pre_layout=0", f"pre_layout={setting}") if line.startswith("X2") else line
                     for line in self.lines]
            with self.assertRaises(ValueError, msg=f"pre_layout={setting}"):
                merge_fingers.merge(lines, merge_fingers.JUDGED_PRE_LAYOUT)

    def test_unknown_file_fails_without_writing(self):
        lines = [line.replace("pre_layout=0", "pre_layout=2") for line in self.lines]
        source = os.path.join(self.folder.name, "unknown.spice")
        with open(source, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with self.assertRaises(ValueError):
            merge_fingers.main(source, self.judged, self.tool)
        self.assertFalse(os.path.exists(self.judged))
        self.assertFalse(os.path.exists(self.tool))

    def test_script_exits_on_missing_pre_layout(self):
        lines = [line.replace(" pre_layout=0", "") for line in self.lines]
        source = os.path.join(self.folder.name, "bare.spice")
        with open(source, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), source,
                                 self.judged, self.tool], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("carries no pre_layout", result.stderr)

    def test_script_writes_the_tool_copy_beside_the_netlist(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"), CASE,
                                 self.judged], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(merge_fingers.tool_path(self.judged), self.tool)
        self.assertEqual(mos_settings(self.read(self.judged)), ["1", "1"])
        self.assertEqual(mos_settings(self.read(self.tool)), ["0", "0"])


if __name__ == "__main__":
    unittest.main(verbosity=2)
