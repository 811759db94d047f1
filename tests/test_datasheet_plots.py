import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import datasheet_plots as dp  # noqa: E402
from measure import MeasureError  # noqa: E402

VDIG = 1.8


def channel(readings, outr=0.5):
    """A made-up channel: 10 us frames, frame k read on pair 1 + k % 2 with OUTS - OUTR = readings[k]."""
    rows = []
    for k, value in enumerate(readings):
        base = 10e-6 * k
        st_high = [(2.1e-6, 1), (6.0e-6, 1), (6.1e-6, 0), (9.9e-6, 0)]
        for at, st in [(1e-6, 0), (2e-6, 0)] + st_high:
            pair_st = (VDIG * st, 0.0) if k % 2 == 0 else (0.0, VDIG * st)
            rows.append((base + at, outr, outr + value) + pair_st)
    names = ("time", "v(outr)", "v(outs)", "v(st1)", "v(st2)")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def write_data(path, data):
    names = list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def run(root, bench, data=None, files=None):
    folder = os.path.join(root, "spec", bench, "tt")
    os.makedirs(folder)
    files = dict(files or {})
    files.setdefault("run.sp", "* run at tt\n.param vdd=1.8\n.param vdig=1.8\n")
    files.setdefault("cells.spice", "* sample_bank, extracted by Magic\n.subckt sample_bank A\n.ends\n"
                     "* buffer_pair, extracted by Magic\n.subckt buffer_pair A\n.ends\n* ctia\n.subckt ctia A\n.ends\n")
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    if data is not None:
        write_data(os.path.join(folder, f"{bench}.dat"), data)
    return folder


class Linearity(unittest.TestCase):
    def test_line_plus_one_bump(self):
        # 0.1 V + 0.6 V/nA, +2 mV on frame 4: residual d (1 - h_kk), h_kk = 1/8 + (x_k - mean)^2 / Sxx
        na = [0.15 * k for k in range(1, 9)]
        readings = [0.1 + 0.6 * x + (2e-3 if k == 3 else 0.0) for k, x in enumerate(na)]
        curve = dp.linearity_curve(channel(readings), VDIG)
        mean, sxx = sum(na) / 8, sum((x - sum(na) / 8) ** 2 for x in na)
        self.assertAlmostEqual(sxx, 0.945, places=12)
        for j, x in enumerate(na):
            h = 1 / 8 + (x - mean) * (na[3] - mean) / sxx
            self.assertAlmostEqual(curve["deviation_mv"][j], 2.0 * ((j == 3) - h), places=6)
        self.assertAlmostEqual(curve["inl_mv"], 2.0 * (1 - 1 / 8 - 0.075 ** 2 / 0.945), places=6)
        self.assertAlmostEqual(curve["slope_v_per_na"], 0.6 - 2e-3 * 0.075 / 0.945, places=9)
        self.assertAlmostEqual(curve["cds_v"][0], 0.19, places=9)  # OUTS - OUTR, not OUTR - OUTS

    def test_too_few_reads_fail(self):
        with self.assertRaises(MeasureError):
            dp.linearity_curve(channel([0.1 * k for k in range(1, 8)]), VDIG)


class Read(unittest.TestCase):
    def test_exponential_settling(self):
        # 0.72 V (1 - exp(-t / 100 ns)) from 1.001 us: in the 1 mV band at 100 ns x ln(720)
        step, start, tau = 2e-9, 1.001e-6, 100e-9
        t = [step * i for i in range(2501)]
        st = [VDIG * min(1, max(0, (x - 1e-6) / 2e-9)) if x < 4e-6 else VDIG * max(0, 1 - (x - 4e-6) / 2e-9) for x in t]
        cds = [0.72 * (1 - math.exp(-(x - start) / tau)) if x > start else 0.0 for x in t]
        data = {"time": t, "v(outr)": [0.4] * len(t), "v(outs)": [0.4 + c for c in cds], "v(st1)": st, "v(st2)": [0.0] * len(t)}
        curve = dp.read_curve(data, VDIG)
        self.assertAlmostEqual(curve["settle_ns"], 1e9 * tau * math.log(720), delta=2)
        self.assertAlmostEqual(curve["final_v"], 0.72, places=6)
        self.assertAlmostEqual(curve["st_ns"], 3000, delta=1)
        self.assertEqual(curve["pair"], 1)
        self.assertLess(curve["t_ns"][0], 0)


class Overload(unittest.TestCase):
    def test_margin_against_the_full_scale_frame(self):
        readings = [0.36, 0.72, 0.36, 0.75, 0.36, 0.73, 0.74, 0.71, 0.36]
        data = channel(readings)
        data["v(in)"] = [0.9] * len(data["time"])  # post.overload reads IN's lowest voltage too
        curve = dp.overload_curve(data, VDIG)
        self.assertAlmostEqual(curve["fullscale_v"], 0.72, places=9)
        self.assertAlmostEqual(curve["over_margin_mv"], -10.0, places=6)  # the 120 nA frame reads darker
        self.assertEqual(curve["na"], [0.6, 1.2, 0.6, 1200, 0.6, 2.4, 5, 120, 0.6])
        with self.assertRaises(MeasureError):
            data = channel(readings[:8])
            data["v(in)"] = [0.9] * len(data["time"])
            dp.overload_curve(data, VDIG)


