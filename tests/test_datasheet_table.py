import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import datasheet_table as dt  # noqa: E402


def csv_file(folder, text):
    path = os.path.join(folder, "values.csv")
    with open(path, "w") as handle:
        handle.write(text)
    return path


class Worst(unittest.TestCase):
    def test_max_limit_both_orders(self):
        self.assertEqual(dt.worst([0.1, 0.4], None, 0.5), 0.4)
        self.assertEqual(dt.worst([0.4, 0.1], None, 0.5), 0.4)

    def test_min_limit_both_orders(self):
        self.assertEqual(dt.worst([60.0, 70.0], 50, None), 60.0)
        self.assertEqual(dt.worst([70.0, 60.0], 50, None), 60.0)

    def test_band_nearest_either_end(self):
        self.assertEqual(dt.worst([0.62, 0.70], 0.612, 0.828), 0.62)
        self.assertEqual(dt.worst([0.70, 0.82], 0.612, 0.828), 0.82)

    def test_empty_fails(self):
        with self.assertRaises(dt.TableError):
            dt.worst([], None, 1.0)


class Table(unittest.TestCase):
    def test_known_line_and_miss(self):
        with tempfile.TemporaryDirectory() as folder:
            values = dt.values_of(csv_file(folder, "row,where,value,unit,netlist\n"
                                                    "settling,tt,111.8,ns,schematic\n"
                                                    "settling,ss_cold,190.0,ns,schematic\n"
                                                    "settling,ss_cold,128.8,ns,schematic\n"
                                                    "settling,tt vdd=1.71,100.0,ns,schematic\n"))
        line = dt.table([("settling", "frames.settle_ns", None, 180, "ns", False)], [("CI x", values)]).split("\n")[2]
        self.assertEqual(line, "| settling | <= 180 | 111.8 | 190 (missed) |  |  | ns | channel | CI x |")

    def test_not_measured(self):
        line = dt.table([("flow_routed", "flow.route_violations", None, 0, "violations", False)], []).split("\n")[2]
        self.assertIn("not measured", line)

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = csv_file(folder, "row,where,value,unit,netlist\nsettling,tt,fast,ns,schematic\n")
            with self.assertRaises(dt.TableError):
                dt.values_of(path)

    def test_wrong_columns_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = csv_file(folder, "a,b\n1,2\n")
            with self.assertRaises(dt.TableError):
                dt.values_of(path)

    def test_missing_file_fails(self):
        with self.assertRaises(dt.TableError):
            dt.values_of("/nonexistent/values.csv")


if __name__ == "__main__":
    unittest.main()
