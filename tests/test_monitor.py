"""Duty monitor replay tests"""

import copy
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches", "monitor"))
import monitor  # noqa: E402

IDEAL = os.path.join(os.path.dirname(__file__), "cases", "monitor", "ideal")
SCRIPT = os.path.join(ROOT, "benches", "monitor", "monitor.py")

# With exact taps and no offset the straight and inverted codes of a phase sum to 62, so the reading moves
# in steps of two LSBs (20/63 point) and stays within half a step of the injected duty.
HALF_STEP_PT = 10 / 63


def ideal_parts():
    return monitor.Parts(monitor.read_logs(IDEAL), 1.2)


def ideal_code(parts, average, offset=0.0):
    """Largest code whose tap plus offset lies below the average, all in percent of vdd."""
    codes = [code for code in range(64) if average - parts.taps[code] > offset]
    return max(codes) if codes else 0


def with_detector_errors(error_p, error_n):
    """Ideal parts whose chopped averages read high by error_p on phase p and by error_n on phase n."""
    parts = ideal_parts()
    for phase, error in (("p", error_p), ("n", error_n)):
        for pol, sign in ((0, 1), (1, -1)):
            parts.detector[phase, pol] = [value + sign * error for value in parts.detector[phase, pol]]
    return parts


class Search(unittest.TestCase):
    def test_tree(self):
        print("monitor: every trial code but 32 has the trial before it one bit up the tree")
        self.assertIsNone(monitor.tree_parent(32))
        self.assertEqual(monitor.tree_parent(48), 32)
        self.assertEqual(monitor.tree_parent(16), 32)
        self.assertEqual(monitor.tree_parent(40), 48)
        self.assertEqual(monitor.tree_parent(1), 2)
        self.assertEqual(monitor.tree_parent(63), 62)

    def test_formula(self):
        print("monitor: differences -126, 0 and +126 read 40, 50 and 60 %")
        self.assertAlmostEqual(monitor.reading_pct(-126), 40.0, places=12)
        self.assertAlmostEqual(monitor.reading_pct(0), 50.0, places=12)
        self.assertAlmostEqual(monitor.reading_pct(126), 60.0, places=12)
        with self.assertRaises(monitor.BenchError):
            monitor.reading_pct(127)

    def test_search_finds_largest_tap_below(self):
        print("monitor: an ideal search keeps the largest tap below the average")
        parts = ideal_parts()
        for index in range(400):
            average = 40.01 + index * 0.05
            code, trials = monitor.search(parts, average, 0, 32, False)
            self.assertEqual(code, ideal_code(parts, average), msg=f"average {average}")
            self.assertEqual(trials[0][0], 32)
            self.assertEqual(len(trials), 6)


class Ideal(unittest.TestCase):
    def test_ideal_parts_read_within_half_a_step(self):
        print(f"monitor: ideal parts read within {HALF_STEP_PT:.4f} pt at all 402 readings")
        figures = monitor.judge(ideal_parts())
        self.assertEqual(figures["readings"], 402)
        self.assertLess(figures["duty_error_pt"], HALF_STEP_PT)
        self.assertGreater(figures["duty_error_pt"], 0.9 * HALF_STEP_PT)
        self.assertAlmostEqual(figures["mean_error_pt"], 0.0, places=9)

    def test_grid(self):
        print("monitor: the replay runs 45 to 55 % in steps of 0.05 points")
        self.assertEqual(len(monitor.GRID), 201)
        self.assertEqual(monitor.GRID[0], 45.0)
        self.assertEqual(monitor.GRID[-1], 55.0)
        self.assertTrue(all(abs(b - a - 0.05) < 1e-9 for a, b in zip(monitor.GRID, monitor.GRID[1:])))

    def test_level_follows_each_tap(self):
        print("monitor: phase n's duty maps back to the level on mon_p through its own taps")
        parts = ideal_parts()
        parts.detector["n", "duty"] = [54.8, 49.9, 45.1]
        self.assertAlmostEqual(parts.level("n", 49.9), 50.0, places=12)
        self.assertAlmostEqual(parts.level("n", 52.35), 47.5, places=12)
        self.assertAlmostEqual(parts.tap_duty("n", 52.5), 47.5, places=12)


