import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet  # noqa: E402


class Worst(unittest.TestCase):
    def test_max_row_takes_greatest_both_orders(self):
        spec = {"name": "r", "figure": "b.f", "max": 1}
        self.assertEqual(datasheet.worst(spec, [0.2, 0.7]), 0.7)
        self.assertEqual(datasheet.worst(spec, [0.7, 0.2]), 0.7)

    def test_min_row_takes_least_both_orders(self):
        spec = {"name": "r", "figure": "b.f", "min": 45}
        self.assertEqual(datasheet.worst(spec, [49.4, 54.9]), 49.4)
        self.assertEqual(datasheet.worst(spec, [54.9, 49.4]), 49.4)

    def test_corner_columns_and_condition_lines(self):
        spec = {"name": "pm", "figure": "loop.pm_deg", "min": 45, "unit": "deg"}
        figs = [("tt iload=10m", 56.2, "deg"), ("fast iload=100u", 49.4, "deg"),
                ("tt iload=100u", 54.9, "deg")]
        lines = datasheet.row_lines(spec, "met", figs)
        self.assertEqual(len(lines), 2)
        self.assertIn("| pm, iload=100u |", lines[0])
        self.assertIn("| 54.9 | – | 49.4 |", lines[0])
        self.assertIn("| 56.2 | – | – |", lines[1])

    def test_samples_give_a_range(self):
        spec = {"name": "v", "figure": "regulator.vout_err_mv", "max": 8}
        figs = [("tt sample 2", 1.77, "mV"), ("tt sample 1", 0.07, "mV")]
        self.assertIn("0.07 to 1.77 (2 samples)", datasheet.row_lines(spec, "met", figs)[0])


class Samples(unittest.TestCase):
    def test_samples_at_a_condition_give_one_range(self):
        spec = {"name": "pk", "figure": "enable.vout_peak_enable_v", "max": 1.26}
        figs = [("tt iload=0 sample 2", 1.215, "V"), ("tt iload=0 sample 1", 1.205, "V")]
        lines = datasheet.row_lines(spec, "met", figs)
        self.assertEqual(len(lines), 1)
        self.assertIn("| pk, iload=0 |", lines[0])
        self.assertIn("1.205 to 1.215 (2 samples)", lines[0])

    def test_split_where(self):
        self.assertEqual(datasheet.split_where("tt iload=0 sample 10"), ("tt", "iload=0 sample"))
        self.assertEqual(datasheet.split_where("tt sample 3"), ("tt", "sample"))
        self.assertEqual(datasheet.split_where("fast iload=10m"), ("fast", "iload=10m"))


class Span(unittest.TestCase):
    def test_least_and_greatest_both_orders(self):
        for order in ([("tt", 0.054, "uA"), ("fast", 1.17, "uA")],
                      [("fast", 1.17, "uA"), ("tt", 0.054, "uA")]):
            self.assertEqual(datasheet.span({"shutdown": order}, "shutdown", "uA"),
                             "0.054 to 1.17 uA over 2 runs")

    def test_row_not_run(self):
        self.assertEqual(datasheet.span({}, "discharge", "us"), "not run")


class Inputs(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.need(os.path.join(tempfile.mkdtemp(), "values.csv"))

    def test_garbled_log_line_fails(self):
        d = tempfile.mkdtemp()
        p = os.path.join(d, "run.log")
        with open(p, "w") as f:
            f.write("vout_10m_v = 1.2005\nload_reg_mv = nan?\n")
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.printed(p)

    def test_log_figures_read(self):
        d = tempfile.mkdtemp()
        p = os.path.join(d, "run.log")
        with open(p, "w") as f:
            f.write("noise bench\nvout_10m_v = 1.2005\n")
        self.assertEqual(datasheet.printed(p), {"vout_10m_v": 1.2005})


if __name__ == "__main__":
    unittest.main()
