import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "flow"))
import figures  # noqa: E402

HEADER = """
                                      Required    Actual
Endpoint                                 Delay     Delay     Slack
------------------------------------------------------------------
"""


def group(kind, name, *slacks):
    """An endpoint table of report_checks -format end; kind is 'min_delay/hold' or 'max_delay/setup'."""
    rows = "".join(f"r[{i}]$_DFF_PN0_/D (sky130_fd_sc_hd__dfrtp_1)    0.6    1.0    {slack:.4f} "
                   f"({'MET' if slack >= 0 else 'VIOLATED'})\n" for i, slack in enumerate(slacks))
    return f"{kind} group {name}\n{HEADER}{rows}\n"


USAGE = """Cell type report:                       Count       Area
  Fill cell                               330    1795.47
  Tap cell                                 46      57.56
  Clock buffer                              3      41.29
  Sequential cell                          25     628.10
  Multi-Input combinational cell          111     741.96
  Total                                   515    3264.38
"""

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
"""

DRC_TWO = """violation type: Metal Spacing
\tsrcs: net12 net40
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Short
\tsrcs: net3 VPWR
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


class Slack(unittest.TestCase):
    def test_known_answer(self):
        log = (group("min_delay/hold", "clk", 0.3548, 0.4566)
               + group("max_delay/setup", "clk", 26.7391, 26.75))
        self.assertAlmostEqual(figures.worst_slack(log), 0.3548)

    def test_worst_in_either_order(self):
        # either side worse, sections in both orders, the worst row not first
        hold = group("min_delay/hold", "asynchronous", 0.47, 0.40) + group("min_delay/hold", "clk", 0.5, 0.12, 0.3)
        setup = group("max_delay/setup", "asynchronous", 37.7) + group("max_delay/setup", "clk", 26.7, 0.9)
        self.assertAlmostEqual(figures.worst_slack(hold + setup), 0.12)
        self.assertAlmostEqual(figures.worst_slack(setup + hold), 0.12)
        late = group("max_delay/setup", "clk", 3.0, -0.25, 1.0)
        self.assertAlmostEqual(figures.worst_slack(hold + late), -0.25)
        self.assertAlmostEqual(figures.worst_slack(late + hold), -0.25)

    def test_missing_side_fails(self):
        with self.assertRaises(ValueError):
            figures.worst_slack(group("max_delay/setup", "clk", 26.7))
        with self.assertRaises(ValueError):
            figures.worst_slack("")

    def test_garbled_fails(self):
        # an unreadable row fails beside readable ones
        setup = group("max_delay/setup", "clk", 26.7)
        for bad in ("abc", "0.1.2", "-"):
            garbled = group("min_delay/hold", "clk", 0.3, 0.5).replace("0.3000 (MET)", f"{bad} (MET)")
            with self.assertRaises(ValueError):
                figures.worst_slack(garbled + setup)


class Cells(unittest.TestCase):
    def test_known_answer(self):
        count, area = figures.cells("worst slack\n" + USAGE + "\nmore\n")
        self.assertEqual(count, 515 - 330 - 46)
        self.assertAlmostEqual(area, 3264.38 - 1795.47 - 57.56, places=2)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(ValueError):
            figures.cells("no report here\n")
        with self.assertRaises(ValueError):
            figures.cells(USAGE.replace("  Total", "  Tota1 x"))


class Route(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(figures.route_violations(DRC_TWO, ROUTE_LOG), 2)
        self.assertEqual(figures.route_violations("", ROUTE_LOG.replace("= 2.", "= 0.")), 0)

    def test_missing_or_disagreeing_fails(self):
        with self.assertRaises(ValueError):
            figures.route_violations("", "[INFO DRT-0198] Complete detail routing.\n")
        with self.assertRaises(ValueError):
            figures.route_violations("", ROUTE_LOG)


class Main(unittest.TestCase):
    def test_missing_report_prints_nothing(self):
        with tempfile.TemporaryDirectory() as build:
            sta = group("min_delay/hold", "clk", 0.3) + group("max_delay/setup", "clk", 26.7) + USAGE
            for corner in ("slow", "fast"):
                with open(os.path.join(build, f"sta_{corner}.log"), "w") as handle:
                    handle.write(sta)
            # no route log nor DRC report: a failure, never a zero
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                self.assertEqual(figures.main(["figures.py", build]), 1)
            self.assertEqual(out.getvalue(), "")
            # with them, every figure
            for folder, name, text in (("reports", "5_route_drc.rpt", ""),
                                       ("logs", "5_2_route.log", ROUTE_LOG.replace("= 2.", "= 0."))):
                os.makedirs(os.path.join(build, folder, figures.STAGE))
                with open(os.path.join(build, folder, figures.STAGE, name), "w") as handle:
                    handle.write(text)
            out = io.StringIO()
            with contextlib.redirect_stdout(out):
                self.assertEqual(figures.main(["figures.py", build]), 0)
            self.assertEqual(out.getvalue().splitlines(), [
                "route_violations = 0", "slack_slow_ns = 0.3000", "slack_fast_ns = 0.3000",
                "cell_count = 139", "area_um2 = 1411.35"])


if __name__ == "__main__":
    unittest.main()
