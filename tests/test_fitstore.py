"""Fit store tests"""

import glob
import json
import os
import shutil
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import fitstore  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

# A netlist with a nested cell, a continuation line, a braced parameter and a cell that no root reaches
NETLIST = """* cells of a bench
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b c
xinner a b
+ inner
xdev a c b b sg13_lv_nmos w=1u m={1 + max(n, 0)}
.ends outer
.subckt spare a
c1 a 0 1p
.ends spare
"""


class Corner:
    """A corner as signoff describes it, with its header and netlist in a folder."""

    def __init__(self, folder, netlist=NETLIST, header="* tt\n.temp 27\n"):
        self.folder = folder
        self.name = "tt"
        self.vdd = 1.2
        self.temp = 27.0
        self.header = os.path.join(folder, "header.spice")
        self.netlist = os.path.join(folder, "cells.spice")
        with open(self.header, "w") as handle:
            handle.write(header)
        with open(self.netlist, "w") as handle:
            handle.write(netlist)


class Store(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.saved = fitstore.STORE, fitstore.fit_roots
        fitstore.STORE = os.path.join(self.folder, "store")
        fitstore.fit_roots = lambda decks: {"outer", "sg13_lv_nmos"}
        self.corner = Corner(self.folder)
        self.calls = 0

    def tearDown(self):
        fitstore.STORE, fitstore.fit_roots = self.saved

    def compute(self):
        self.calls += 1
        return {"gain": 0.1 + 0.2, "points": (1, 2.5)}

    def key_with(self, netlist=NETLIST, header="* tt\n.temp 27\n", values=""):
        folder = tempfile.mkdtemp(dir=self.folder)
        return fitstore.key(Corner(folder, netlist, header), "blocks", ("fit_a.sp",), values)

    def test_closure_follows_nested_cells(self):
        blocks, loose = fitstore.subcircuits(NETLIST)
        self.assertEqual(fitstore.closure(blocks, {"outer", "sg13_lv_nmos"}), ["inner", "outer"])
        self.assertEqual(loose, [])

    def test_instance_behind_braces_and_spaced_parameters(self):
        self.assertEqual(fitstore.instance_of("x1 a b cp m={1 + max(n, 0)} w = 2u"), "cp")
        self.assertEqual(fitstore.instance_of("x1 a b\tLPF3"), "lpf3")

    def test_key_follows_reached_cells_only(self):
        base = self.key_with()
        self.assertEqual(base, self.key_with(NETLIST.replace("c1 a 0 1p", "c1 a 0 2p")))
        self.assertEqual(base, self.key_with(NETLIST.replace("* cells of a bench", "* the cells of another bench")))
        self.assertEqual(base, self.key_with(NETLIST.replace("r1 a b 1k", "r1 a b 1k $ a comment")))
        self.assertNotEqual(base, self.key_with(NETLIST.replace("r1 a b 1k", "r1 a b 2k")))
        self.assertNotEqual(base, self.key_with(NETLIST.replace("w=1u", "w=2u")))

    def test_key_follows_header_and_values(self):
        base = self.key_with()
        self.assertNotEqual(base, self.key_with(header="* tt\n.temp 28\n"))
        self.assertNotEqual(base, self.key_with(values="2.1278e-12"))

    def test_key_follows_included_file_in_tree(self):
        # Include a file of the tree from the header, as the coil model is, and change its text
        saved = fitstore.spice.ROOT
        fitstore.spice.ROOT = self.folder
        try:
            path = os.path.join(self.folder, "models", "coil.spice")
            os.makedirs(os.path.dirname(path))
            header = f'.include "{path}"\n'
            with open(path, "w") as handle:
                handle.write("r1 a b 1k\n")
            first = self.key_with(header=header)
            with open(path, "w") as handle:
                handle.write("r1 a b 2k\n")
            self.assertNotEqual(first, self.key_with(header=header))
        finally:
            fitstore.spice.ROOT = saved

    def test_computed_once_and_read_back(self):
        first = fitstore.fetch(self.corner, "blocks", self.compute, ())
        second = fitstore.fetch(self.corner, "blocks", self.compute, ())
        self.assertEqual(self.calls, 1)
        self.assertEqual(first, second)
        self.assertEqual(first["points"], [1, 2.5])

    def test_corrupt_or_foreign_file_recomputed(self):
        fitstore.fetch(self.corner, "blocks", self.compute, ())
        (path,) = glob.glob(os.path.join(fitstore.STORE, "blocks_tt_*.json"))
        with open(path, "w") as handle:
            handle.write('{"key": "')
        fitstore.fetch(self.corner, "blocks", self.compute, ())
        self.assertEqual(self.calls, 2)
        with open(path) as handle:
            stored = json.load(handle)
        stored["key"] = "0" * 64
        with open(path, "w") as handle:
            json.dump(stored, handle)
        fitstore.fetch(self.corner, "blocks", self.compute, ())
        self.assertEqual(self.calls, 3)

    def test_failed_compute_stores_nothing(self):
        def failing():
            raise RuntimeError("deck failed")
        with self.assertRaises(RuntimeError):
            fitstore.fetch(self.corner, "blocks", failing, ())
        self.assertEqual(glob.glob(os.path.join(fitstore.STORE, "*.json")), [])

    def test_unstorable_value_fails(self):
        with self.assertRaises(ValueError):
            fitstore.fetch(self.corner, "blocks", lambda: {"gain": float("nan")}, ())


class Decks(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, os.path.join(ROOT, "model"))
        import model_bench
        self.decks = model_bench.FIT_DECKS

    def test_roots_hold_the_fitted_cells(self):
        cells = {"staircase": ("bias", "vco"), "blocks": ("bias", "pfd", "cp", "mmd", "div2_cml", "clkbuf"),
                 "load": ("bias", "pfd", "cp", "lpf3", "qnc_dac")}
        for name, expected in cells.items():
            roots = fitstore.fit_roots(self.decks[name])
            for cell in expected:
                self.assertIn(cell, roots, f"{name} fits")

    def test_filter_patch_changes_the_load_key_only(self):
        # Netlist the schematic cells as the benches take them, then make the filter fault's change
        texts = []
        for path in sorted(glob.glob(os.path.join(ROOT, "analog", "*.spice"))):
            with open(path) as handle:
                texts.append(handle.read())
        netlist = "\n".join(texts)
        with open(os.path.join(ROOT, "tests", "faults", "lpf3_zero_resistor.patch")) as handle:
            changed = [line[1:] for line in handle if line[:1] in "+-" and line[1:2] == "x"]
        self.assertEqual(len(changed), 2)
        self.assertIn(changed[0], netlist)
        patched = netlist.replace(changed[0], changed[1])
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        corners = [Corner(tempfile.mkdtemp(dir=folder), text) for text in (netlist, patched)]
        for name, decks in self.decks.items():
            keys = [fitstore.key(corner, name, decks) for corner in corners]
            if name == "load":
                self.assertNotEqual(*keys)
            else:
                self.assertEqual(*keys, f"{name} fits")

    def test_undeclared_deck_fails(self):
        folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, folder)
        saved = fitstore.STORE
        fitstore.STORE = os.path.join(folder, "store")
        try:
            with open(os.path.join(ROOT, "analog", "lpf3.spice")) as handle:
                corner = Corner(folder, handle.read())

            # Fill a deck that the set does not declare while computing it
            def compute():
                fitstore.spice.fill("fit_bias.sp", {name: "0" for name in ("header", "netlist", "temp", "ton",
                                                                             "tstop", "half")})
                return {"gain": 1.0}
            with self.assertRaises(fitstore.spice.SimulationError):
                fitstore.fetch(corner, "blocks", compute, ("fit_pump.sp",))
            self.assertEqual(glob.glob(os.path.join(fitstore.STORE, "*.json")), [])
        finally:
            fitstore.STORE = saved


if __name__ == "__main__":
    unittest.main()
