import math
import unittest

import numpy as np

from model import sndr
from model.integrator import Integrator
from model.loop import modulate


def reference_loop(u, c1, c2, gain1=math.inf, gain2=math.inf):
    """The CIFB loop from its charge equations with s(x) = -x/A: x' (1 + (1 + c)/A) = x (1 + 1/A) + c v,
    v = u - y for int1 and the x1 sampled in the phi1 before for int2, y' = sign(x2'). Decisions in
    force, x1 and x2 after each phi2."""
    x1 = x2 = 0.0
    y = -1.0
    out = np.empty((3, len(u)))
    for k, sample in enumerate(u):
        out[0, k] = y
        x1, x2 = ((x1 * (1 + 1 / gain1) + c1 * (sample - y)) / (1 + (1 + c1) / gain1),
                  (x2 * (1 + 1 / gain2) + c2 * (x1 - y)) / (1 + (1 + c2) / gain2))
        y = 1.0 if x2 >= 0 else -1.0
        out[1, k], out[2, k] = x1, x2
    return out


def reference_sndr(bits, signal_bin, band):
    """Hann-windowed power spectrum: the signal in its bin and one either side, noise in bins 2 to the band's
    edge less the signal."""
    count = len(bits)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    power = np.abs(np.fft.fft(bits * window)[:band + 1]) ** 2
    signal = power[signal_bin - 1:signal_bin + 2].sum()
    return 10 * math.log10(signal / (power[2:].sum() - signal))


def sine(level_dbfs, signal_bin, points=sndr.POINTS):
    n = np.arange(points + sndr.SETTLE) - sndr.SETTLE
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * signal_bin * n / points)


# the loop's ones density follows a DC input: x1 = x1(0) + c1 sum(u - y) stays bounded, so
# mean(y) = u - (x1(N) - x1(0)) / (c1 N) exactly, within 2.5e-4 here; a sign or pairing slip makes
# the loop run away and the density stick near 0 or 1
class Density(unittest.TestCase):

    def test_dc_inputs(self):
        levels = np.array([-0.7, -0.3, 0.05, 0.4, 0.75])
        count = 40000
        u = np.repeat(levels[:, None], count, axis=1)
        bits, x1, x2 = modulate(u, Integrator.linear(0.2), Integrator.linear(0.4))
        np.testing.assert_allclose(bits.mean(axis=1), levels - x1[:, -1] / (0.2 * count), atol=1e-12)
        np.testing.assert_allclose(bits.mean(axis=1), levels, atol=2.5e-4)
        self.assertLess(np.abs(x2).max(), 3.0)

    # with int1 of gain A the sum of x1' (1 + (1 + c1)/A) - x1 (1 + 1/A) = c1 (u - y) over the record gives
    # mean(y) = u - sum(x1)/(A N) - (1 + (1 + c1)/A) x1(N)/(c1 N), x1(0) = 0
    def test_finite_gain(self):
        gain, count = 100.0, 40000
        u = np.full((1, count), 0.5)
        bits, x1, _ = modulate(u, Integrator.linear(0.2, gain), Integrator.linear(0.4, gain))
        before = np.concatenate(([0.0], x1[0, :-1]))
        expected = 0.5 - before.sum() / (gain * count) - (1 + 1.2 / gain) * x1[0, -1] / (0.2 * count)
        self.assertAlmostEqual(bits.mean(), expected, delta=1e-12)
        self.assertGreater(abs(bits.mean() - 0.5), 1e-3)


# the model's loop and its SNDR against a loop and a spectrum written here: the same bits, x1 and
# x2 to rounding, and the same SNDR to 0.01 dB. The ideal loop's bits do not depend on c2 (x2 scales
# with it), so x2 itself and a finite-gain loop pin c2. c1 = 0.4 in place of 0.2 reads 83.3 dB at
# -3 dBFS, Mode A.
class Sweep(unittest.TestCase):

    def assert_loop(self, level, mode, gain1=math.inf, gain2=math.inf):
        setting = sndr.MODES[mode]
        u = sine(level, setting["signal_bin"])
        reference = reference_loop(u, 0.2, 0.4, gain1, gain2)
        bits, x1, x2 = modulate(u, Integrator.linear(0.2, gain1), Integrator.linear(0.4, gain2))
        np.testing.assert_array_equal(bits[0], reference[0])
        np.testing.assert_allclose(x1[0], reference[1], atol=1e-9)
        np.testing.assert_allclose(x2[0], reference[2], atol=1e-9)

        swept = sndr.sweep(Integrator.linear(0.2, gain1), Integrator.linear(0.4, gain2), [level], setting)
        out = sndr.refused(swept)
        self.assertFalse(out.any())
        values, _ = sndr.in_band(swept, setting, out)
        band = sndr.POINTS // (2 * setting["osr"])
        expected = reference_sndr(reference[0, sndr.SETTLE:], setting["signal_bin"], band)
        self.assertAlmostEqual(float(values[0]), expected, delta=0.01)
        return expected

    def test_ideal_mode_a(self):
        self.assertAlmostEqual(self.assert_loop(-3, 0), 80.28, delta=0.05)

    def test_ideal_mode_b(self):
        self.assertAlmostEqual(self.assert_loop(-3, 1), 92.48, delta=0.05)

    def test_finite_gain(self):
        self.assert_loop(-6, 0, gain1=100.0, gain2=30.0)

    # the review's figure for the noise-free loop: its peak over the sweep's levels
    def test_ideal_peak(self):
        swept = sndr.sweep(Integrator.linear(0.2), Integrator.linear(0.4), sndr.LEVELS_DBFS, sndr.MODES[0])
        out = sndr.refused(swept)
        self.assertFalse(out.any())
        values, _ = sndr.in_band(swept, sndr.MODES[0], out)
        value, level = sndr.peak_inside(sndr.LEVELS_DBFS, values, out)
        self.assertAlmostEqual(value, 80.28, delta=0.05)
        self.assertEqual(level, -3)


if __name__ == "__main__":
    unittest.main()
