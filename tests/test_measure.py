import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

VDIG = 1.8


def write(folder, name, columns):
    names = list(columns)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return path


def pulse_train(t, windows):
    """vdig inside any (start, stop) window, else 0, with 1 ns edges."""
    out = []
    for x in t:
        level = 0.0
        for start, stop in windows:
            if start - 1e-9 < x < stop + 1e-9:
                level = VDIG * min(1.0, (x - start + 1e-9) / 1e-9, (stop + 1e-9 - x) / 1e-9)
        out.append(max(0.0, level))
    return out


def channel(reads_at, pairs, cds, outr=None, step=5e-9, stop=None):
    """ST high for 1 us ending at each read; OUTS - OUTR at the read's value from 100 ns after ST rises."""
    stop = stop or reads_at[-1] + 0.5e-6
    t = [i * step for i in range(int(stop / step) + 1)]
    outr = outr or [0.3] * len(reads_at)
    st = {1: [], 2: []}
    for p in (1, 2):
        st[p] = pulse_train(t, [(e - 1e-6, e) for e, q in zip(reads_at, pairs) if q == p])
    vr, vs = [], []
    for x in t:
        r, s = 0.3, 0.3
        for e, c, o in zip(reads_at, cds, outr):
            if e - 0.9e-6 <= x <= e + 0.1e-6:
                r, s = o, o + c
        vr.append(r)
        vs.append(s)
    return {"time": t, "v(outr)": vr, "v(outs)": vs, "v(st1)": st[1], "v(st2)": st[2]}


class Basics(unittest.TestCase):
    def test_crossings_rise_and_fall_are_not_swapped(self):
        t = [0, 1, 2, 3, 4]
        v = [0, 2, 2, 0, 0]
        self.assertEqual(measure.crossings(t, v, 1, "rise"), [0.5])
        self.assertEqual(measure.crossings(t, v, 1, "fall"), [2.5])
        with self.assertRaises(MeasureError):
            measure.crossings(t, v, 1, "both")

    def test_value_at_interpolates_and_refuses_outside(self):
        self.assertAlmostEqual(measure.value_at([0, 2], [0, 4], 0.5), 1.0)
        with self.assertRaises(MeasureError):
            measure.value_at([0, 2], [0, 4], 3)

    def test_mean_between(self):
        t = [0, 1, 2, 3, 4]
        v = [0, 0, 2, 2, 2]
        self.assertAlmostEqual(measure.mean_between(t, v, 2, 4), 2.0)
        self.assertAlmostEqual(measure.mean_between(t, v, 0, 2), 0.5)
        with self.assertRaises(MeasureError):
            measure.mean_between(t, v, 3, 3)

    def test_line_deviation_known_answer_both_orders(self):
        x = [0, 1, 2, 3, 4]
        line = [1 + 2 * a for a in x]
        self.assertAlmostEqual(measure.max_line_deviation(x, line), 0.0, places=12)
        bent = line[:]
        bent[2] += 0.010
        # one point 10 mV off stays 8 mV off the fit
        self.assertAlmostEqual(measure.max_line_deviation(x, bent), 0.008, places=9)
        self.assertAlmostEqual(measure.max_line_deviation(x[::-1], bent[::-1]), 0.008, places=9)
        with self.assertRaises(MeasureError):
            measure.max_line_deviation([1, 1, 1], [1, 2, 3])

    def test_settle_time_known_answer(self):
        t = [i * 1e-9 for i in range(1001)]
        tau = 20e-9
        v = [0.0 if x < 100e-9 else 0.7 * (1 - math.exp(-(x - 100e-9) / tau)) for x in t]
        got = measure.settle_time(t, v, 100e-9, 0.7, 1e-3)
        self.assertAlmostEqual(got, tau * math.log(700), delta=1.5e-9)
        # the last excursion counts
        v2 = v[:]
        v2[600] = 0.69
        self.assertAlmostEqual(measure.settle_time(t, v2, 100e-9, 0.7, 1e-3), 500e-9, delta=1.5e-9)

    def test_settle_time_never_settled_fails(self):
        with self.assertRaises(MeasureError):
            measure.settle_time([0, 1, 2], [0, 0, 0], 0, 1, 1e-3)


