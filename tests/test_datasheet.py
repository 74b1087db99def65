#!/usr/bin/env python3
"""Known-answer tests of the datasheet's figures."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402

CORNERS = ["typ", "slow_cold"]
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ROWS = [
    {"name": "swing", "figure": "sim.swing_mv", "min": 300, "unit": "mV", "about": "Smallest output swing"},
    {"name": "vce", "figure": "soa.vce_max_v", "max": 1.6, "unit": "V", "about": "Highest Vce"},
    {"name": "spread", "figure": "sim.errors", "max": 0, "unit": "periods", "about": "Errors over samples", "corners": ["typ"]},
    {"name": "model_wake", "figure": "model.wake_error_pct", "max": 15, "unit": "%", "about": "Model wake-up error"},
]
TABLE = HEADER + (
    "| Smallest output swing | at least 300 | 310 | mV | slow_cold | 310 | 450 | met on the schematic |\n"
    "| Highest Vce | at most 1.6 | 1.5 | V | slow_cold | 1.2 | 1.5 | met on the schematic |\n"
    "| Errors over samples | at most 0 | 0 | periods | typ sample 1 | 0 | 0 | met on the schematic |\n"
    "| Model wake-up error | at most 15 |  | % |  |  |  | not measured |\n"
)

# The smaller swing and the larger Vce come first at one corner and last at the other
VALUES = (
    "row,where,value,unit,netlist\n"
    "swing,typ fin=11000000000.0,420.0,mV,schematic\n"
    "swing,typ fin=17000000000.0,450.0,mV,schematic\n"
    "swing,slow_cold fin=11000000000.0,330.0,mV,schematic\n"
    "swing,slow_cold fin=17000000000.0,310.0,mV,schematic\n"
    "vce,typ vdd=3.6,1.4,V,schematic\n"
    "vce,typ vdd=3.0,1.2,V,schematic\n"
    "vce,slow_cold vdd=3.0,1.3,V,schematic\n"
    "vce,slow_cold vdd=3.6,1.5,V,schematic\n"
    "spread,typ fin=14000000000.0 sample 1,0.0,periods,schematic\n"
    "spread,typ fin=14000000000.0 sample 2,0.0,periods,schematic\n"
    "spread,typ fin=17000000000.0 sample 1,0.0,periods,schematic\n"
)


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Readers(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_number_keeps_four_digits(self):
        self.assertEqual([datasheet.number(v) for v in (0.0, 34.587, 0.906413, -9.62056, 1.5103, 335.8, 3.0)],
                         ["0", "34.59", "0.9064", "-9.621", "1.51", "335.8", "3"])

    def test_where_is_split(self):
        self.assertEqual(datasheet.parse_where("slow_hot vdd=3.6 sample 6"), ("slow_hot", {"vdd": 3.6}, 6))
        self.assertEqual(datasheet.parse_where("typ fin=14000000000.0"), ("typ", {"fin": 14e9}, None))

    def test_garbled_where_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.parse_where("typ fin")

    def test_missing_table_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_table(os.path.join(self.folder, "table.md"))

    def test_table_with_a_lost_cell_fails(self):
        path = write(self.folder, "table.md", HEADER + "| Highest Vce | at most 1.6 | 1.5 | V | slow_cold | 1.2 | met |\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_table(path)

    def test_table_with_other_columns_fails(self):
        path = write(self.folder, "table.md", TABLE.replace("| Worst |", "| Best |"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_table(path)

    def test_values_with_text_fail(self):
        path = write(self.folder, "values.csv", VALUES.replace("1.4,V", "high,V"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_values_with_nan_fail(self):
        path = write(self.folder, "values.csv", VALUES.replace("1.4,V", "nan,V"))
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_values(path)

    def test_figures_are_read(self):
        path = write(self.folder, "post.log", "errors = 0\nswing_mv = 428.42\nnoise = text\n")
        self.assertEqual(datasheet.read_figures(path, ["errors", "swing_mv"]), {"errors": 0.0, "swing_mv": 428.42})

    def test_missing_figure_fails(self):
        path = write(self.folder, "post.log", "errors = 0\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_figures(path, ["errors", "swing_mv"])

    def test_wave_and_its_crossing(self):
        path = write(self.folder, "wave.txt", "0 0 0 1\n1e-9 0 1e-9 3\n2e-9 1 2e-9 5\n")
        times, (first, second) = datasheet.read_wave(path, 2)
        self.assertEqual(second, [1.0, 3.0, 5.0])
        self.assertAlmostEqual(datasheet.first_crossing(times, first, 0.5), 1.5e-9)

    def test_short_wave_line_fails(self):
        path = write(self.folder, "wave.txt", "0 0 0 1\n1e-9 0 1e-9\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.read_wave(path, 2)

    def test_cell_file_tells_the_netlist(self):
        extracted = write(self.folder, "a/cells.spice", "* The cells of bench sim\n* ecl_div2, extracted by the project\n")
        schematic = write(self.folder, "b/cells.spice", "* The cells of bench sim\n* ecl_div2\n.subckt ecl_div2 a b\n")
        self.assertIn("extracted ecl_div2", datasheet.netlist_source(os.path.dirname(extracted)))
        self.assertIn("schematic ecl_div2", datasheet.netlist_source(os.path.dirname(schematic)))

    def test_sensitivity_marks_open_points(self):
        path = write(self.folder, "sens.csv", "corner,frequency_ghz,divides_mv,fails_mv,note\n"
                     "typ,6,600.00,2.00,stopped\ntyp,8,59.13,54.09,\nslow_cold,8,45.26,41.40,\n")
        points = datasheet.sensitivity(path, CORNERS)
        self.assertEqual([point[3] for point in points["typ"]], [False, True])

    def test_sensitivity_without_a_corner_fails(self):
        path = write(self.folder, "sens.csv", "corner,frequency_ghz,divides_mv,fails_mv,note\ntyp,8,59.13,54.09,\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.sensitivity(path, CORNERS)

    def test_sequencer_edges(self):
        path = write(self.folder, "seq.sv", "module s #(\n  parameter int unsigned DIV_EDGE = 2,\n"
                     "  parameter int unsigned OUT_EDGE = 4,\n  parameter int unsigned READY_EDGE = 9\n) (\n"
                     "  input  logic clk,\n  output logic ready\n);\nendmodule\n")
        ports, edges = datasheet.sequencer(path)
        self.assertEqual(ports, [("clk", "input"), ("ready", "output")])
        self.assertEqual(edges, {"en_bias": 1, "en_div": 2, "en_out": 4, "ready": 9})

    def test_model_band_in_frequency_order(self):
        path = write(self.folder, "command.log", "sensitivity_24ghz_mv = 11.4\nsensitivity_8ghz_mv = 16.7\nsensitivity_11ghz_mv = 15.5\n")
        self.assertEqual(datasheet.model_band(path), [(8.0, 16.7), (11.0, 15.5), (24.0, 11.4)])

    def test_model_band_of_one_point_fails(self):
        path = write(self.folder, "command.log", "sensitivity_11ghz_mv = 15.5\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.model_band(path)

    def test_powerdown_adds_the_sequencer(self):
        self.assertAlmostEqual(datasheet.powerdown_total(0.62, 2.9), 3.52)
        self.assertAlmostEqual(datasheet.powerdown_total(2.9, 0.62), 3.52)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.powerdown_total(-0.62, 2.9)

    def test_unknown_pin_fails(self):
        path = write(self.folder, "misard.spice", ".subckt misard inp inn outp outn en_bias en_div en_out vcc vdig vss trim\n.ends\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.macro_ports(path)


class Results(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def results(self, table=TABLE, values=VALUES):
        return datasheet.results(ROWS, datasheet.read_table(write(self.folder, "table.md", table)),
                                 datasheet.read_values(write(self.folder, "values.csv", values)), CORNERS)

    def test_worst_at_each_corner(self):
        results = {result["name"]: result for result in self.results()}
        self.assertEqual({corner: figure["value"] for corner, figure in results["swing"]["corners"].items()},
                         {"typ": 420.0, "slow_cold": 310.0})
        self.assertEqual({corner: figure["value"] for corner, figure in results["vce"]["corners"].items()},
                         {"typ": 1.4, "slow_cold": 1.5})
        self.assertEqual(results["spread"]["corners"], {"typ": {"value": 0.0, "samples": 3}})

    def test_known_table_row(self):
        results = {result["name"]: result for result in self.results()}
        self.assertEqual([datasheet.corner_cell(results["spread"], corner) for corner in CORNERS], ["0, worst of 3 samples", "not run"])
        self.assertEqual([datasheet.corner_cell(results["model_wake"], corner) for corner in CORNERS], ["not measured", "not measured"])
        self.assertEqual((results["swing"]["limit"], datasheet.status_text(results["swing"])), ("at least 300", "met"))

    def test_worst_that_disagrees_with_the_table_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.results(values=VALUES.replace("slow_cold fin=17000000000.0,310.0", "slow_cold fin=17000000000.0,305.0"))

    def test_measured_row_without_figures_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.results(values="\n".join(line for line in VALUES.splitlines() if not line.startswith("vce,")) + "\n")

    def test_unmeasured_row_with_figures_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.results(values=VALUES + "model_wake,typ,3.0,%,model\n")

    def test_row_missing_from_the_table_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            self.results(table="".join(line + "\n" for line in TABLE.splitlines() if "Highest Vce" not in line))

    def test_blank_cell_is_refused(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.table("t", ["a", "b"], [["1", " "]])


class Script(unittest.TestCase):
    def test_missing_signoff_output_fails_and_writes_nothing(self):
        folder = tempfile.mkdtemp()
        output = os.path.join(folder, "datasheet.rst")
        run = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "datasheet.py"), "--signoff", os.path.join(folder, "none"),
                              "--output", output], capture_output=True, text=True)
        self.assertEqual(run.returncode, 1)
        self.assertIn("table.md is missing", run.stderr)
        self.assertFalse(os.path.exists(output))


if __name__ == "__main__":
    result = unittest.TextTestRunner(verbosity=2).run(unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__]))
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
