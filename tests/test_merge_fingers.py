#!/usr/bin/env python3
"""Known-answer tests of the finger merge."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import merge_fingers  # noqa: E402

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "fingers.spice")


def instances(lines):
    """MOS instances of a merged netlist by their terminals and length in um, with their sizes as numbers."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            sizes = {name: merge_fingers.number(value) for name, _, value in (item.partition("=") for item in fields[6:])}
            found[tuple(fields[1:5]) + (round(sizes["l"] * 1e6, 3),)] = sizes
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.lines, self.fingers, self.devices = merge_fingers.merge(handle.readlines())
        self.found = instances(self.lines)

    def test_counts(self):
        self.assertEqual((self.fingers, self.devices), (4, 3))

    def test_parallel_fingers_sum_by_terminal(self):
        # X1 faces the other way, so its source area joins the drain side of X0
        sizes = self.found[("d", "g", "s", "vss", 1.0)]
        self.assertAlmostEqual(sizes["w"], 20e-6)
        self.assertEqual(sizes["ng"], 2)
        self.assertAlmostEqual(sizes["ad"], 10e-12)
        self.assertAlmostEqual(sizes["as"], 8e-12)
        self.assertAlmostEqual(sizes["pd"], 14e-6)
        self.assertAlmostEqual(sizes["ps"], 10e-6)
        self.assertAlmostEqual(sizes["l"], 1e-6)

    def test_other_length_stays_apart(self):
        sizes = self.found[("d", "g", "s", "vss", 0.45)]
        self.assertAlmostEqual(sizes["w"], 10e-6)
        self.assertEqual(sizes["ng"], 1)

    def test_other_gate_and_continuation(self):
        sizes = self.found[("d", "s", "g", "vss", 1.0)]
        self.assertAlmostEqual(sizes["w"], 20e-6)
        self.assertEqual(sizes["ng"], 1)

    def test_other_devices_pass_through(self):
        self.assertIn("XQ1 d g s vss npn13g2 nx=2", self.lines)
        self.assertIn("Cw0 d vss 1.5f", self.lines)
        self.assertTrue(self.lines[0].startswith("* fingers"))
        self.assertTrue(self.lines[1].startswith(".subckt"))

    def test_unknown_parameter_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge([".subckt c a b\n", "X0 a b a 0 sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u nrd=2\n"])

    def test_missing_area_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge([".subckt c a b\n", "X0 a b a 0 sg13_hv_nmos w=1u l=1u ad=1p pd=1u ps=1u\n"])

    def test_garbled_number_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge([".subckt c a b\n", "X0 a b a 0 sg13_hv_nmos w=1x l=1u ad=1p as=1p pd=1u ps=1u\n"])

    def test_no_subcircuit_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            merge_fingers.merge(["X0 a b a 0 sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u ps=1u\n"])

    def test_missing_file_exits_nonzero(self):
        folder = tempfile.mkdtemp()
        self.assertEqual(merge_fingers.main([os.path.join(folder, "none.spice"), os.path.join(folder, "out.spice")]), 1)


# run with a closing count line
if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
