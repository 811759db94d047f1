import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model  # noqa: E402
from measure import MeasureError, poly_fit  # noqa: E402


def ramp_log(vr0, vs0, vr1, vs1, vref=0.28, vcmax=1.47):
    names = {"vr0": vr0, "vs0": vs0, "vr1": vr1, "vs1": vs1, "vref0": vref, "vcmax": vcmax}
    return "\n".join(f"ramp_{k} = {v}" for k, v in names.items()) + "\n"


class PolyFit(unittest.TestCase):
    def test_known_cubic(self):
        xs = [0.0, 0.1, 0.2, 0.4, 0.6, 0.8]
        got = poly_fit(xs, [0.001 + 0.98 * x - 0.02 * x * x + 0.01 * x ** 3 for x in xs], 3)
        for a, b in zip(got, [0.001, 0.98, -0.02, 0.01]):
            self.assertAlmostEqual(a, b, places=9)

    def test_too_few_points_fail(self):
        with self.assertRaises(MeasureError):
            poly_fit([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 2)

    def test_repeated_x_fail(self):
        with self.assertRaises(MeasureError):
            poly_fit([1.0, 1.0, 1.0, 1.0], [0.0, 1.0, 2.0, 3.0], 1)


class Ramp(unittest.TestCase):
    def test_known_answer(self):
        # 150 fF, 0.5 pA dark, 0.2 us lag, -0.1 mV offset
        c, i = 150e-15, 1.2e-9
        leak = 0.5e-12
        vr1 = -1e-4 + (i + leak) * 2.8e-6 / c
        got = model.ramp_parameters(ramp_log(-1e-4, -1e-4 + leak * 90e-6 / c, vr1, vr1 + (i + leak) * 90e-6 / c))
        self.assertAlmostEqual(got["C_INT"] * 1e15, 150.0, places=3)
        self.assertAlmostEqual(got["I_LEAK"] * 1e12, 0.5, places=3)
        self.assertAlmostEqual(got["V_OFF"], -1e-4, places=9)
        self.assertAlmostEqual(got["T_LAG"] * 1e6, 0.2, delta=0.002)
        self.assertEqual(got["VREF"], 0.28)
        self.assertEqual(got["VC_MAX"], 1.47)

    def test_bright_below_dark_fails(self):
        with self.assertRaises(MeasureError):
            model.ramp_parameters(ramp_log(0.0, 0.01, 0.02, 0.025))

    def test_missing_value_fails(self):
        with self.assertRaises(MeasureError):
            model.ramp_parameters("ramp_vr0 = 0.0\nramp_vs0 = 0.001\nramp_vr1 = 0.02\n")

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            model.ramp_parameters(ramp_log(0.0, 0.0003, "nan", 0.74))


class ReadGain(unittest.TestCase):
    def test_known_gain_and_injection(self):
        inj, g0, g1 = 0.0015, 0.98, 0.004
        levels = model.READPATH_LEVELS
        got = model.fit_gain(levels, [model.held_input(u, inj, g0, g1) for u in levels])
        self.assertAlmostEqual(got[0], inj, places=7)
        self.assertAlmostEqual(got[1], g0, places=7)
        self.assertAlmostEqual(got[2], g1, places=6)

    def test_negative_injection_keeps_its_sign(self):
        levels = model.READPATH_LEVELS
        got = model.fit_gain(levels, [model.held_input(u, -0.002, 0.97, 0.0) for u in levels])
        self.assertAlmostEqual(got[0], -0.002, places=7)

    def test_no_gain_fails(self):
        levels = model.READPATH_LEVELS
        with self.assertRaises(MeasureError):
            model.fit_gain(levels, [0.1 * u for u in levels])

    def test_too_few_levels_fail(self):
        with self.assertRaises(MeasureError):
            model.fit_gain([0.0, 0.1, 0.2], [0.0, 0.098, 0.196])


class Reads(unittest.TestCase):
    def test_known_reads(self):
        text = "noise\nread 1 1 0.088650000\nread 2 2 0.177300000\n$finish\n"
        self.assertEqual(model.model_reads(text, 2), [(1, 0.08865), (2, 0.1773)])

    def test_missing_read_fails(self):
        with self.assertRaises(MeasureError):
            model.model_reads("read 1 1 0.1\n", 2)

    def test_garbled_read_fails(self):
        with self.assertRaises(MeasureError):
            model.model_reads("read 1 1 0.1\nread 2 x 0.2\n", 2)

    def test_out_of_order_fails(self):
        with self.assertRaises(MeasureError):
            model.model_reads("read 2 1 0.1\nread 1 2 0.2\n", 2)


class Agreement(unittest.TestCase):
    def test_worst_in_both_orders(self):
        transistors = [(1, 0.100), (2, 0.200), (1, 0.300)]
        first = [(1, 0.105), (2, 0.199), (1, 0.300)]
        last = [(1, 0.101), (2, 0.200), (1, 0.295)]
        self.assertAlmostEqual(model.agreement(first, transistors), 0.005, places=9)
        self.assertAlmostEqual(model.agreement(last, transistors), 0.005, places=9)
        self.assertAlmostEqual(model.agreement([(1, 0.092), (2, 0.2), (1, 0.3)], transistors), 0.008, places=9)

    def test_sign_does_not_hide_an_error(self):
        self.assertAlmostEqual(model.agreement([(1, 0.090)], [(1, 0.100)]), 0.010, places=9)

    def test_different_pairs_fail(self):
        with self.assertRaises(MeasureError):
            model.agreement([(1, 0.1), (1, 0.2)], [(1, 0.1), (2, 0.2)])

    def test_different_counts_fail(self):
        with self.assertRaises(MeasureError):
            model.agreement([(1, 0.1)], [(1, 0.1), (2, 0.2)])
        with self.assertRaises(MeasureError):
            model.agreement([], [])


class DynamicRange(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(model.dynamic_range_db(0.72e-3), 60.0, places=9)
        self.assertAlmostEqual(model.dynamic_range_db(181e-6), 20 * math.log10(0.72 / 181e-6), places=9)

    def test_zero_noise_fails(self):
        with self.assertRaises(MeasureError):
            model.dynamic_range_db(0.0)


class Printed(unittest.TestCase):
    def test_known_and_missing(self):
        self.assertEqual(model.printed("a = 1\ntrip_mv = 100.5\n", "trip_mv"), 100.5)
        with self.assertRaises(MeasureError):
            model.printed("a = 1\n", "trip_mv")
        with self.assertRaises(MeasureError):
            model.printed("trip_mv = oops\n", "trip_mv")


class ChannelDeck(unittest.TestCase):
    def tree(self, top, built=True):
        os.makedirs(os.path.join(top, "benches"))
        os.makedirs(os.path.join(top, "build", "rtl"))
        with open(os.path.join(top, "benches", "linearity.sp"), "w") as handle:
            handle.write("* linearity\n.include channel.inc\n.include ../cells/clear_frame.spice\n.end\n")
        with open(os.path.join(top, "benches", "channel.inc"), "w") as handle:
            handle.write('.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]\n')
        if built:
            open(os.path.join(top, "build", "rtl", "sequencer.vvp"), "w").close()

    def test_capitals_in_the_path(self):
        with tempfile.TemporaryDirectory() as tmp:
            top, run = os.path.join(tmp, "Clear-Frame"), os.path.join(tmp, "Run")
            self.tree(top)
            os.makedirs(run)
            deck = model.channel_deck({"header": "h.spice", "netlist": "n.spice"}, run, top)
            self.assertIn('sim_args=["./sequencer.vvp"]', deck)
            self.assertNotIn("$ROOT", deck)
            self.assertNotIn(os.path.join(top, "build"), deck)
            self.assertEqual(os.path.realpath(os.path.join(run, "sequencer.vvp")),
                             os.path.realpath(os.path.join(top, "build", "rtl", "sequencer.vvp")))
            self.assertIn(f".include {os.path.join(top, 'cells', 'clear_frame.spice')}", deck)

    def test_unbuilt_sequencer_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            top = os.path.join(tmp, "top")
            self.tree(top, built=False)
            with self.assertRaises(MeasureError):
                model.channel_deck({"header": "h.spice", "netlist": "n.spice"}, tmp, top)


if __name__ == "__main__":
    unittest.main()