class Disturbances(unittest.TestCase):
    def test_kick_moves_only_its_readings(self):
        print("monitor: a +2 code kick on the step 32 to 48 moves exactly the readings with an average "
              "within 2 codes below tap 48")
        clean = ideal_parts()
        kicked = ideal_parts()
        kicked.kicks[32, 48] = 2.0
        tap_48 = clean.taps[48]
        before = {(row[0], row[1]): row for row in monitor.replay(clean)}
        after = {(row[0], row[1]): row for row in monitor.replay(kicked)}
        moved = 0
        for key, row in before.items():
            phase, duty = key
            level = row[3]
            touched = any(tap_48 - 2 * monitor.STEP_PCT < clean.average(phase, pol, level) <= tap_48
                          for pol in (0, 1))
            if touched:
                moved += 1
                self.assertNotEqual(after[key][2], row[2], msg=f"{key} should move")
                for (pol, swap), code in after[key][4].items():
                    average = clean.average(phase, pol, level)
                    if tap_48 - 2 * monitor.STEP_PCT < average <= tap_48:
                        self.assertGreaterEqual(code, 48)
            else:
                self.assertEqual(after[key][2], row[2], msg=f"{key} should not move")
        print(f"monitor: {moved} of {len(before)} readings moved")
        self.assertGreater(moved, 0)

    def test_trip_moves_only_its_searches(self):
        print("monitor: a 0.7 mV trip on the swapped searches moves only their codes, each to the largest tap "
              "0.7 mV below the average")
        parts = ideal_parts()
        for previous in (False, True):
            parts.trips[previous, 1] = [(16, 0.7), (47, 0.7)]
        offset = 0.7 / (10 * 1.2)
        moved = 0
        for phase, duty, read, level, codes in monitor.replay(parts):
            for (pol, swap), code in codes.items():
                average = parts.average(phase, pol, level)
                expected = ideal_code(parts, average, offset if swap else 0.0)
                self.assertEqual(code, expected, msg=f"{phase} {duty} pol {pol} swap {swap}")
                moved += expected != ideal_code(parts, average)
        print(f"monitor: {moved} swapped searches moved")
        self.assertGreater(moved, 0)

    def test_trip_follows_previous_decision(self):
        print("monitor: the trip after a high decision applies only where the trial before kept its bit")
        parts = ideal_parts()
        parts.trips[True, 0] = [(16, 2.0), (47, 2.0)]
        average = parts.taps[44] + 0.5 / (10 * 1.2)
        code, trials = monitor.search(parts, average, 0, 32, False)
        self.assertEqual([trial for trial, _ in trials], [32, 48, 40, 44, 42, 43])
        self.assertEqual(code, 43)
        code, _ = monitor.search(parts, average, 1, 32, False)
        self.assertEqual(code, 44)

    def test_return_kick_after_swap_changes_only(self):
        print("monitor: the return to 32 kicks only the searches after a swap change, whose wait is as short "
              "as the kick deck's")
        clean = ideal_parts()
        kicked = ideal_parts()
        kicked.returns = {code: 3.0 for code in range(1, 64, 2)}
        moved = 0
        for before, after in zip(monitor.replay(clean), monitor.replay(kicked)):
            for key in ((0, 0), (1, 1)):
                self.assertEqual(before[4][key], after[4][key], msg=f"{before[:2]} {key}")
            moved += sum(before[4][key] != after[4][key] for key in ((0, 1), (1, 0)))
        print(f"monitor: {moved} searches after a swap change moved")
        self.assertGreater(moved, 0)

    def test_first_trial_kick(self):
        print("monitor: the return to code 32 takes its kick from the code it leaves, 0 where it stays")
        parts = ideal_parts()
        parts.returns = {63: 1.0, 1: -0.5}
        self.assertEqual(parts.kick(32, 32), 0.0)
        self.assertAlmostEqual(parts.kick(63, 32), 1.0, places=12)
        self.assertAlmostEqual(parts.kick(47, 32), 15 / 31, places=12)
        self.assertAlmostEqual(parts.kick(17, 32), -0.5 * 15 / 31, places=12)


class Orders(unittest.TestCase):
    def test_unequal_phases_in_both_orders(self):
        print("monitor: +0.6 pt on one phase and -0.3 pt on the other give the same worst either way round")
        first = monitor.judge(with_detector_errors(0.6, -0.3))
        second = monitor.judge(with_detector_errors(-0.3, 0.6))
        self.assertAlmostEqual(first["duty_error_pt"], second["duty_error_pt"], places=12)
        self.assertGreater(first["duty_error_pt"], 0.6 - HALF_STEP_PT)

    def test_worst_ignores_row_order(self):
        print("monitor: the worst row is the same whichever order the rows come in")
        rows = monitor.replay(with_detector_errors(0.2, -0.2))
        forward = monitor.worst(rows)
        backward = monitor.worst(rows[::-1])
        self.assertEqual(forward[:3], backward[:3])


