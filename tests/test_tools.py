import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import frames_simulated  # noqa: E402
import sweep_record  # noqa: E402


def run_folder(root, config, bench, point, text, log="Accepted timepoints = 100\n"):
    folder = os.path.join(root, config, "spec", bench, point)
    os.makedirs(folder)
    if text is not None:
        with open(os.path.join(folder, f"{bench}.dat"), "w") as handle:
            handle.write(text)
    if log is not None:
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)
    return folder


class FramesSimulated(unittest.TestCase):
    def test_known_count(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "clear_frame", "frames", "tt", "time v(outr)\n0 0\n3.5e-4 0\n", "Accepted timepoints = 3341\n")
            run_folder(root, "clear_frame", "frames", "ss_cold", "time v(outr)\n0 0\n2.5e-4 0\n", "Accepted timepoints = 1200\n")
            run_folder(root, "clear_frame", "bufdc", "tt", "v-sweep v(inr)\n0 0\n1 1\n", None)
            # a command bench: its decks' logs add up; kstep writes kstep.dat under another name
            folder = run_folder(root, "clear_frame", "model", "tt", None, "Accepted timepoints = 10\n")
            with open(os.path.join(folder, "linearity.dat"), "w") as handle:
                handle.write("time v(outr)\n0 0\n8.5e-4 0\n")
            with open(os.path.join(folder, "ramp.log"), "w") as handle:
                handle.write("Total iterations = 9\nAccepted timepoints = 25\n")
            run_folder(root, "clear_frame.sim.frames", "frames", "tt", "time v(outr)\n0 0\n9e-3 0\n")
            with open(os.path.join(root, "clear_frame", "spec", "table.md"), "w") as handle:
                handle.write("| Row | Limit |\n")
            found, missing = frames_simulated.count(root)
            self.assertEqual(found[("clear_frame", "frames")][0], 2)
            self.assertAlmostEqual(found[("clear_frame", "frames")][1], 6.0)
            self.assertEqual(found[("clear_frame", "frames")][2], 4541)
            self.assertEqual(found[("clear_frame", "bufdc")], (1, 0.0, 0))
            self.assertAlmostEqual(found[("clear_frame", "model")][1], 8.5)
            self.assertEqual(found[("clear_frame", "model")][2], 35)
            self.assertNotIn(("clear_frame.sim.frames", "frames"), found)
            self.assertEqual(missing, [])
            self.assertEqual(frames_simulated.main(["x", root]), 0)

    def test_time_series_without_points_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "clear_frame", "frames", "tt", "time v(outr)\n0 0\n3.5e-4 0\n", "Total iterations = 9\n")
            found, missing = frames_simulated.count(root)
            self.assertEqual(len(missing), 1)
            self.assertEqual(frames_simulated.main(["x", root]), 1)

    def test_empty_data_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "clear_frame", "frames", "tt", "time v(outr)\n")
            with self.assertRaises(ValueError):
                frames_simulated.count(root)

    def test_garbled_time_fails(self):
        with tempfile.TemporaryDirectory() as root:
            run_folder(root, "clear_frame", "frames", "tt", "time v(outr)\n0 0\nabc 0\n")
            with self.assertRaises(ValueError):
                frames_simulated.count(root)

    def test_no_runs_fails(self):
        with tempfile.TemporaryDirectory() as root:
            self.assertEqual(frames_simulated.main(["x", root]), 1)
            self.assertEqual(frames_simulated.main(["x", os.path.join(root, "missing")]), 2)


