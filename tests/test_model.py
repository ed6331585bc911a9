import unittest
from pathlib import Path

import numpy as np

from model import blocks, match, spectrum
from model.integrator import Integrator
from model.loop import modulate, replay_first
from model.sndr import flicker_sequence

CASES = Path(__file__).resolve().parent / "cases"


def two_tones(points, signal_bin, signal_amplitude, other_bin, other_amplitude, dc=0.0):
    n = np.arange(points)
    return (dc + signal_amplitude * np.sin(2 * np.pi * signal_bin * n / points + 0.3)
            + other_amplitude * np.sin(2 * np.pi * other_bin * n / points + 1.1))


class Sndr(unittest.TestCase):

    def test_known_ratio(self):
        # a tone 100 times below the signal inside the band: 40 dB exactly
        samples = two_tones(4096, 37, 0.5, 101, 0.005)
        self.assertAlmostEqual(spectrum.sndr_db(samples, 37, 128), 40.0, delta=0.01)

    def test_other_ratio(self):
        # 1/8 of the signal: 18.06 dB, so a factor of 2 (6 dB) or an inverted ratio shows
        samples = two_tones(4096, 37, 0.8, 90, 0.1)
        self.assertAlmostEqual(spectrum.sndr_db(samples, 37, 128), 20 * np.log10(8), delta=0.01)

    def test_dc_and_out_of_band_are_not_noise(self):
        samples = two_tones(4096, 37, 0.5, 101, 0.005, dc=0.3)
        samples = samples + 0.2 * np.sin(2 * np.pi * 700 * np.arange(4096) / 4096)
        self.assertAlmostEqual(spectrum.sndr_db(samples, 37, 128), 40.0, delta=0.01)

    def test_noise_rms_from_amplitude(self):
        samples = two_tones(4096, 37, 0.5, 101, 0.005)
        rms = spectrum.inband_noise_rms(samples, 37, 128, 0.5)
        self.assertAlmostEqual(rms, 0.005 / np.sqrt(2), delta=1e-6)

    def test_signal_outside_band_fails(self):
        with self.assertRaises(ValueError):
            spectrum.sndr_db(np.zeros(4096), 200, 128)


class Peak(unittest.TestCase):

    def test_rising_then_falling(self):
        self.assertEqual(spectrum.peak([-9, -6, -3], [70.0, 78.0, 74.0]), (78.0, -6.0))

    def test_both_orders(self):
        self.assertEqual(spectrum.peak([-6, -3], [70.0, 75.0]), (75.0, -3.0))
        self.assertEqual(spectrum.peak([-6, -3], [75.0, 70.0]), (75.0, -6.0))

    def test_missing_value_fails(self):
        with self.assertRaises(ValueError):
            spectrum.peak([-6, -3], [75.0, np.nan])
        with self.assertRaises(ValueError):
            spectrum.peak([-6, -3, 0], [75.0, 70.0])


class Table(unittest.TestCase):

    def read(self, name):
        return (CASES / name).read_text()

    def test_table_reads(self):
        # 91 rows, -0.45 V to 0.45 V a side, an amplifier of gain 100
        text = "".join(f"sx {0.01 * k:.6f} {-0.0001 * k:.8f} 0.9\n" for k in range(-45, 46))
        x, s = blocks.sx_table(text, "case")
        self.assertEqual(len(x), 91)
        # a side to full scale: 0.4 V a side is 1.0
        self.assertAlmostEqual(x[-1], 1.125, places=6)
        slope = np.polyfit(x, s, 1)[0]
        self.assertAlmostEqual(-1 / slope, 100.0, delta=0.01)

    def test_missing_table_fails(self):
        with self.assertRaises(blocks.BlockRunError):
            blocks.sx_table("gain_db = 48.1\n", "case")

    def test_garbled_row_fails(self):
        with self.assertRaises(blocks.BlockRunError):
            blocks.sx_table(self.read("sx_garbled.txt"), "case")

    def test_short_table_fails(self):
        text = "".join(f"sx {0.01 * k} {-0.0001 * k} 0.9\n" for k in range(10))
        with self.assertRaises(blocks.BlockRunError):
            blocks.sx_table(text, "case")

    def test_bad_curves_fail(self):
        x = np.linspace(-1, 1, 21)
        with self.assertRaises(ValueError):
            Integrator(0.2, x[::-1], -x / 100)
        with self.assertRaises(ValueError):
            Integrator(0.2, x, np.where(x > 0.5, np.nan, -x / 100))
        with self.assertRaises(ValueError):
            Integrator(0.2, x, 2.0 * x)
        with self.assertRaises(ValueError):
            Integrator(5.0, x, -x / 100)


