import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import noise  # noqa: E402
from measure import MeasureError, band_power, cds_weight  # noqa: E402


class Weighting(unittest.TestCase):
    def test_weight_peaks_and_nulls(self):
        w = cds_weight(90e-6)
        self.assertAlmostEqual(w(1 / (2 * 90e-6)), 4.0, places=9)
        self.assertAlmostEqual(w(1 / 90e-6), 0.0, places=9)
        self.assertAlmostEqual(w(0.0), 0.0, places=12)

    def test_white_band_power(self):
        # 10 nV/rtHz over 100 kHz: 1e-11 V^2
        f = [1e3 + 1e3 * k for k in range(101)]
        self.assertAlmostEqual(band_power(f, [1e-8] * len(f), 1e3, 101e3), 1e-11, delta=1e-16)
        with self.assertRaises(MeasureError):
            band_power(f, [1e-8] * len(f), 1e2, 101e3)
        with self.assertRaises(MeasureError):
            band_power(f[::-1], [1e-8] * len(f), 1e3, 101e3)

    def test_cds_weighted_white_noise_is_twice_the_band(self):
        # the weight's mean is 2
        T = 90e-6
        top = 20 / T
        f = [top * k / 20000 for k in range(20001)]
        got = band_power(f, [1e-8] * len(f), 0.0, top, cds_weight(T))
        self.assertAlmostEqual(got / (1e-16 * top), 2.0, places=3)


class Estimate(unittest.TestCase):
    def spectra(self, ctia_density, buf_density):
        low_f = [noise.F_LOW_CTIA + (noise.F_SPLIT - noise.F_LOW_CTIA) * k / 4000 for k in range(4001)]
        high_f = [noise.F_SPLIT * 10 ** (k / 40) for k in range(int(40 * math.log10(noise.F_HIGH / noise.F_SPLIT)) + 1)]
        buf_f = [noise.F_LOW_FOLLOWERS * 10 ** (k / 40) for k in range(int(40 * math.log10(noise.F_HIGH / noise.F_LOW_FOLLOWERS)) + 1)]
        return (low_f, [ctia_density] * len(low_f)), (high_f, [ctia_density] * len(high_f)), (buf_f, [buf_density] * len(buf_f))

    def test_total_is_the_root_sum_of_the_two_terms(self):
        low, high, buf = self.spectra(0.0, 0.0)
        # followers only, 10 nV/rtHz to 10 MHz
        buf = (buf[0], [1e-8 if f <= 1e7 else 0.0 for f in buf[0]])
        ctia, followers, ktc, total = noise.estimate(low, high, buf, 300.0)
        self.assertAlmostEqual(ctia, 0.0)
        self.assertAlmostEqual(followers, 1e-8 * math.sqrt(1e7 - 1e3), delta=2e-6)
        self.assertAlmostEqual(total, followers)
        self.assertAlmostEqual(ktc, math.sqrt(2 * 1.380649e-23 * 300 / 2e-12))
        # both terms: root sum of squares
        low, high, _ = self.spectra(1e-8, 0.0)
        ctia, followers, _, total = noise.estimate(low, high, buf, 300.0)
        self.assertGreater(ctia, 0)
        self.assertAlmostEqual(total, math.hypot(ctia, followers), places=12)

    def test_short_spectrum_fails(self):
        low, high, buf = self.spectra(1e-8, 1e-8)
        cut = ([f for f in buf[0] if f < 1e8], [d for f, d in zip(*buf) if f < 1e8])
        with self.assertRaises(MeasureError):
            noise.estimate(low, high, cut, 300.0)


class Files(unittest.TestCase):
    def test_spectrum_missing_or_garbled_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                noise.spectrum(folder, "none.dat")
            with open(os.path.join(folder, "bad.dat"), "w") as handle:
                handle.write("\n".join(f"{k} 1e-9" for k in range(20)) + "\n12 x\n")
            with self.assertRaises(MeasureError):
                noise.spectrum(folder, "bad.dat")

    def test_op_value(self):
        self.assertAlmostEqual(noise.op_value("x\nvc_op_mv = 4.9e+00\n", "vc_op_mv"), 4.9)
        with self.assertRaises(MeasureError):
            noise.op_value("nothing here\n", "vc_op_mv")


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=1).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
