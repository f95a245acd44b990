"""Flow report reader tests"""

import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
READ = os.path.join(ROOT, "tests", "flow", "read.tcl")
FLOW = os.path.join(ROOT, "flow", "flow.tcl")
DESIGN = os.path.join("ihp-sg13g2", "sscg_logic", "base")


# A hand-written dump with one renamed instance, and a scope line after the header that must stay
SCOPES_DUMP = """$timescale
	1fs
$end
$scope module activity_tb $end
$scope module dut $end
$var wire 1 ! ref_clk $end
$var wire 1 " registers.word[3] $end
$scope module sim_instance_1 $end
$var wire 1 ! CLK $end
$var wire 1 " Q $end
$upscope $end
$scope module output1 $end
$var wire 1 " A $end
$upscope $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
0"
$end
#3333333
1!
$scope module sim_instance_1 $end
"""

def case(name):
    return os.path.join(CASES, name)


def read(reader, *paths):
    """Run one reader of flow/reports.tcl; return its exit status and output."""
    result = subprocess.run(["tclsh", READ, reader, *paths], capture_output=True, text=True, check=False)
    return result.returncode, (result.stdout + result.stderr).strip()


def reversed_paths(source, target):
    """Write a path report with its paths in the opposite order."""
    with open(source) as handle:
        text = handle.read()
    blocks = text.split("Startpoint:")
    with open(target, "w") as handle:
        handle.write(blocks[0] + "".join("Startpoint:" + block for block in reversed(blocks[1:])))


def run_folder(folder):
    """Lay out a finished run from the case files, as flow.tcl leaves it."""
    final = os.path.join(folder, "final")
    logs = os.path.join(folder, "orfs", "logs", DESIGN)
    reports = os.path.join(folder, "orfs", "reports", DESIGN)
    for path in (final, logs, reports):
        os.makedirs(path)
    for corner in ("slow", "fast"):
        shutil.copy(case("setup_two.rpt"), os.path.join(final, f"{corner}_max.rpt"))
        shutil.copy(case("hold_one.rpt"), os.path.join(final, f"{corner}_min.rpt"))
        shutil.copy(case("derate.sdc"), os.path.join(final, f"{corner}.sdc"))
    for corner in ("slow", "fast", "typ"):
        shutil.copy(case("check_setup_clean.rpt"), os.path.join(final, f"{corner}_check_setup.rpt"))
        shutil.copy(case("gates_two.rpt"), os.path.join(final, f"{corner}_gates.rpt"))
        shutil.copy(case("gating_hold_two.rpt"), os.path.join(final, f"{corner}_gating_hold.rpt"))
        shutil.copy(case("gating_setup_two.rpt"), os.path.join(final, f"{corner}_gating_setup.rpt"))
    shutil.copy(case("check_setup_warnings.rpt"), os.path.join(final, "fast_check_setup.rpt"))
    shutil.copy(case("power.rpt"), os.path.join(final, "typ_power.rpt"))
    shutil.copy(case("power_lock.rpt"), os.path.join(final, "typ_lock_power.rpt"))
    shutil.copy(case("annotation.rpt"), os.path.join(final, "typ_lock_annotation.rpt"))
    results = os.path.join(folder, "orfs", "results", DESIGN)
    os.makedirs(results)
    shutil.copy(case("netlist.v"), os.path.join(results, "6_final.v"))
    shutil.copy(case("route.log"), os.path.join(logs, "5_2_route.log"))
    shutil.copy(case("route_clean.rpt"), os.path.join(reports, "5_route_drc.rpt"))


