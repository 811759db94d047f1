import importlib.util
import os
import sys
import unittest

# by path: 'run' would be tests/run.py
_spec = importlib.util.spec_from_file_location(
    "logic_run", os.path.join(os.path.dirname(os.path.abspath(__file__)), "logic", "run.py"))
logic_run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_run)
BenchError = logic_run.BenchError

LOGIC_OUT = """# seed 7
# read 3: pair 1, frame 3 of the run, 0.549694 V
FAIL t=357.025 us reading: frame 3 of the run (0.9301 nA) read 0.549694 V on pair 1, expected 0.709200 V
FAIL t=156.050 us timing: st1 = 1, expected 0 (frame 2, cycle 1000)
reads_checked = 10
failures = 2
logic_tb.sv:354: $finish called at 1381200000 (1ps)
"""

RESET_OUT = """UNKNOWN t=0.000 ns pd = x (time 0, #0)
reset_strobe_t0 = 1
reset_checks = 9087
reset_unknowns = 3
reset_tb.sv:87: $finish called at 226725000 (1ps)
"""


class LogicFigures(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(logic_run.logic_figures(LOGIC_OUT), (2, 10))
        self.assertEqual(logic_run.reset_figures(RESET_OUT), 3)
        self.assertEqual(logic_run.figure("failures=0\n", "failures"), 0)
        self.assertEqual(logic_run.run_problems(LOGIC_OUT + RESET_OUT), [])

    def test_missing_line_fails(self):
        for name in ("failures", "reads_checked"):
            text = "\n".join(line for line in LOGIC_OUT.split("\n") if not line.startswith(name))
            with self.assertRaises(BenchError):
                logic_run.logic_figures(text)
        for name in ("reset_unknowns", "reset_strobe_t0", "reset_checks"):
            text = "\n".join(line for line in RESET_OUT.split("\n") if not line.startswith(name))
            with self.assertRaises(BenchError):
                logic_run.reset_figures(text)
        with self.assertRaises(BenchError):
            logic_run.figure("", "failures")

    def test_garbled_line_fails(self):
        for bad in ("failures = ", "failures = x", "failures = 1.5", "failures = -1", "failures = 2 3",
                    "failures = nan"):
            with self.assertRaises(BenchError):
                logic_run.logic_figures(LOGIC_OUT.replace("failures = 2", bad))
        with self.assertRaises(BenchError):
            logic_run.reset_figures(RESET_OUT.replace("reset_unknowns = 3", "reset_unknowns = three"))

    def test_repeated_or_inconsistent_fails(self):
        with self.assertRaises(BenchError):
            logic_run.logic_figures(LOGIC_OUT + "failures = 0\n")
        with self.assertRaises(BenchError):            # no reading checked and no failure counted
            logic_run.logic_figures(LOGIC_OUT.replace("reads_checked = 10", "reads_checked = 0")
                                    .replace("failures = 2", "failures = 0"))
        with self.assertRaises(BenchError):            # the time-zero $strobe saw more than the count
            logic_run.reset_figures(RESET_OUT.replace("reset_strobe_t0 = 1", "reset_strobe_t0 = 4"))
        with self.assertRaises(BenchError):
            logic_run.reset_figures(RESET_OUT.replace("reset_checks = 9087", "reset_checks = 0"))

    def test_run_problems(self):
        for line in ("SORRY: tb.sv:17: currently only simple signals", "FATAL: tb.sv:14: boom",
                     "error: reset_tb: the sequencer never read after en rose"):
            self.assertEqual(logic_run.run_problems(RESET_OUT + line + "\n"), [line])


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
