#!/usr/bin/env python3
"""Known-answer tests of the flow's figures."""

import json
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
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


if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