class Slack(unittest.TestCase):
    def test_known_slack(self):
        print("flow: one path's slack reads back exactly")
        self.assertEqual(read("worst_slack", case("setup_one.rpt"), "max"), (0, "1.2345"))

    def test_hold_slack(self):
        print("flow: a hold report reads as min paths")
        self.assertEqual(read("worst_slack", case("hold_one.rpt"), "min"), (0, "0.0871"))

    def test_worst_in_both_orders(self):
        print("flow: the worst of two unequal slacks, in both orders")
        self.assertEqual(read("worst_slack", case("setup_two.rpt"), "max"), (0, "-0.0421"))
        with tempfile.TemporaryDirectory() as folder:
            flipped = os.path.join(folder, "flipped.rpt")
            reversed_paths(case("setup_two.rpt"), flipped)
            with open(flipped) as handle:
                text = handle.read()
            self.assertLess(text.index("-0.0421"), text.index("0.8123"))
            self.assertEqual(read("worst_slack", flipped, "max"), (0, "-0.0421"))

    def test_wrong_type_fails(self):
        print("flow: a hold report read as setup fails")
        status, output = read("worst_slack", case("hold_one.rpt"), "max")
        self.assertNotEqual(status, 0)
        self.assertIn("min path", output)

    def test_garbled_fails(self):
        print("flow: a garbled slack, a path with no slack and an empty report fail")
        for name in ("setup_garbled.rpt", "setup_truncated.rpt", "empty.rpt"):
            status, output = read("worst_slack", case(name), "max")
            self.assertNotEqual(status, 0, name)

    def test_missing_fails(self):
        print("flow: a missing report fails")
        status, output = read("worst_slack", case("no_such.rpt"), "max")
        self.assertNotEqual(status, 0)
        self.assertIn("missing", output)