class Noise(unittest.TestCase):
    def spectra(self, folder, low_d, high_d, buf_d):
        top = dp.noise.F_SPLIT
        low_f = [dp.noise.F_LOW_CTIA + (top - dp.noise.F_LOW_CTIA) * k / 3999 for k in range(4000)]
        low_f[100] = 1 / (2 * dp.noise.T_CDS)  # the weight's peak, 4, between its neighbours
        high_f = [top * 10 ** (k / 40) for k in range(int(40 * math.log10(dp.noise.F_HIGH / top)) + 1)]
        buf_f = [dp.noise.F_LOW_FOLLOWERS * 10 ** (k / 40) for k in range(241)]
        for name, f, d in (("ctia_low.dat", low_f, low_d), ("ctia_high.dat", high_f, high_d), ("followers.dat", buf_f, buf_d)):
            with open(os.path.join(folder, name), "w") as handle:
                handle.writelines(f"{x:.10e} {d:.10e}\n" for x in f)
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write("* tt\n.temp 27\n.param vdd=1.8\n")
        return low_f

    def test_cds_weight_on_the_density(self):
        with tempfile.TemporaryDirectory() as folder:
            low_f = self.spectra(folder, 1e-7, 1e-7, 2e-8)
            curve = dp.noise_curve(folder)
            at = min(range(len(curve["ctia_f"])), key=lambda i: abs(curve["ctia_f"][i] - low_f[100]))
            self.assertAlmostEqual(curve["ctia_cds_d"][at] / curve["ctia_d"][at], 2.0, places=6)
            above = [w / d for f, w, d in zip(curve["ctia_f"], curve["ctia_cds_d"], curve["ctia_d"]) if f >= dp.noise.F_SPLIT]
            self.assertTrue(all(abs(r - math.sqrt(2)) < 1e-9 for r in above))
            self.assertLess(curve["ctia_cds_d"][0], 0.05 * curve["ctia_d"][0])  # CDS takes out the lowest frequencies
            self.assertAlmostEqual(curve["total_uv"], math.hypot(curve["ctia_uv"], curve["followers_uv"]), places=9)
            self.assertAlmostEqual(curve["ktc_uv"], 1e6 * math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12), places=6)

    def test_garbled_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.spectra(folder, 1e-7, 1e-7, 2e-8)
            with open(os.path.join(folder, "followers.dat"), "w") as handle:
                handle.write("1e3 abc\n" * 20)
            with self.assertRaises(MeasureError):
                dp.noise_curve(folder)


class MissingOrGarbled(unittest.TestCase):
    def test_missing_run_column_or_stamp_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(dp.PlotError):
                dp.gather(root)  # no run folder at all
            data = channel([0.1 * k for k in range(1, 9)])
            del data["v(st2)"]
            run(root, "linearity", data)
            with self.assertRaises(MeasureError) as caught:
                dp.gather(root)
            self.assertIn("v(st2)", str(caught.exception))
            with self.assertRaises(dp.PlotError):
                dp.stamp(root)
            with open(os.path.join(root, "stamp"), "w") as handle:
                handle.write("commit 1234abc+changes\ncommand signoff sim signoff/clear_frame.toml read --corner tt\n")
            self.assertEqual(dp.stamp(root), ("1234abc+changes", "signoff sim signoff/clear_frame.toml read --corner tt"))

    def test_garbled_data_and_no_data_fail(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run(root, "linearity", channel([0.1 * k for k in range(1, 9)]))
            path = os.path.join(folder, "linearity.dat")
            with open(path, "a") as handle:
                handle.write("1e-3 0.5 abc 0 0\n")
            with self.assertRaises(MeasureError):
                dp.bench_data(root, "linearity", ("time", "v(outs)"))
            with open(path, "w") as handle:
                handle.write("time v(outr) v(outs) v(st1) v(st2)\n")
            with self.assertRaises(MeasureError):
                dp.bench_data(root, "linearity", ("time",))
            os.remove(path)
            with self.assertRaises(MeasureError):
                dp.bench_data(root, "linearity", ("time",))

    def test_netlists_named_from_the_run(self):
        with tempfile.TemporaryDirectory() as root:
            folder = run(root, "read", channel([0.72]))
            self.assertEqual(dp.netlists(folder), "core extracted, other blocks schematic")
            with open(os.path.join(folder, "cells.spice"), "w") as handle:
                handle.write("* ctia\n.subckt ctia A\n.ends\n")
            self.assertEqual(dp.netlists(folder), "all blocks schematic")
            os.remove(os.path.join(folder, "run.sp"))
            with self.assertRaises(dp.PlotError):
                dp.vdig(folder)

    def test_main_fails_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as root, tempfile.TemporaryDirectory() as out:
            data = channel([0.1 * k for k in range(1, 9)])
            del data["v(outs)"]
            run(root, "linearity", data)
            message = io.StringIO()
            with contextlib.redirect_stderr(message):
                self.assertEqual(dp.main(["x", root, out]), 1)
                self.assertEqual(dp.main(["x", os.path.join(root, "missing"), out]), 1)
                self.assertEqual(dp.main(["x", root]), 2)
            self.assertIn("v(outs)", message.getvalue())
            self.assertEqual(os.listdir(out), [])


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