class SweepRecord(unittest.TestCase):
    def write(self, folder, name, text):
        path = os.path.join(folder, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_known_record_keeps_a_miss(self):
        with tempfile.TemporaryDirectory() as root:
            values = self.write(root, "values.csv", "row,where,value,unit,netlist\n"
                                "linearity,x_tt_low,0.21,mV,schematic\nlinearity,x_ff_hot_1v71,4.2,mV,schematic\n"
                                "fullscale,x_tt_low,0.70,V,schematic\n")
            log = self.write(root, "log", "frames x_tt_low: fullscale_v=0.70\n"
                             "row linearity, missed on the schematic: 4.2 mV (at most 3.6) at x_ff_hot_1v71\n"
                             "row fullscale, met on the schematic: 0.70 V\n")
            text = sweep_record.record("Crossings", sweep_record.read_values(values), sweep_record.row_lines(log), "abc")
            self.assertIn("| x_ff_hot_1v71 | 4.2 | schematic |", text)
            self.assertIn("- row linearity, missed on the schematic", text)
            self.assertLess(text.index("## linearity"), text.index("## fullscale"))
            self.assertNotIn("frames x_tt_low", text)

    def test_garbled_or_missing_input_fails(self):
        with tempfile.TemporaryDirectory() as root:
            for text in ("", "row,where,value\nx,tt,1\n", "row,where,value,unit,netlist\nx,tt,abc,mV,schematic\n",
                         "row,where,value,unit,netlist\n"):
                with self.assertRaises(sweep_record.RecordError):
                    sweep_record.read_values(self.write(root, "v.csv", text))
            with self.assertRaises(sweep_record.RecordError):
                sweep_record.read_values(os.path.join(root, "missing.csv"))
            with self.assertRaises(sweep_record.RecordError):
                sweep_record.row_lines(self.write(root, "log", "nothing judged\n"))


class SweepRuns(unittest.TestCase):
    def run_log(self, root, bench, where, text):
        folder = os.path.join(root, "spec", bench, where)
        os.makedirs(folder)
        if text is not None:
            with open(os.path.join(folder, "post.log"), "w") as handle:
                handle.write(text)

    def test_largest_in_either_order_and_a_miss(self):
        for first, second in ((0.2, 0.7), (0.7, 0.2)):
            with tempfile.TemporaryDirectory() as root:
                self.run_log(root, "kstep", "tt", f"shift_mv = 0.1\nshift_mv = {first}\nstep_mv = 20\n")
                self.run_log(root, "kstep", "tt_sample_1", f"shift_mv = {second}\nshift_mv = 0.05\n")
                self.run_log(root, "kstep", "tt_sample_2", None)
                text = sweep_record.runs_record("K", "kstep", "shift_mv", {"max": 0.5}, [root], "abc")
                where = "tt" if first > second else "tt_sample_1"
                self.assertIn(f"largest shift_mv: 0.7 at {where}, against at most 0.5 (MISSED)", text)
                low = "tt" if first < second else "tt_sample_1"
                text = sweep_record.runs_record("K", "kstep", "shift_mv", {"min": 0.06}, [root], "abc")
                self.assertIn(f"smallest shift_mv: 0.05 at tt_sample_1, against at least 0.06 (MISSED)", text)
                self.assertIn(low, text)
                self.assertIn("2 runs measured, 1 without a post.log", text)
                self.assertIn(f"| tt_sample_1 | {second:g}, 0.05 |", text)
                self.assertNotIn("| 20 |", text)

    def test_met_and_garbled(self):
        with tempfile.TemporaryDirectory() as root:
            self.run_log(root, "linearity", "tt", "inl_mv = 0.3\n")
            self.assertIn("against at most 3.6 (met)", sweep_record.runs_record("L", "linearity", "inl_mv", {"max": 3.6}, [root], "abc"))
            both = sweep_record.runs_record("L", "linearity", "inl_mv", sweep_record.parse_bounds("min=0.2,max=3.6"), [root], "abc")
            self.assertIn("against at least 0.2 (met)", both)
        for bad in ("max=x", "low=1", "max=1,max=2", ""):
            with self.assertRaises(sweep_record.RecordError):
                sweep_record.parse_bounds(bad)
        for text in ("inl_mv = abc\n", "inl_mv 0.3\n", "gain = 1\n"):
            with tempfile.TemporaryDirectory() as root:
                self.run_log(root, "linearity", "tt", text)
                with self.assertRaises(sweep_record.RecordError):
                    sweep_record.runs_record("L", "linearity", "inl_mv", {"max": 3.6}, [root], "abc")
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(sweep_record.RecordError):
                sweep_record.runs_record("L", "linearity", "inl_mv", {"max": 3.6}, [root], "abc")


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