class Derate(unittest.TestCase):
    def test_written_derates(self):
        print("flow: derates written by OpenSTA read back as 5 %")
        status, output = read("derate_pct", case("derate.sdc"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(output), 5.0, places=9)

    def test_smallest_derate(self):
        print("flow: a smaller net derate sets the figure")
        status, output = read("derate_pct", case("derate_net_small.sdc"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(output), 2.0, places=9)

    def test_missing_derate_fails(self):
        print("flow: an SDC with no late derate fails")
        status, output = read("derate_pct", case("derate_early_only.sdc"))
        self.assertNotEqual(status, 0)
        self.assertIn("late", output)


class Route(unittest.TestCase):
    def test_clean_route(self):
        print("flow: the router's last count and an empty final report give 0")
        self.assertEqual(read("route_violations", case("route.log"), case("route_clean.rpt")), (0, "0"))

    def test_violations(self):
        print("flow: two violations in the log and the report give 2")
        self.assertEqual(read("route_violations", case("route_dirty.log"), case("route_dirty.rpt")), (0, "2"))

    def test_disagreement_fails(self):
        print("flow: a report that disagrees with the log fails")
        status, output = read("route_violations", case("route.log"), case("route_dirty.rpt"))
        self.assertNotEqual(status, 0)

    def test_no_count_fails(self):
        print("flow: a log with no count and a missing report fail")
        self.assertNotEqual(read("route_violations", case("empty.rpt"), case("route_clean.rpt"))[0], 0)
        self.assertNotEqual(read("route_violations", case("route.log"), case("no_such.rpt"))[0], 0)


class Power(unittest.TestCase):
    def test_total(self):
        print("flow: the total power reads back in mW")
        status, output = read("power_mw", case("power.rpt"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(float(output), 1.234567, places=9)

    def test_garbled_fails(self):
        print("flow: a power report with a garbled total fails")
        self.assertNotEqual(read("power_mw", case("power_garbled.rpt"))[0], 0)


class SetupChecks(unittest.TestCase):
    CLASSES = ("unclocked_pins", "multiple_clock_pins", "unconstrained_endpoints", "combinational_loops",
               "unconnected_generated_clocks", "missing_input_delays", "missing_output_delays")

    def counts(self, name):
        status, output = read("setup_checks", case(name))
        self.assertEqual(status, 0, output)
        words = output.split()
        return dict(zip(words[0::2], map(int, words[1::2])))

    def test_clean(self):
        print("flow: a check_setup report with no warning gives 0 in every class")
        self.assertEqual(self.counts("check_setup_clean.rpt"), dict.fromkeys(self.CLASSES, 0))

    def test_counts(self):
        print("flow: every class of check_setup warning reads back its count")
        self.assertEqual(self.counts("check_setup_warnings.rpt"), {
            "unclocked_pins": 1, "multiple_clock_pins": 1, "unconstrained_endpoints": 7,
            "combinational_loops": 2, "unconnected_generated_clocks": 1, "missing_input_delays": 4,
            "missing_output_delays": 3})

    def test_bad_reports_fail(self):
        print("flow: a miscounted, garbled, truncated, empty or missing check_setup report fails")
        for name in ("check_setup_miscount.rpt", "check_setup_garbled.rpt", "check_setup_truncated.rpt",
                     "empty.rpt", "no_such.rpt"):
            status, output = read("setup_checks", case(name))
            self.assertNotEqual(status, 0, name)


class ClockGates(unittest.TestCase):
    def test_listed(self):
        print("flow: a session's list of clock gates reads back")
        self.assertEqual(read("clock_gates", case("gates_two.rpt")),
                         (0, "registers.control_word.gate.gate_cell search.gate.gate_cell"))
        self.assertEqual(read("clock_gates", case("gates_none.rpt")), (0, ""))

    def test_bad_lists_fail(self):
        print("flow: a miscounted, empty or missing list of clock gates fails")
        for name in ("gates_miscount.rpt", "empty.rpt", "no_such.rpt"):
            self.assertNotEqual(read("clock_gates", case(name))[0], 0, name)


class Gating(unittest.TestCase):
    GATES = "registers.control_word.gate.gate_cell search.gate.gate_cell"

    def test_known_slack(self):
        print("flow: one clock gate's setup slack reads back exactly")
        self.assertEqual(read("gating_slack", case("gating_setup_one.rpt"), "max", "search.gate.gate_cell"),
                         (0, "3.7466"))

    def test_worst_in_both_orders(self):
        print("flow: the worse of two gating checks, in both orders")
        self.assertEqual(read("gating_slack", case("gating_hold_two.rpt"), "min", self.GATES), (0, "0.7468"))
        with tempfile.TemporaryDirectory() as folder:
            flipped = os.path.join(folder, "flipped.rpt")
            reversed_paths(case("gating_hold_two.rpt"), flipped)
            with open(flipped) as handle:
                text = handle.read()
            self.assertLess(text.index("0.9271"), text.index("0.7468"))
            self.assertEqual(read("gating_slack", flipped, "min", self.GATES), (0, "0.7468"))

    def test_unchecked_gate_fails(self):
        print("flow: a listed clock gate with no check fails")
        status, output = read("gating_slack", case("gating_setup_one.rpt"), "max", self.GATES)
        self.assertNotEqual(status, 0)
        self.assertIn("no check of clock gate registers.control_word.gate.gate_cell", output)

    def test_twice_fails(self):
        print("flow: a clock gate checked twice fails")
        with tempfile.TemporaryDirectory() as folder:
            twice = os.path.join(folder, "twice.rpt")
            with open(case("gating_setup_one.rpt")) as handle:
                text = handle.read()
            with open(twice, "w") as handle:
                handle.write(text + text)
            status, output = read("gating_slack", twice, "max", "search.gate.gate_cell")
        self.assertNotEqual(status, 0)
        self.assertIn("twice", output)

    def test_register_path_fails(self):
        print("flow: a path to a flip-flop does not count as a gating check")
        status, output = read("gating_slack", case("setup_one.rpt"), "max", "modulator.acc2[23]$_DFF_PN0_")
        self.assertNotEqual(status, 0)
        self.assertIn("no clock gating check", output)

    def test_bad_reports_fail(self):
        print("flow: a gating report with no gate listed, garbled, empty or missing fails")
        self.assertNotEqual(read("gating_slack", case("gating_setup_one.rpt"), "max", "")[0], 0)
        for name in ("gating_setup_garbled.rpt", "empty.rpt", "no_such.rpt"):
            self.assertNotEqual(read("gating_slack", case(name), "max", "search.gate.gate_cell")[0], 0, name)


class Annotation(unittest.TestCase):
    def test_rows(self):
        print("flow: read_vcd's count, the annotation rows and the unannotated pins read back")
        self.assertEqual(read("vcd_annotation", case("annotation.rpt")),
                         (0, "annotated 30809 vcd 30809 unannotated 0 pins {}"))
        self.assertEqual(read("vcd_annotation", case("annotation_antenna.rpt")),
                         (0, "annotated 30360 vcd 30360 unannotated 3 pins {ANTENNA_1/A ANTENNA_2/A ANTENNA_3/A}"))

    def test_bad_reports_fail(self):
        print("flow: no pin annotated, a miscounted list, a warning, an empty or a missing report fails")
        for name in ("annotation_none.rpt", "annotation_miscount.rpt", "annotation_warning.rpt", "empty.rpt",
                     "no_such.rpt"):
            self.assertNotEqual(read("vcd_annotation", case(name))[0], 0, name)

    def test_simulated_pins(self):
        print("flow: only pins of cells that the netlist holds count as missing activity")
        self.assertEqual(read("simulated_pins", "ANTENNA_1/A output1/X registers.word[3]$_DFF_PN0_/Q",
                              case("netlist.v")), (0, "output1/X {registers.word[3]$_DFF_PN0_/Q}"))
        self.assertEqual(read("simulated_pins", "ANTENNA_1/A", case("netlist.v")), (0, ""))
        self.assertNotEqual(read("simulated_pins", "ANTENNA_1/A", case("no_such.v"))[0], 0)


class Liberty(unittest.TestCase):
    def test_gating_cells(self):
        print("flow: the Liberty's clock-gating cells read back with their enables")
        self.assertEqual(read("liberty::gating_cells", case("gating.lib")),
                         (0, "sg13g2_lgcp_1 GATE sg13g2_slgcp_1 GATE"))
        self.assertNotEqual(read("liberty::gating_cells", case("gating_two_enables.lib"))[0], 0)
        self.assertNotEqual(read("liberty::gating_cells", case("no_such.lib"))[0], 0)

    def test_lift_one_cell(self):
        print("flow: the lifted copy drops one cell's dont_use and keeps the others")
        with tempfile.TemporaryDirectory() as folder:
            target = os.path.join(folder, "lifted.lib")
            self.assertEqual(read("liberty::lift_dont_use", case("gating.lib"), target, "sg13g2_lgcp_1"),
                             (0, "1"))
            with open(case("gating.lib")) as handle:
                source = handle.read().splitlines()
            with open(target) as handle:
                lifted = handle.read().splitlines()
        self.assertEqual(len(source) - len(lifted), 1)
        gate = lifted.index("  cell (sg13g2_lgcp_1) {")
        scan = lifted.index("  cell (sg13g2_slgcp_1) {")
        self.assertIn("    dont_use : true;", lifted[:gate])
        self.assertNotIn("    dont_use : true;", lifted[gate:scan])
        self.assertIn("    dont_use : true;", lifted[scan:])

    def test_missing_cell_fails(self):
        print("flow: lifting a cell that the Liberty lacks fails")
        with tempfile.TemporaryDirectory() as folder:
            status, output = read("liberty::lift_dont_use", case("gating.lib"), os.path.join(folder, "x.lib"),
                                  "sg13g2_lgcp_2")
        self.assertNotEqual(status, 0)

    def test_kit_liberty(self):
        print("flow: each corner's kit Liberty loses the clock gate's dont_use line alone")
        library = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "lib")
        with tempfile.TemporaryDirectory() as folder:
            for corner in ("slow_1p08V_125C", "fast_1p32V_m40C", "typ_1p20V_25C"):
                source = os.path.join(library, f"sg13g2_stdcell_{corner}.lib")
                target = os.path.join(folder, f"{corner}.lib")
                self.assertEqual(read("liberty::lift_dont_use", source, target, "sg13g2_lgcp_1"), (0, "1"))
                self.assertEqual(read("liberty::gating_cells", target),
                                 (0, "sg13g2_lgcp_1 GATE sg13g2_slgcp_1 GATE"))


class Config(unittest.TestCase):
    def dont_use(self, config, folder):
        result = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={config}",
                                 f"WORK_HOME={folder}", "print-DONT_USE_CELLS"],
                                capture_output=True, text=True, check=True)
        line = [text for text in result.stdout.splitlines() if text.startswith("DONT_USE_CELLS:")]
        self.assertEqual(len(line), 1, result.stdout)
        return line[0].split(":", 1)[1].split()

    def test_dont_use(self):
        print("flow: the design bars every cell the platform bars except sg13g2_lgcp_1")
        with tempfile.TemporaryDirectory() as folder:
            bare = os.path.join(folder, "bare.mk")
            with open(bare, "w") as handle:
                handle.write("export DESIGN_NAME = bare\nexport PLATFORM = ihp-sg13g2\n")
            platform = self.dont_use(bare, folder)
            design = self.dont_use(os.path.join(ROOT, "flow", "config.mk"), folder)
        self.assertIn("sg13g2_lgcp_1", platform)
        self.assertEqual(sorted(design), sorted(cell for cell in platform if cell != "sg13g2_lgcp_1"))


class Activity(unittest.TestCase):
    def helper(self, script):
        """Run a Tcl script after flow/activity.tcl; return its exit status and output."""
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "helper.tcl")
            with open(path, "w") as handle:
                handle.write(f"source {os.path.join(ROOT, 'flow', 'activity.tcl')}\n{script}")
            result = subprocess.run(["tclsh", path], capture_output=True, text=True, check=False)
        return result.returncode, result.stdout

    def test_plain_names(self):
        print("flow: escaped instances get plain names and nets keep theirs")
        status, output = self.helper(f"""
            set handle [open {case("netlist.v")}]
            lassign [activity::plain_names [read $handle]] text names
            puts $names
            puts $text
        """)
        self.assertEqual(status, 0, output)
        names, text = output.split("\n", 1)
        self.assertEqual(names, "{registers.word[3]$_DFF_PN0_} sim_instance_1")
        self.assertIn(" sg13g2_dfrbpq_1 sim_instance_1  (.CLK(ref_clk),", text)
        self.assertIn(".Q(\\registers.word[3] ));", text)
        self.assertIn(" sg13g2_buf_1 output1 (", text)

    def test_plain_sdf(self):
        print("flow: the simulator's SDF keeps the unconditional cell delays under the plain names")
        status, output = self.helper(f"""
            set handle [open {case("cells.sdf")}]
            puts [activity::plain_sdf [read $handle] [dict create {{registers.word[3]$_DFF_PN0_}} sim_instance_1]]
        """)
        self.assertEqual(status, 0, output)
        self.assertEqual(output.count("(CELL\n"), 2)
        self.assertIn("(INSTANCE sim_instance_1)", output)
        self.assertIn("(IOPATH A X (0.1258:0.1258:0.1258) (0.1126:0.1126:0.1126))", output)
        for dropped in ("INTERCONNECT", "COND", "TIMINGCHECK", "sg13g2_tiehi", "CELLTYPE \"sscg_logic", "0.1300"):
            self.assertNotIn(dropped, output)

    def test_unknown_instance_fails(self):
        print("flow: an SDF instance that the netlist does not hold fails")
        status, output = self.helper(f"""
            set handle [open {case("cells_unknown.sdf")}]
            puts [activity::plain_sdf [read $handle] [dict create {{registers.word[3]$_DFF_PN0_}} sim_instance_1]]
        """)
        self.assertNotEqual(status, 0)

    def test_restore_scopes(self):
        print("flow: the dump's scopes take the routed design's names again")
        with tempfile.TemporaryDirectory() as folder:
            source = os.path.join(folder, "scopes.vcd")
            with open(source, "w") as handle:
                handle.write(SCOPES_DUMP)
            target = os.path.join(folder, "lock.vcd")
            status, output = self.helper(f"""
                activity::restore_scopes {source} {target} \
                    [dict create {{registers.word[3]$_DFF_PN0_}} sim_instance_1]
            """)
            self.assertEqual(status, 0, output)
            with open(target) as handle:
                text = handle.read()
        header, body = text.split("$enddefinitions $end", 1)
        self.assertIn("$scope module registers.word[3]$_DFF_PN0_ $end", header)
        self.assertNotIn("sim_instance_1", header)
        self.assertIn("$scope module sim_instance_1 $end", body)