class Files(unittest.TestCase):
    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            measure.load("/nonexistent/frames.dat")

    def test_garbled_line_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "x.dat")
            with open(path, "w") as handle:
                handle.write("time v(outr)\n0 1\n1e-9 abc\n2e-9 1\n")
            with self.assertRaises(MeasureError):
                measure.load(path)
            with open(path, "w") as handle:
                handle.write("time v(outr)\n0 1\n1e-9\n2e-9 1\n")
            with self.assertRaises(MeasureError):
                measure.load(path)
            with open(path, "w") as handle:
                handle.write("time v(outr)\n0 1\n1e-9 nan\n2e-9 1\n")
            with self.assertRaises(MeasureError):
                measure.load(path)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            post.frames({"time": [0, 1], "v(outr)": [0, 0]}, VDIG, 1.8)


class Benches(unittest.TestCase):
    def frames_data(self, cds, tau=(5e-9, 25e-9, 5e-9), idd=(-300e-6, -400e-6, -350e-6)):
        """Wake-up at 5 us, frames from 10, 110 and 210 us, each read 50 us into the next frame."""
        step = 1e-9
        t = [i * step for i in range(int(320e-6 / step) + 1)]
        edges = [160e-6, 260e-6, 310e-6]
        st = {1: pulse_train(t, [(e - 1e-6, e) for e in edges[0::2]]), 2: pulse_train(t, [(edges[1] - 1e-6, edges[1])])}
        outr, outs, current = [], [], []
        for x in t:
            s = 0.3
            for e, c, k in zip(edges, cds, tau):
                if e - 1e-6 <= x <= e + 0.1e-6:
                    s = 0.3 + c * (1 - math.exp(-(x - e + 1e-6) / k))
            outr.append(0.3)
            outs.append(s)
            frame = 0 if x < 110e-6 else 1 if x < 210e-6 else 2
            current.append(idd[frame])
        rst = pulse_train(t, [(5e-6, 12e-6), (110e-6, 112e-6), (210e-6, 212e-6)])
        return {"time": t, "v(outr)": outr, "v(outs)": outs, "v(st1)": st[1], "v(st2)": st[2],
                "v(rst)": rst, "i(vdd)": current}

    def test_frames_fullscale_and_first_frame(self):
        got = post.frames(self.frames_data([0.010, 0.730, 0.012]), VDIG, 1.8)
        self.assertAlmostEqual(got["fullscale_v"], 0.719, places=5)
        self.assertAlmostEqual(got["first_frame_mv"], 2.0, places=3)
        # swapped dark frames: still a distance
        got = post.frames(self.frames_data([0.012, 0.730, 0.010]), VDIG, 1.8)
        self.assertAlmostEqual(got["first_frame_mv"], 2.0, places=3)

    def test_frames_settling_is_the_bright_read(self):
        got = post.frames(self.frames_data([0.010, 0.730, 0.012]), VDIG, 1.8)
        # ST crosses vdig/2 0.5 ns before the output starts; 0.72 V to 1 mV is ln(720) taus
        self.assertAlmostEqual(got["settle_ns"], 25 * math.log(720) + 0.5, delta=1.5)
        got = post.frames(self.frames_data([0.010, 0.730, 0.012], tau=(25e-9, 5e-9, 25e-9)), VDIG, 1.8)
        self.assertAlmostEqual(got["settle_ns"], 5 * math.log(720) + 0.5, delta=1.5)

    def test_frames_power_is_the_bright_frame(self):
        got = post.frames(self.frames_data([0.010, 0.730, 0.012]), VDIG, 1.8)
        self.assertAlmostEqual(got["active_mw"], 0.72, places=3)
        got = post.frames(self.frames_data([0.010, 0.730, 0.012], idd=(-400e-6, -300e-6, -500e-6)), VDIG, 1.89)
        self.assertAlmostEqual(got["active_mw"], 0.567, places=3)

    def test_frames_fail_without_rst_or_reads(self):
        data = self.frames_data([0.010, 0.730, 0.012])
        del data["v(rst)"]
        with self.assertRaises(MeasureError):
            post.frames(data, VDIG, 1.8)
        with self.assertRaises(MeasureError):
            post.frames(channel([60e-6, 160e-6], [1, 2], [0.0, 0.7]), VDIG, 1.8)

    def test_kstep_shifts_are_magnitudes_in_order(self):
        times = [60e-6 + 100e-6 * k for k in range(12)]
        cds = [0.360, 0.360, 0.3604, 0.3597, 0.360, 0.360, 0.720, 0.720, 0.7201, 0.7192, 0.720, 0.720]
        outr = [0.30, 0.30, 0.32, 0.32, 0.30, 0.30, 0.30, 0.30, 0.33, 0.33, 0.30, 0.30]
        got = post.kstep(channel(times, [1, 2] * 6, cds, outr), VDIG)
        for value, want in zip(got["shift_mv"], [0.4, 0.3, 0.4, 0.3]):
            self.assertAlmostEqual(value, want, places=4)
        for value, want in zip(got["shift_full_mv"], [0.1, 0.8, 0.1, 0.8]):
            self.assertAlmostEqual(value, want, places=4)
        self.assertAlmostEqual(got["step_mv"], 20.0, places=4)
        self.assertAlmostEqual(got["step_full_mv"], 30.0, places=4)
        got = post.kstep_mid(channel(times[:6], [1, 2] * 3, cds[:6], outr[:6]), VDIG)
        for value, want in zip(got["shift_mv"], [0.4, 0.3, 0.4, 0.3]):
            self.assertAlmostEqual(value, want, places=4)

    def test_kstep_wrong_pairs_or_too_few_reads_fail(self):
        times = [60e-6 + 100e-6 * k for k in range(12)]
        with self.assertRaises(MeasureError):
            post.kstep(channel(times, [1, 2] * 3 + [2, 1] * 3, [0.36] * 12), VDIG)
        with self.assertRaises(MeasureError):
            post.kstep(channel(times[:6], [1, 2] * 3, [0.36] * 6), VDIG)
        with self.assertRaises(MeasureError):
            post.kstep_mid(channel(times[:6], [1, 1, 2, 2, 1, 2], [0.36] * 6), VDIG)

    def overload_data(self, cds, pairs=None, in_low=-0.32):
        times = [60e-6 + 100e-6 * k for k in range(len(cds))]
        data = channel(times, pairs or [1 + k % 2 for k in range(len(cds))], cds, step=20e-9)
        data["v(in)"] = [0.3 if i % 1000 else in_low for i in range(len(data["time"]))]
        return data

    def test_overload_known_answer(self):
        cds = [0.360, 0.720, 0.361, 1.000, 0.3605, 0.950, 0.900, 0.800, 0.3598]
        got = post.overload(self.overload_data(cds), VDIG)
        self.assertAlmostEqual(got["over_margin_mv"], 80.0, places=3)
        for value, want in zip(got["recover_mv"], [1.0, 0.5, 0.2]):
            self.assertAlmostEqual(value, want, places=3)
        self.assertEqual(len(got["recover_mv"]), 3)
        self.assertAlmostEqual(got["in_min_v"], -0.32, places=6)
        self.assertEqual(len(got["over_v"]), 4)

    def test_overload_least_overload_in_both_orders_and_an_eclipse_is_negative(self):
        first = [0.360, 0.720, 0.360, 0.750, 0.360, 0.950, 0.900, 1.100, 0.360]
        last = [0.360, 0.720, 0.360, 1.100, 0.360, 0.950, 0.900, 0.750, 0.360]
        for cds in (first, last):
            self.assertAlmostEqual(post.overload(self.overload_data(cds), VDIG)["over_margin_mv"], 30.0, places=3)
        eclipse = [0.360, 0.720, 0.360, 0.010, 0.360, 0.950, 0.900, 1.100, 0.360]
        self.assertAlmostEqual(post.overload(self.overload_data(eclipse), VDIG)["over_margin_mv"], -710.0, places=3)

    def test_overload_fails_without_in_or_reads_or_alternation(self):
        cds = [0.36, 0.72, 0.36, 1.0, 0.36, 0.95, 0.9, 0.8, 0.36]
        data = self.overload_data(cds)
        del data["v(in)"]
        with self.assertRaises(MeasureError):
            post.overload(data, VDIG)
        with self.assertRaises(MeasureError):
            post.overload(self.overload_data(cds[:8]), VDIG)
        with self.assertRaises(MeasureError):
            post.overload(self.overload_data(cds, pairs=[1, 2, 1, 1, 2, 1, 2, 1, 2]), VDIG)

    def test_darkpair_sign(self):
        got = post.darkpair(channel([60e-6, 160e-6], [1, 2], [0.004, 0.001]), VDIG)
        self.assertAlmostEqual(got["diff_mv"], 3.0, places=4)
        self.assertAlmostEqual(got["offset_mv"], 2.5, places=4)
        got = post.darkpair(channel([60e-6, 160e-6], [1, 2], [0.001, 0.004]), VDIG)
        self.assertAlmostEqual(got["diff_mv"], -3.0, places=4)
        self.assertAlmostEqual(got["offset_mv"], 2.5, places=4)
        # a negative dark level
        got = post.darkpair(channel([60e-6, 160e-6], [1, 2], [-0.004, -0.002]), VDIG)
        self.assertAlmostEqual(got["offset_mv"], -3.0, places=4)

    def test_linearity_known_bend(self):
        cds = [0.6 * i for i in post.LINEARITY_NA]
        cds[3] += 0.004
        times = [60e-6 + 100e-6 * k for k in range(8)]
        got = post.linearity(channel(times, [1, 2] * 4, cds), VDIG)
        self.assertAlmostEqual(got["inl_mv"], measure.max_line_deviation(post.LINEARITY_NA, cds) * 1e3, places=4)
        self.assertGreater(got["inl_mv"], 3.0)
        self.assertLess(got["inl_mv"], 4.0)

    def test_read_settling(self):
        t = [i * 1e-9 for i in range(3001)]
        st = pulse_train(t, [(1000e-9, 2000e-9)])
        tau = 25e-9
        outs = [0.3 if x < 1000e-9 else 0.3 + 0.72 * (1 - math.exp(-(x - 1000e-9) / tau)) for x in t]
        data = {"time": t, "v(outr)": [0.3] * len(t), "v(outs)": outs, "v(st1)": st, "v(st2)": [0.0] * len(t)}
        got = post.read(data, VDIG)
        # ST at vdig/2 0.5 ns before the output starts
        self.assertAlmostEqual(got["settle_ns"], 25 * math.log(720) + 0.5, delta=1.5)

    def test_pdown_window(self):
        t = [i * 1e-7 for i in range(400)]
        pd = [VDIG if x > 5e-6 else 0.0 for x in t]
        idd = [-1e-6 if x > 24.5e-6 else -100e-6 for x in t]
        got = post.pdown({"time": t, "v(pd)": pd, "i(vdd)": idd}, VDIG)
        self.assertAlmostEqual(got["idd_ua"], 1.0, places=3)

    def test_wake_takes_the_slowest_output(self):
        t = [i * 1e-8 for i in range(4001)]
        # a 50 ns blip at time zero, the release at 5 us
        pd = [VDIG if (x < 5e-6 and not 1e-8 < x < 6e-8) else 0.0 for x in t]
        rst = pulse_train(t, [(5e-6, 12e-6)])
        vc = [0.3] * len(t)
        for late, early in (("r", "s"), ("s", "r")):
            wave = {"r": [0.3] * len(t), "s": [0.3] * len(t)}
            wave[late] = [0.3 + (0.01 if x < 9e-6 else 0.0) for x in t]
            wave[early] = [0.3 + (0.01 if x < 7e-6 else 0.0) for x in t]
            data = {"time": t, "v(outr)": wave["r"], "v(outs)": wave["s"], "v(pd)": pd, "v(rst)": rst, "v(xdut.vc)": vc}
            self.assertAlmostEqual(post.wake(data, VDIG)["wake_us"], 4.0, delta=0.02)

    def readgain_data(self, gains, wired=None):
        """The readgain deck's schedule; a read gives VREF + g (cap - VREF) of the cap its switch is wired to."""
        half, vref, wired = 6.3e-6, 0.3, wired or {}
        levels = [0.18, 0.72, 0.54, 0.36, 0.72, 0.54, 0.36, 0.18, 0.54, 0.36, 0.18, 0.72, 0.36, 0.18, 0.72, 0.54]
        t = [i * 1e-8 for i in range(5261)]
        sh = {cap: [] for cap in ("cr1", "cs1", "cr2", "cs2")}
        st = {1: [], 2: []}
        for h in range(8):
            p, t0 = 1 + h % 2, h * half
            sh[f"cr{p}"].append((t0 - 0.05e-6, t0 + 4e-6))
            sh[f"cs{p}"].append((t0 - 0.05e-6, t0 + 6.2e-6))
            st[p].append((t0 + half + 1.05e-6, t0 + half + 1.95e-6))
        vc, binr, bins = [], [], []
        held = {"cr1": 0.48, "cs1": 0.48, "cr2": 0.855, "cs2": 0.855}
        for x in t:
            h = min(int(x / half), 7)
            vc.append(vref + levels[2 * h + (x - h * half >= 4.05e-6)])
            for cap, windows in sh.items():
                if any(a < x < b for a, b in windows):
                    held[cap] = vc[-1]
            r, s = vref, vref
            for p in (1, 2):
                for k, (a, b) in enumerate(st[p]):
                    if a < x < b + 0.05e-6:
                        r = vref + gains[f"cr{p}"][k] * (held[wired.get(f"cr{p}", f"cr{p}")] - vref)
                        s = vref + gains[f"cs{p}"][k] * (held[wired.get(f"cs{p}", f"cs{p}")] - vref)
            binr.append(r)
            bins.append(s)
        data = {"time": t, "v(vc)": vc, "v(vref)": [vref] * len(t), "v(binr)": binr, "v(bins)": bins}
        data |= {f"v(sh{cap[2]}{cap[1]})": pulse_train(t, windows) for cap, windows in sh.items()}
        return data | {f"v(st{p})": pulse_train(t, windows) for p, windows in st.items()}

    def test_readgain_takes_the_smallest_gain_both_orders(self):
        gains = {"cr1": [0.975, 0.98, 0.985, 0.99], "cs1": [0.99, 0.988, 0.984, 0.982],
                 "cr2": [0.983, 0.986, 0.989, 0.992], "cs2": [0.991, 0.987, 0.985, 0.981]}
        mirror = {"cr1": "cs2", "cs1": "cr2", "cr2": "cs1", "cs2": "cr1"}
        for case in (gains, {cap: gains[mirror[cap]][::-1] for cap in gains}):
            got = post.readgain(self.readgain_data(case), VDIG)
            for cap, values in case.items():
                self.assertAlmostEqual(got[f"g_{cap}"], min(values), places=9)
            self.assertAlmostEqual(got["g_min"], 0.975, places=9)
            self.assertAlmostEqual(got["cin_ff"], 2000 * (1 / 0.975 - 1), places=6)
            self.assertAlmostEqual(got["g_span_pct"], 100 * (0.992 - 0.975) / 0.992, places=6)

    def test_readgain_wrong_cap_is_a_failing_gain_not_an_error(self):
        gains = {cap: [0.98] * 4 for cap in ("cr1", "cs1", "cr2", "cs2")}
        # the planted fault: CR2's read switch on CR1
        got = post.readgain(self.readgain_data(gains, {"cr2": "cr1"}), VDIG)
        self.assertAlmostEqual(got["g_cr2"], 0.98 * 0.36 / 0.72, places=9)
        self.assertAlmostEqual(got["g_min"], 0.98 * 0.5, places=9)
        for cap in ("cr1", "cs1", "cs2"):
            self.assertAlmostEqual(got[f"g_{cap}"], 0.98, places=9)
        # CS1 read from CS2, low and high
        got = post.readgain(self.readgain_data(gains, {"cs1": "cs2"}), VDIG)
        self.assertAlmostEqual(got["g_cs1"], 0.98 * 0.18 / 0.36, places=9)
        self.assertAlmostEqual(got["g_span_pct"], 100 * (4 - 0.5) / 4, places=6)
        # reads at VREF
        got = post.readgain(self.readgain_data(gains) | {"v(binr)": [0.3] * 5261}, VDIG)
        self.assertEqual(got["g_min"], 0.0)
        self.assertNotIn("cin_ff", got)

    def test_readgain_fails_without_its_samples_or_reads(self):
        gains = {cap: [0.98] * 4 for cap in ("cr1", "cs1", "cr2", "cs2")}
        data = self.readgain_data(gains)
        for stop in (4000, 5150):  # three samples; the last read cut
            with self.assertRaises(MeasureError):
                post.readgain({name: values[:stop] for name, values in data.items()}, VDIG)
        with self.assertRaises(MeasureError):
            post.readgain({name: values for name, values in data.items() if name != "v(st2)"}, VDIG)
        with self.assertRaises(MeasureError):  # pair 1's second read late
            late = pulse_train(data["time"], [(50e-6, 51e-6)])
            st1 = [0.0 if 19.9e-6 < x < 21e-6 else v + w for x, v, w in zip(data["time"], data["v(st1)"], late)]
            post.readgain(data | {"v(st1)": st1}, VDIG)
        with self.assertRaises(MeasureError):
            post.readgain(data | {"v(bins)": [math.nan] * len(data["time"])}, VDIG)
        with tempfile.TemporaryDirectory() as folder:
            os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_VDIG="1.8", SIGNOFF_VDD="1.8")
            self.assertEqual(post.main(["post.py", "readgain"]), 1)
            path = write(folder, "readgain.dat", data)
            with open(path) as handle:
                lines = handle.readlines()
            lines[3000] = lines[3000].replace("e", "x", 2)
            with open(path, "w") as handle:
                handle.writelines(lines)
            self.assertEqual(post.main(["post.py", "readgain"]), 1)

    def test_bufdc_both_followers(self):
        vin = [0.3 + 0.01 * k for k in range(73)]
        outr = [v - 0.002 for v in vin]
        outs = [v + (0.003 if k == 36 else 0.0) for k, v in enumerate(vin)]
        got = post.bufdc({"v(inr)": vin, "v(outr)": outr, "v(ins)": vin, "v(outs)": outs}, VDIG)
        self.assertAlmostEqual(got["track_mv"][0], 0.0, places=6)
        self.assertAlmostEqual(got["track_mv"][1], 3.0 * (1 - 1 / 73), delta=0.05)
        # a bent point moves a step on it by its 3 mV
        self.assertAlmostEqual(got["kstep_pred_mv"], 3.0, places=6)

    def test_bufdc_worse_follower_in_either_order(self):
        vin = [0.3 + 0.01 * k for k in range(73)]
        bent = lambda size: [v + (size if k == 36 else 0.0) for k, v in enumerate(vin)]
        for r, s, worst in ((0.003, 0.001, 3.0), (0.001, 0.003, 3.0), (0.0, -0.0015, 1.5)):
            got = post.bufdc({"v(inr)": vin, "v(outr)": bent(r), "v(ins)": vin, "v(outs)": bent(s)}, VDIG)
            self.assertAlmostEqual(got["track_max_mv"], worst * (1 - 1 / 73), delta=0.05)
        with self.assertRaises(MeasureError):
            post.bufdc({"v(inr)": vin, "v(outr)": vin, "v(ins)": vin}, VDIG)
        with self.assertRaises(MeasureError):
            post.bufdc({"v(inr)": vin, "v(outr)": vin, "v(ins)": vin, "v(outs)": vin[:40]}, VDIG)

    def test_step_error_finds_the_kink_in_either_follower(self):
        vin = [0.3 + 0.001 * k for k in range(721)]
        # a 3% slope in S from 0.60 V above VREF
        def kinked(v):
            return v + 0.0012 * min(max((v - 0.9) / 0.04, 0.0), 1.0)
        got, level = measure.step_error(vin, list(vin), vin, [kinked(v) for v in vin], 0.020)
        self.assertAlmostEqual(got, 0.0006, places=9)
        self.assertGreaterEqual(level, 0.58 - 1e-9)
        self.assertLessEqual(level, 0.62 + 1e-9)
        # the same error in R: the other sign, the same size
        def kinked_r(v):
            return v + 0.0012 * min(max((v - 0.3) / 0.04, 0.0), 1.0)
        got, _ = measure.step_error(vin, [kinked_r(v) for v in vin], vin, list(vin), 0.020)
        self.assertAlmostEqual(got, 0.0006, places=9)
        with self.assertRaises(MeasureError):
            measure.step_error(vin[:5], vin[:5], vin[:5], vin[:5], 0.020)

    def test_post_main_fails_without_its_file(self):
        with tempfile.TemporaryDirectory() as folder:
            os.environ.update(SIGNOFF_DIR=folder, SIGNOFF_VDIG="1.8", SIGNOFF_VDD="1.8")
            self.assertEqual(post.main(["post.py", "frames"]), 1)
            self.assertEqual(post.main(["post.py", "nobench"]), 2)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
