#!/usr/bin/env python3
"""Known-answer tests of the flow's figures."""

import contextlib
import io
import json
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import flow_figures  # noqa: E402


def write_metrics(folder, route=None, report=None):
    """Write the two metrics files, or leave one out where it is None."""
    for name, content in (("5_2_route.json", route), ("6_report.json", report)):
        if content is None:
            continue
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content if isinstance(content, str) else json.dumps(content))


class Figures(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_answer(self):
        # Setup and hold differ in sign and size, so a swap shows
        write_metrics(self.folder, {"detailedroute__route__drc_errors": 3, "detailedroute__route__drc_errors__iter:0": 9},
                      {"finish__timing__setup__ws": 1.25, "finish__timing__hold__ws": -0.0625})
        self.assertEqual(flow_figures.figures(self.folder),
                         ["route_violations = 3", "setup_slack_ns = 1.2500", "hold_slack_ns = -0.0625"])

    def test_missing_file_fails(self):
        write_metrics(self.folder, {"detailedroute__route__drc_errors": 0})
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.figures(self.folder)

    def test_missing_key_fails(self):
        write_metrics(self.folder, {"detailedroute__route__drc_errors": 0}, {"finish__timing__setup__ws": 1.0})
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.figures(self.folder)

    def test_garbled_file_fails(self):
        write_metrics(self.folder, '{"detailedroute__route__drc_errors": 0', {"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 1.0})
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.figures(self.folder)

    def test_text_value_fails(self):
        write_metrics(self.folder, {"detailedroute__route__drc_errors": "0"}, {"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 1.0})
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.figures(self.folder)

    def test_fractional_count_fails(self):
        write_metrics(self.folder, {"detailedroute__route__drc_errors": 0.5}, {"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": 1.0})
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.figures(self.folder)


class SleepCurrent(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        with open(os.path.join(CASES, "flow_idle_power.rpt")) as handle:
            self.known = handle.read()
        shutil.copy(os.path.join(CASES, "flow_supply.lib"), self.folder)

    def write(self, text, name="idle_power.rpt"):
        path = os.path.join(self.folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_answer(self):
        # 28 uW at the Liberty file's 1.40 V; the internal column alone would give 16.89
        self.assertAlmostEqual(flow_figures.sleep_current(os.path.join(CASES, "flow_idle_power.rpt")), 20.0, places=9)

    def test_voltage_comes_from_the_liberty_file(self):
        with open(os.path.join(CASES, "flow_supply.lib")) as handle:
            liberty = handle.read().replace("nom_voltage : 1.40;", "nom_voltage : 0.70;")
        self.write(liberty, "half_supply.lib")
        report = self.write(self.known.replace("liberty flow_supply.lib", "liberty half_supply.lib"))
        self.assertAlmostEqual(flow_figures.sleep_current(report), 40.0, places=9)

    def test_main_prints_the_figure(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = flow_figures.main(["--power", os.path.join(CASES, "flow_idle_power.rpt")])
        self.assertEqual(status, 0)
        self.assertEqual(output.getvalue(), "sleep_current_ua = 20.00\n")

    def both(self, power, reset_power):
        """Run main on two reports and return its status and output."""
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = flow_figures.main(["--power", power, "--reset-power", reset_power])
        return status, output.getvalue()

    def half_supply_report(self):
        """A copy of the known report at half its Liberty supply, so 40 uA."""
        with open(os.path.join(CASES, "flow_supply.lib")) as handle:
            liberty = handle.read().replace("nom_voltage : 1.40;", "nom_voltage : 0.70;")
        self.write(liberty, "half_supply.lib")
        return self.write(self.known.replace("liberty flow_supply.lib", "liberty half_supply.lib"), "half_supply.rpt")

    def test_reset_run_takes_the_worst(self):
        # 20 uA with rst_n high and 40 uA with rst_n low, then swapped
        known = self.write(self.known)
        half = self.half_supply_report()
        self.assertEqual(self.both(known, half), (0, "sleep_current_rst_n_high_ua = 20.00\n"
                                                     "sleep_current_rst_n_low_ua = 40.00\n"
                                                     "sleep_current_ua = 40.00\n"))
        self.assertEqual(self.both(half, known), (0, "sleep_current_rst_n_high_ua = 40.00\n"
                                                     "sleep_current_rst_n_low_ua = 20.00\n"
                                                     "sleep_current_ua = 40.00\n"))

    def test_garbled_reset_report_fails(self):
        known = self.write(self.known)
        garbled = self.write(self.known.replace("2.800000e-05 100.0%", "nan 100.0%"), "garbled.rpt")
        self.assertEqual(self.both(known, garbled), (1, ""))

    def test_missing_reset_report_fails(self):
        known = self.write(self.known)
        self.assertEqual(self.both(known, os.path.join(self.folder, "no_such.rpt")), (1, ""))

    def test_reset_report_alone_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            flow_figures.main(["--reset-power", os.path.join(CASES, "flow_idle_power.rpt")])

    def test_unannotated_pins_fail(self):
        with self.assertRaisesRegex(flow_figures.FlowError, "2 pins without activity"):
            flow_figures.sleep_current(os.path.join(CASES, "flow_idle_unannotated.rpt"))

    def test_nothing_annotated_fails(self):
        report = self.write(self.known.replace("vcd           127", "vcd             0"))
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(report)

    def test_missing_counts_fail(self):
        report = self.write(self.known.replace("unannotated     0\n", ""))
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(report)

    def test_missing_report_fails(self):
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(os.path.join(self.folder, "no_such.rpt"))

    def test_cut_report_fails(self):
        report = self.write(self.known[:self.known.index("Total ")])
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(report)

    def test_garbled_total_fails(self):
        report = self.write(self.known.replace("2.800000e-05 100.0%", "nan(ind) 100.0%"))
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(report)

    def test_nan_total_fails(self):
        report = self.write(self.known.replace("2.800000e-05 100.0%", "nan 100.0%"))
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(report)

    def test_zero_power_fails(self):
        text = self.known
        for value in ("1.121000e-05", "1.200000e-07", "1.667000e-05", "2.800000e-05"):
            text = text.replace(value, "0.000000e+00")
        report = self.write(text)
        with self.assertRaisesRegex(flow_figures.FlowError, "zero"):
            flow_figures.sleep_current(report)

    def test_groups_that_miss_the_total_fail(self):
        report = self.write(self.known.replace("1.667000e-05  59.5%", "3.334000e-05  59.5%"))
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(report)

    def test_liberty_without_voltage_fails(self):
        self.write("library (flow_supply) {\n  nom_temperature : -40;\n}\n", "flow_supply.lib")
        report = self.write(self.known)
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(report)

    def test_missing_liberty_line_fails(self):
        report = self.write(self.known.replace("idle_power: liberty flow_supply.lib\n", ""))
        with self.assertRaises(flow_figures.FlowError):
            flow_figures.sleep_current(report)


if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