class Logs(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="monitor_case_")
        for name in os.listdir(IDEAL):
            shutil.copy(os.path.join(IDEAL, name), self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, name, change):
        path = os.path.join(self.folder, name)
        with open(path) as handle:
            text = handle.read()
        with open(path, "w") as handle:
            handle.write(change(text))

    def status(self):
        result = subprocess.run([sys.executable, SCRIPT, "--logs", self.folder],
                                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
        return result.returncode, result.stdout, result.stderr

    def test_ideal_logs_pass(self):
        print("monitor: the ideal logs exit 0 with duty_error_pt below half a step")
        status, out, err = self.status()
        self.assertEqual(status, 0, msg=err)
        self.assertIn("duty_error_pt = 0.157937", out)
        self.assertIn("readings = 402", out)

    def test_broken_logs_fail(self):
        cases = [
            ("detector.log", "a missing average", lambda text: text.replace("avg_n_50_i", "avg_n_50_x")),
            ("detector.log", "a garbled duty", lambda text: text.replace("5.000000e+01", "5.0000O0e+01", 1)),
            ("taps.log", "a truncated string", lambda text: text[:len(text) // 2]),
            ("taps.log", "taps out of order", lambda text: text.replace("tap_40 ", "tap_x ").replace(
                "tap_41 ", "tap_40 ").replace("tap_x ", "tap_41 ")),
            ("trip.log", "no swapped trip after a high decision",
             lambda text: "\n".join(line for line in text.splitlines() if "trip_down" not in line or "_0_mv" in line)),
            ("trip.log", "a trip of nan", lambda text: text.replace("0.000000e+00", "nan", 1)),
            ("trip.log", "a failed trip search's 999 mV", lambda text: text.replace("0.000000e+00", "999", 1)),
            ("kick.log", "a missing step", lambda text: text.replace("kick_40_44_code", "kick_40_45_code")),
            ("kick.log", "no return to 32", lambda text: "\n".join(
                line for line in text.splitlines() if "_32_code" not in line)),
            ("kick.log", "an empty file", lambda text: ""),
        ]
        for name, what, change in cases:
            with self.subTest(what=what):
                print(f"monitor: {what} in {name} exits 1")
                self.setUp()
                self.edit(name, change)
                status, _, err = self.status()
                self.assertEqual(status, 1, msg=what)
                self.assertIn("monitor: error:", err)
                self.tearDown()
        self.setUp()

    def test_missing_log_fails(self):
        print("monitor: a folder without the kick log exits 1")
        os.remove(os.path.join(self.folder, "kick.log"))
        status, _, err = self.status()
        self.assertEqual(status, 1)
        self.assertIn("kick.log", err)


class CornerTables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="monitor_table_")
        with open(os.path.join(IDEAL, "trip.log")) as handle:
            trip = handle.read()
        with open(os.path.join(IDEAL, "kick.log")) as handle:
            kick = handle.read()
        corner = type("Corner", (), {"folder": self.folder, "name": "tt"})()
        self.path = monitor.write_table(corner, {"trip": trip, "kick": kick})

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, change):
        with open(self.path) as handle:
            text = handle.read()
        with open(self.path, "w") as handle:
            handle.write(change(text))

    def test_table_reads_back(self):
        print("monitor: a corner table reads back the trip and kick figures it was written from")
        logs = monitor.read_table("tt", self.folder)
        trips = monitor.Parts.read_trips(monitor.logged_values(logs["trip"]))
        kicks, returns = monitor.Parts.read_kicks(monitor.logged_values(logs["kick"]))
        self.assertEqual(len(trips), 4)
        self.assertEqual(len(kicks), 62)
        self.assertTrue(returns)

    def test_broken_tables_fail(self):
        cases = [
            ("a changed source", lambda text: text.replace("analog/comp.spice ", "analog/comp.spice 0", 1)),
            ("a missing source line", lambda text: "\n".join(
                line for line in text.splitlines() if "rstring" not in line)),
            ("a garbled line", lambda text: text.replace("[kick]\n", "[kick]\nkick_1_2 == 3\n")),
            ("no kick section", lambda text: text.split("[kick]")[0]),
            ("a section twice", lambda text: text + "[trip]\n"),
        ]
        for what, change in cases:
            with self.subTest(what=what):
                print(f"monitor: a corner table with {what} is refused")
                self.tearDown()
                self.setUp()
                self.edit(change)
                with self.assertRaises(monitor.BenchError):
                    monitor.read_table("tt", self.folder)

    def test_missing_table_fails(self):
        print("monitor: a corner with no table is refused")
        with self.assertRaises(monitor.BenchError):
            monitor.read_table("ss_hot", self.folder)


def scratch_file(name, text):
    """A new temporary folder holding one file with this text, and the file's path."""
    folder = tempfile.mkdtemp(prefix="monitor_case_")
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return folder, path


class Waits(unittest.TestCase):
    def test_reset_values(self):
        print("monitor: the search's waits at reset come from the register block")
        waits = monitor.reset_waits()
        self.assertEqual(set(waits), set(monitor.WAITS))
        self.assertTrue(all(value >= 0 for value in waits.values()))

    def test_kick_deck_must_match(self):
        print("monitor: a kick deck run at other waits than the search's is refused")
        folder, path = scratch_file("kick.sp", "* Code step kick\n.param settle_swap=6\n.param settle_step=2\n"
                                    ".param step_bits=0\n")
        try:
            monitor.check_kick_waits({"settle_swap": 6, "settle_step": 2, "step_bits": 0}, path)
            with self.assertRaises(monitor.BenchError):
                monitor.check_kick_waits({"settle_swap": 2, "settle_step": 2, "step_bits": 3}, path)
        finally:
            shutil.rmtree(folder)


class Wrapper(unittest.TestCase):
    def test_packing(self):
        print("monitor: the wrapper's header comment gives its vectors, most significant bit first")
        folder, path = scratch_file("wrapper.sv", "// Duty search top for d_cosim\n"
                                    "// inputs[3:0] = {start, cmp_out, rst_n, ref_clk}; outputs[26:0] = {valid, "
                                    "duty_n[7:0], duty_p[7:0], cmp_clk, mon_code[5:0], mon_pol, mon_swap, mon_sel}\n"
                                    "module wrapper;\nendmodule\n")
        try:
            ports = monitor.wrapper_ports(path)
            self.assertEqual(ports["inputs"], ["start", "cmp_out", "rst_n", "ref_clk"])
            self.assertEqual(len(ports["outputs"]), 27)
            self.assertEqual(ports["outputs"][:2], ["valid", "duty_n7"])
            self.assertEqual(ports["outputs"][-4:], ["mon_code0", "mon_pol", "mon_swap", "mon_sel"])
            with open(path, "w") as handle:
                handle.write("// outputs[2:0] = {cmp_clk, mon_swap, mon_sel}\n// inputs[1:0] = {start, cmp_out}\n")
            with self.assertRaises(monitor.BenchError):
                monitor.wrapper_ports(path)
        finally:
            shutil.rmtree(folder)


def chain_data(path, trials, clocks=6, vdd=1.2):
    """A wrdata file of a chain run whose comparator clocks show these trials."""
    period = 1 / 150e6
    names = ["v(cmp_clk)", "v(cmp_out)", "v(mon_p)", "v(avg)"] + [f"v(code{bit})" for bit in range(6)]
    rows = []
    step = 10e-12
    count = int((4 + 6 * clocks) * period / step)
    for index in range(count):
        time = index * step
        slot = int(time / period) - 2
        trial = min(max(slot // 6, 0), len(trials) - 1)
        code, decision = trials[trial]
        clock = vdd if slot >= 0 and slot % 6 == 1 and slot // 6 < clocks else 0.0
        out = vdd if decision and slot >= 0 and slot % 6 >= 1 else (
            vdd if trial > 0 and trials[trial - 1][1] and not (slot >= 0 and slot % 6 >= 1) else 0.0)
        mon_p = vdd if index % 50 < 23 else 0.0
        bits = [vdd if code >> bit & 1 else 0.0 for bit in range(6)]
        rows.append([time, clock, out, mon_p, 0.55 * vdd] + bits)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def replayed_runs(parts, level, flip_last_inverted=False):
    """Both first searches of a level as a chain would give them, the inverted one's last trial flipped on request."""
    runs = {}
    for polarity in (0, 1):
        average = parts.average("p", polarity, level)
        code, trials = monitor.search(parts, average, 0, 32, False)
        if polarity and flip_last_inverted:
            last_code, last_decision = trials[-1]
            trials = trials[:-1] + [(last_code, not last_decision)]
            code = code | 1 if not last_decision else code & ~1
        runs[polarity] = (trials, code, parts.tap_duty("p", level), average, False)
    return runs


class Chain(unittest.TestCase):
    def test_compare_agrees(self):
        print("monitor: a chain that decides as the replay reads the same, with no trial apart")
        parts = ideal_parts()
        level = 47.3
        figures = monitor.compare(parts, level, replayed_runs(parts, level))
        self.assertEqual(figures["chain_error_pt"], 0.0)
        self.assertEqual(figures["chain_trials_differ"], 0)

    def test_compare_counts_a_flipped_trial(self):
        print("monitor: one flipped last trial of the inverted search costs 10/63 point and one trial")
        parts = ideal_parts()
        level = 47.3
        figures = monitor.compare(parts, level, replayed_runs(parts, level, flip_last_inverted=True))
        self.assertAlmostEqual(figures["chain_error_pt"], 10 / 63, places=12)
        self.assertEqual(figures["chain_trials_differ"], 1)

    def test_chain_deck(self):
        print("monitor: the chain deck fills every token, inverts pol only in the second run, and starts settled")

        class Corner:
            header, netlist, vdd = "/tmp/header.spice", "/tmp/netlist.spice", 1.14

        ports = {"inputs": ["start", "cmp_out", "rst_n", "ref_clk"],
                 "outputs": ["valid", "cmp_clk"] + [f"mon_code{bit}" for bit in range(5, -1, -1)]
                 + ["mon_swap", "mon_pol", "mon_sel"]}
        waits = {"settle_phase": 2, "settle_pol": 40, "settle_swap": 2, "settle_step": 2, "step_bits": 3}
        cycles = monitor.search_cycles(waits)
        self.assertEqual(cycles, 2 + 4 + 6 + 6 + 4 + 4 + 2 + 1)
        self.assertEqual(monitor.search_cycles(dict(waits, step_bits=0)), 2 + 4 + 4 * 6 + 2 + 2 + 1)
        for inverted, gate in ((False, "d_buffer"), (True, "d_inverter")):
            text = monitor.chain_deck(Corner(), "/tmp/search.so", ports, 52.5, 52.8, inverted, cycles, "run.dat")
            self.assertNotIn("@", text)
            self.assertIn(f".model polarity {gate} ", text)
            self.assertIn(".ic v(xdetector.f1)=0.601920 v(xdetector.f2)=0.601920 v(avg)=0.601920", text)
            self.assertIn("alogic [start_d cmp_out_d rst_n_d ref_clk_d] [valid_d cmp_clk_d mon_code5_d", text)
            self.assertIn(f"tran 2p {(monitor.START_CYCLE + cycles) / 150e6:.6e} ", text)
            self.assertIn("wrdata run.dat", text)

    def test_level_in_a_kick_window(self):
        print("monitor: a +1 code kick on the step 48 to 40 puts the chain's level half a code below tap 40")
        parts = ideal_parts()
        parts.kicks[48, 40] = 1.0
        parts.kicks[32, 16] = -0.5
        level, (margin, kick, code, pol) = monitor.pick_level(parts)
        self.assertEqual((code, pol), (40, 0))
        self.assertAlmostEqual(kick, 1.0, places=12)
        self.assertAlmostEqual(margin, -0.5, places=6)
        self.assertAlmostEqual(level, parts.taps[40] - 0.5 * monitor.STEP_PCT, places=6)
        print("monitor: kicks on small steps alone leave no level")
        parts = ideal_parts()
        parts.kicks[42, 41] = 1.0
        with self.assertRaises(monitor.BenchError):
            monitor.pick_level(parts)

    def test_trials_from_waveforms(self):
        print("monitor: the chain's trials are read from cmp_clk, the code lines and cmp_out")
        folder = tempfile.mkdtemp(prefix="monitor_chain_")
        try:
            path = os.path.join(folder, "chain.dat")
            trials = [(32, True), (48, False), (40, True), (44, False), (42, True), (43, False)]
            chain_data(path, trials)
            read, code, duty, average, initial = monitor.chain_trials(path, 1.2)
            self.assertEqual(read, trials)
            self.assertEqual(code, 42)
            self.assertAlmostEqual(duty, 46.0, places=6)
            self.assertAlmostEqual(average, 55.0, places=6)
            self.assertFalse(initial)
            print("monitor: five comparator clocks fail")
            chain_data(path, trials, clocks=5)
            with self.assertRaises(monitor.BenchError):
                monitor.chain_trials(path, 1.2)
            print("monitor: a trial that leaves the search's walk fails")
            chain_data(path, [(32, True), (48, False), (36, True)] + trials[3:])
            with self.assertRaises(monitor.BenchError):
                monitor.chain_trials(path, 1.2)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main(verbosity=2)
