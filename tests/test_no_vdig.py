#!/usr/bin/env python3
"""Known-answer tests of the VDIG-absent measurements."""

import contextlib
import io
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import no_vdig  # noqa: E402
from measure import MeasureError  # noqa: E402

VCC = 3.6
VDIG = 1.2
DROP_A, DROP_B, FALL, HOLD = 20e-9, 1175e-9, 10e-9, 1.1e-6
STEP = 0.1e-9

LISTING = (
    "  1119 : q.xdut.xa.xq1.qnpn13g2 xdut.xa.c1 xdut.xa.b1 xdut.xa.e1 xdut.xa.xq1.s1 xdut.xa.xq1.t xdut.xa.xq1:npn13g2_nx_vbic dtemp=0 m=1\n"
    "  1119 : q.xdut.xa.xq2.qnpn13g2 xdut.xa.c2 xdut.xa.b2 0 xdut.xa.xq2.s1 xdut.xa.xq2.t xdut.xa.xq2:npn13g2_nx_vbic dtemp=0 m=1\n"
    "  1121 : xdut.xshift_bias.xmn1 xdut.xshift_bias.set en_bias 0 0 sg13_hv_nmos w=10u\n")


def write_raw(path, vectors):
    """Write vectors as an ngspice binary raw file, each name as ngspice gives a node voltage."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode() + data)


def edge(time, at, width, start, end):
    """A linear step from start to end beginning at `at` and lasting `width`."""
    return start + (end - start) * np.clip((time - at) / width, 0, 1)


def release_vectors(releases, woken=None):
    """VDIG and the six switch nodes over both losses of VDIG.

    releases maps each group to its off time after each drop (None: never released).
    A group is on from 5 ns before its drop, and off before that.
    """
    time = np.arange(0, DROP_B + FALL + HOLD + 5e-9, STEP)
    vectors = {"time": time, "v(vcc)": np.full(len(time), VCC)}
    back = DROP_A + FALL + HOLD
    vectors["v(vdig)"] = (edge(time, DROP_A, FALL, VDIG, 0) * (time < back)
                          + edge(time, DROP_B, FALL, VDIG, 0) * (time >= back))
    woken = woken or {"bias": ("b",), "div": ("a",), "out": ("a", "b")}
    for group in ("bias", "div", "out"):
        switch_on = np.zeros(len(time))
        for phase, drop, stop in (("a", DROP_A, back), ("b", DROP_B, time[-1] + STEP)):
            if phase not in woken[group]:
                continue
            span = (time >= drop - 5e-9) & (time < stop)
            delay = releases[group].get(phase)
            falls = np.inf if delay is None else drop + FALL / 2 + delay
            switch_on[span] = edge(time[span], falls - 1e-9, 1e-9, VCC, 0)
        vectors[f"v(xdut.{group}_on)"] = switch_on
        vectors[f"v(xdut.{group}_off)"] = VCC - np.roll(switch_on, int(round(1e-9 / STEP)))
    return vectors


class Crossing(unittest.TestCase):
    def test_known_falling_crossing(self):
        time = np.arange(0, 10e-9, 1e-9)
        signal = edge(time, 2e-9, 4e-9, 1.2, 0.0)
        self.assertAlmostEqual(no_vdig.falling_crossing(time, signal, 0.6, 0), 4e-9, delta=1e-15)
        self.assertAlmostEqual(no_vdig.falling_crossing(time, signal, 0.9, 0), 3e-9, delta=1e-15)

    def test_rising_edge_is_no_falling_crossing(self):
        time = np.arange(0, 10e-9, 1e-9)
        self.assertIsNone(no_vdig.falling_crossing(time, edge(time, 2e-9, 4e-9, 0.0, 1.2), 0.6, 0))

    def test_crossing_before_the_start_is_ignored(self):
        time = np.arange(0, 10e-9, 1e-9)
        signal = edge(time, 2e-9, 4e-9, 1.2, 0.0)
        self.assertIsNone(no_vdig.falling_crossing(time, signal, 0.6, 5e-9))


class Release(unittest.TestCase):
    def release(self, releases, **options):
        vectors = release_vectors(releases, **options)
        return no_vdig.release_time(vectors, "test", DROP_A, FALL, HOLD, ("div", "out"))

    def test_known_release(self):
        # on reaches 10% of VCC 0.1 ns before its fall ends, and off reaches 90% 0.9 ns later
        seconds, group = self.release({"bias": {}, "div": {"a": 100e-9}, "out": {"a": 40e-9}})
        self.assertAlmostEqual(seconds, 100.9e-9, delta=0.05e-9)
        self.assertEqual(group, "div")

    def test_slowest_group_in_both_orders(self):
        seconds, group = self.release({"bias": {}, "div": {"a": 40e-9}, "out": {"a": 300e-9}})
        self.assertAlmostEqual(seconds, 300.9e-9, delta=0.05e-9)
        self.assertEqual(group, "out")
        seconds, group = self.release({"bias": {}, "div": {"a": 300e-9}, "out": {"a": 40e-9}})
        self.assertAlmostEqual(seconds, 300.9e-9, delta=0.05e-9)
        self.assertEqual(group, "div")

    def test_group_that_stays_on_prints_the_window(self):
        seconds, group = self.release({"bias": {}, "div": {"a": 40e-9}, "out": {"a": None}})
        self.assertAlmostEqual(seconds, FALL / 2 + HOLD, delta=0.05e-9)
        self.assertEqual(group, "out")

    def test_off_switch_that_never_closes_is_not_released(self):
        vectors = release_vectors({"bias": {}, "div": {"a": 40e-9}, "out": {"a": 40e-9}})
        vectors["v(xdut.div_off)"] = np.where(vectors["time"] > DROP_A - 5e-9, 0.0, VCC)
        seconds, group = no_vdig.release_time(vectors, "test", DROP_A, FALL, HOLD, ("div", "out"))
        self.assertAlmostEqual(seconds, FALL / 2 + HOLD, delta=0.05e-9)
        self.assertEqual(group, "div")

    def test_second_loss_is_timed_from_its_own_drop(self):
        vectors = release_vectors({"bias": {"b": 70e-9}, "div": {"a": 10e-9}, "out": {"a": 10e-9, "b": 20e-9}})
        seconds, group = no_vdig.release_time(vectors, "test", DROP_B, FALL, HOLD, ("bias", "out"))
        self.assertAlmostEqual(seconds, 70.9e-9, delta=0.05e-9)
        self.assertEqual(group, "bias")

    def test_group_that_never_woke_fails(self):
        with self.assertRaises(MeasureError):
            self.release({"bias": {}, "div": {"a": 40e-9}, "out": {}},
                         woken={"bias": (), "div": ("a",), "out": ()})

    def test_swapped_switch_nodes_fail(self):
        vectors = release_vectors({"bias": {}, "div": {"a": 40e-9}, "out": {"a": 40e-9}})
        vectors["v(xdut.div_on)"], vectors["v(xdut.div_off)"] = vectors["v(xdut.div_off)"], vectors["v(xdut.div_on)"]
        with self.assertRaises(MeasureError):
            no_vdig.release_time(vectors, "test", DROP_A, FALL, HOLD, ("div", "out"))

    def test_vdig_that_never_falls_fails(self):
        vectors = release_vectors({"bias": {}, "div": {"a": 40e-9}, "out": {"a": 40e-9}})
        vectors["v(vdig)"] = np.full(len(vectors["time"]), VDIG)
        with self.assertRaises(MeasureError):
            no_vdig.release_time(vectors, "test", DROP_A, FALL, HOLD, ("div", "out"))

    def test_run_shorter_than_the_window_fails(self):
        vectors = release_vectors({"bias": {"b": 40e-9}, "div": {"a": 40e-9}, "out": {"a": 40e-9, "b": 40e-9}})
        keep = vectors["time"] < DROP_B + FALL + HOLD - 1e-9
        vectors = {name: values[keep] for name, values in vectors.items()}
        with self.assertRaises(MeasureError):
            no_vdig.release_time(vectors, "test", DROP_B, FALL, HOLD, ("bias", "out"))


class Bench(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        self.addCleanup(os.environ.pop, "SIGNOFF_DIR", None)
        os.environ["SIGNOFF_DIR"] = self.folder
        with open(os.path.join(self.folder, "no_vdig_listing.txt"), "w") as handle:
            handle.write(LISTING)
        with open(os.path.join(self.folder, "no_vdig_settings.txt"), "w") as handle:
            handle.write(f"drop_a = {DROP_A}\ndrop_b = {DROP_B}\nfall = {FALL}\nhold = {HOLD}\n")
        releases = {"bias": {"b": 70e-9}, "div": {"a": 30e-9}, "out": {"a": 20e-9, "b": 50e-9}}
        write_raw(os.path.join(self.folder, "no_vdig_release.raw"), release_vectors(releases))
        self.ramp("no_vdig_fast.raw", 1.1)
        self.ramp("no_vdig_slow.raw", 0.7)

    def ramp(self, name, vcb_peak, base=2.0):
        """A ramp in which xq1 reaches vcb_peak for one point, and xq2's base sits at base above its grounded collector."""
        time = np.arange(0, 1e-6, 1e-9)
        supply = np.minimum(time / 0.9e-6, 1) * VCC
        vcb = np.where(np.arange(len(time)) == 500, vcb_peak, 0.2)
        vectors = {"time": time, "v(vcc)": supply, "v(xdut.xa.c1)": supply, "v(xdut.xa.b1)": supply - vcb,
                   "v(xdut.xa.e1)": supply - vcb - 0.5, "v(xdut.xa.c2)": np.zeros(len(time)),
                   "v(xdut.xa.b2)": np.full(len(time), base)}
        write_raw(os.path.join(self.folder, name), vectors)

    def run_bench(self):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = no_vdig.main([])
        figures = {}
        for line in output.getvalue().splitlines():
            if "=" in line and not line.startswith("note:"):
                name, _, value = line.partition("=")
                figures[name.strip()] = float(value)
        return code, figures

    def test_known_figures(self):
        code, figures = self.run_bench()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["release_ns"], 70.9, delta=0.05)
        self.assertAlmostEqual(figures["vcb_max_v"], 1.1, delta=1e-4)

    def test_worst_ramp_in_both_orders(self):
        self.ramp("no_vdig_fast.raw", 0.7)
        self.ramp("no_vdig_slow.raw", 1.3)
        code, figures = self.run_bench()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vcb_max_v"], 1.3, delta=1e-4)

    def test_reverse_base_is_no_stress(self):
        self.ramp("no_vdig_fast.raw", 0.4, base=3.0)
        self.ramp("no_vdig_slow.raw", 0.3, base=3.0)
        code, figures = self.run_bench()
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vcb_max_v"], 0.4, delta=1e-4)

    def test_missing_ramp_exits_nonzero(self):
        os.unlink(os.path.join(self.folder, "no_vdig_slow.raw"))
        self.assertEqual(self.run_bench()[0], 1)

    def test_truncated_raw_exits_nonzero(self):
        path = os.path.join(self.folder, "no_vdig_release.raw")
        with open(path, "rb") as handle:
            content = handle.read()
        with open(path, "wb") as handle:
            handle.write(content[:-8])
        self.assertEqual(self.run_bench()[0], 1)

    def test_garbled_settings_exit_nonzero(self):
        with open(os.path.join(self.folder, "no_vdig_settings.txt"), "w") as handle:
            handle.write(f"drop_a = {DROP_A}\ndrop_b = soon\nfall = {FALL}\nhold = {HOLD}\n")
        self.assertEqual(self.run_bench()[0], 1)

    def test_settings_without_hold_exit_nonzero(self):
        with open(os.path.join(self.folder, "no_vdig_settings.txt"), "w") as handle:
            handle.write(f"drop_a = {DROP_A}\ndrop_b = {DROP_B}\nfall = {FALL}\n")
        self.assertEqual(self.run_bench()[0], 1)

    def test_listing_without_npn_exits_nonzero(self):
        with open(os.path.join(self.folder, "no_vdig_listing.txt"), "w") as handle:
            handle.write(LISTING.splitlines()[-1] + "\n")
        self.assertEqual(self.run_bench()[0], 1)

    def test_unsaved_terminal_exits_nonzero(self):
        time = np.arange(0, 1e-6, 1e-9)
        write_raw(os.path.join(self.folder, "no_vdig_fast.raw"), {"time": time, "v(xdut.xa.c1)": np.zeros(len(time))})
        self.assertEqual(self.run_bench()[0], 1)

    def test_unset_folder_exits_nonzero(self):
        os.environ.pop("SIGNOFF_DIR")
        self.assertEqual(self.run_bench()[0], 2)


if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