class Script(unittest.TestCase):
    def flow(self, folder):
        result = subprocess.run(["tclsh", FLOW, "--reports", folder], capture_output=True, text=True,
                                check=False)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        return result.returncode, figures

    def test_figures(self):
        print("flow: a finished run's reports give every figure")
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder)
            status, figures = self.flow(folder)
        self.assertEqual(status, 0)
        expected = {
            "setup_slack_slow_ns": "-0.0421", "hold_slack_slow_ns": "0.0871",
            "setup_slack_fast_ns": "-0.0421", "hold_slack_fast_ns": "0.0871",
            "derate_pct": "5", "route_violations": "0", "power_mw": "1.23457", "power_lock_mw": "4.56789",
            "clock_gates": "2",
            "gating_setup_slack_slow_ns": "2.9966", "gating_hold_slack_slow_ns": "0.7468",
            "gating_setup_slack_fast_ns": "2.9966", "gating_hold_slack_fast_ns": "0.7468"}
        for corner in ("slow", "typ"):
            expected.update({f"{name}_{corner}": "0" for name in SetupChecks.CLASSES})
        expected.update({
            "unclocked_pins_fast": "1", "multiple_clock_pins_fast": "1", "unconstrained_endpoints_fast": "7",
            "combinational_loops_fast": "2", "unconnected_generated_clocks_fast": "1",
            "missing_input_delays_fast": "4", "missing_output_delays_fast": "3"})
        self.assertRegex(figures.pop("cpu_s"), r"^\d+\.\d$")
        self.assertEqual(figures, expected)

    def test_no_gates(self):
        print("flow: a design with no clock gate gives clock_gates = 0 and no gating figure")
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder)
            for corner in ("slow", "fast", "typ"):
                shutil.copy(case("gates_none.rpt"), os.path.join(folder, "final", f"{corner}_gates.rpt"))
            status, figures = self.flow(folder)
        self.assertEqual(status, 0)
        self.assertEqual(figures["clock_gates"], "0")
        self.assertFalse([name for name in figures if name.startswith("gating_")])

    def test_gates_without_checks_fail(self):
        print("flow: listed clock gates with a gating report missing stop the script with no figure")
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder)
            os.remove(os.path.join(folder, "final", "fast_gating_hold.rpt"))
            status, figures = self.flow(folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_sessions_disagree_fail(self):
        print("flow: sessions that list other clock gates stop the script with no figure")
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder)
            shutil.copy(case("gates_none.rpt"), os.path.join(folder, "final", "typ_gates.rpt"))
            status, figures = self.flow(folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_unsimulated_cells(self):
        print("flow: pins of cells that the netlist leaves out may lack simulated activity")
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder)
            shutil.copy(case("annotation_antenna.rpt"), os.path.join(folder, "final", "typ_lock_annotation.rpt"))
            status, figures = self.flow(folder)
        self.assertEqual(status, 0)
        self.assertEqual(figures["power_lock_mw"], "4.56789")

    def test_unannotated_fails(self):
        print("flow: a simulated cell's pin without activity stops the script with no figure")
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder)
            with open(os.path.join(folder, "final", "typ_lock_annotation.rpt"), "w") as handle:
                handle.write("Annotated 30800 pin activities.\nvcd         30800\nunannotated     1\n"
                             "Unannotated pins:\n output1/X\n")
            status, figures = self.flow(folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_missing_report_fails(self):
        print("flow: one missing report stops the script with no figure")
        with tempfile.TemporaryDirectory() as folder:
            run_folder(folder)
            os.remove(os.path.join(folder, "final", "fast_min.rpt"))
            status, figures = self.flow(folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})


if __name__ == "__main__":
    unittest.main()