class Charge(unittest.TestCase):

    def test_finite_gain_step(self):
        # s = -x/A: x' (1 + (1 + c)/A) = x (1 + 1/A) + c v
        gain, c = 50.0, 0.2
        stage = Integrator.linear(c, gain)
        x, v = 0.3, 0.5
        expected = (x * (1 + 1 / gain) + c * v) / (1 + (1 + c) / gain)
        self.assertAlmostEqual(float(stage.step(x, v)), expected, places=12)

    def test_offset_enters_as_input(self):
        stage = Integrator.linear(0.2, 1e9, offset=0.01)
        # the summing node held 0.01 above ground integrates like an input of 0.01
        self.assertAlmostEqual(float(stage.step(0.0, 0.0)), 0.2 * 0.01, places=6)

    def test_ideal_step_and_sign(self):
        stage = Integrator.linear(0.2)
        self.assertAlmostEqual(float(stage.step(0.1, 0.5)), 0.2, places=12)
        self.assertAlmostEqual(float(stage.step(0.1, -0.5)), 0.0, places=12)

    def test_ones_density_follows_input(self):
        u = np.full((2, 4096), [[0.5], [-0.5]])
        bits, _, _ = modulate(u, Integrator.linear(0.2), Integrator.linear(0.4))
        density = (bits[:, 1024:] > 0).mean(axis=1)
        self.assertAlmostEqual(density[0], 0.75, delta=0.005)
        self.assertAlmostEqual(density[1], 0.25, delta=0.005)

    def test_replay_matches_loop(self):
        u = 0.4 * np.sin(2 * np.pi * np.arange(512) / 128)
        first = Integrator.linear(0.2, 200.0)
        bits, x1, _ = modulate(u, first, Integrator.linear(0.4))
        replayed = replay_first(u[1:], bits[0, 1:], first, x1[0, 0])
        np.testing.assert_allclose(replayed, x1[0, 1:], atol=1e-12)


class Noise(unittest.TestCase):

    def test_fit_recovers_white_and_flicker(self):
        frequency = np.logspace(1, 9, 161)
        white, flicker, pole = 4e-16, 4e-12, 5e6
        density = (white + flicker / frequency) / (1 + (frequency / pole) ** 2)
        fitted_white, fitted_flicker, sampled = blocks.fit_density(frequency, density, "case")
        self.assertAlmostEqual(fitted_white / white, 1.0, delta=0.02)
        self.assertAlmostEqual(fitted_flicker / flicker, 1.0, delta=0.02)
        # a single pole's noise bandwidth is pi/2 times the pole
        self.assertAlmostEqual(sampled / (white * np.pi / 2 * pole), 1.0, delta=0.03)

    def test_negative_density_fails(self):
        frequency = np.logspace(1, 9, 161)
        with self.assertRaises(blocks.BlockRunError):
            blocks.fit_density(frequency, -np.ones_like(frequency), "case")

    def test_flicker_sequence_density(self):
        # mean of eight records against the bins' own sum of flicker/f; one record's spread is
        # about 6 %, eight give about 2 %, so a factor of 2 in power stands far outside
        flicker, fs, count = 1e-11, 2.56e6, 2 ** 16
        frequency = np.arange(count // 2 + 1) * fs / count
        band = (frequency >= 1e3) & (frequency < 1e4)
        expected = (flicker / frequency[band]).sum() * fs / count
        ratios = []
        for seed in range(8):
            sequence = flicker_sequence(flicker, fs, count, np.random.default_rng(seed))
            power = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (count * fs)
            ratios.append(power[band].sum() * fs / count / expected)
        self.assertAlmostEqual(np.mean(ratios), 1.0, delta=0.08)


class Match(unittest.TestCase):

    def test_error_over_swing(self):
        transistor = np.linspace(-0.5, 0.5, 256)
        self.assertAlmostEqual(match.error_pct(transistor + 0.02, transistor), 2.0, places=9)
        self.assertAlmostEqual(match.error_pct(transistor, transistor + 0.02), 2.0, places=9)

    def test_records_read(self):
        text = "".join(f"rec {k} 0.1 {k % 2} {0.01 * k}\n" for k in range(-1, 256))
        u, y, x1 = match.transistor_record(text)
        self.assertEqual(len(u), 257)
        self.assertEqual(y[1], -1.0)
        self.assertEqual(y[2], 1.0)
        self.assertAlmostEqual(u[0], 0.125)

    def test_missing_cycle_fails(self):
        text = "".join(f"rec {k} 0.1 1 0.0\n" for k in range(-1, 256) if k != 100)
        with self.assertRaises(blocks.BlockRunError):
            match.transistor_record(text)

    def test_garbled_record_fails(self):
        text = "".join(f"rec {k} 0.1 1 0.0\n" for k in range(-1, 256)).replace("rec 7 0.1", "rec 7 x")
        with self.assertRaises(blocks.BlockRunError):
            match.transistor_record(text)


if __name__ == "__main__":
    unittest.main()
