import shutil
import tempfile
import threading
import time
import unittest
from pathlib import Path

import numpy as np

from model import blocks, match, spectrum
from model.integrator import Integrator
from model.loop import modulate, replay_first
from model import sndr
from model.sndr import flicker_sequence
from tests import compose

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

    def test_repeated_rows_merged(self):
        # a leaky amplifier settles: its last rows repeat one point, which is kept once
        rising = [f"sx {0.01 * k:.6f} {-0.001 * k:.8f} 0.9\n" for k in range(-30, 30)]
        settled = [f"sx {0.3 + 0.00005 * k:.6f} {-0.0300 - 0.000005 * k:.8f} 0.9\n" for k in range(12)]
        x, s = blocks.sx_table("".join(rising + settled), "case")
        self.assertEqual(len(x), 61)
        self.assertTrue(np.all(np.diff(x) > 0))
        self.assertAlmostEqual(x[-1], 0.75, places=9)
        self.assertAlmostEqual(Integrator(0.4, x, s).reach, 0.75, places=9)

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


class Battery(unittest.TestCase):

    # 2 x 0.25 x k 300.15 K x (2/0.5 pF + 1/(1 pF + 1 pF)) = 2 x 0.25 x 4.1441e-21 x 4.5e12
    def test_known_numbers(self):
        variance = blocks.battery_variance(0.5, 0.5e-12, 1e-12, 1e-12, 27.0)
        self.assertAlmostEqual(variance / 9.3240e-9, 1.0, delta=1e-4)

    # Cb and Cls swapped would read 2/1 pF + 1/(0.5 pF + 0.5 pF) = 3e12 against 4.667e12:
    # 2 x 0.49 x k 358.15 K x 4.6667e12 = 2.2614e-8
    def test_battery_counts_twice(self):
        variance = blocks.battery_variance(0.7, 0.5e-12, 1e-12, 0.5e-12, 85.0)
        self.assertAlmostEqual(variance / 2.2614e-8, 1.0, delta=1e-4)

    def test_alpha_squared(self):
        low = blocks.battery_variance(0.3, 0.5e-12, 1e-12, 1e-12, 27.0)
        high = blocks.battery_variance(0.6, 0.5e-12, 1e-12, 1e-12, 27.0)
        self.assertAlmostEqual(high / low, 4.0, places=9)

    def test_garbled_inputs_fail(self):
        for alpha, cb, cls, cgs in ((float("nan"), 0.5e-12, 1e-12, 1e-12), (1.2, 0.5e-12, 1e-12, 1e-12),
                                    (0.0, 0.5e-12, 1e-12, 1e-12), (0.5, 0.0, 1e-12, 1e-12),
                                    (0.5, 0.5e-12, -1e-12, 1e-12), (0.5, 0.5e-12, 1e-12, -1e-15),
                                    (0.5, 0.5e-12, float("inf"), 1e-12)):
            with self.assertRaises(ValueError):
                blocks.battery_variance(alpha, cb, cls, cgs, 27.0)

    def test_missing_parameter_fails(self):
        parameters = {"noise": {"alpha_p": 0.5}, "battery": {"cb_f": 0.5e-12, "cls_f": 1e-12},
                      "temp_c": 27.0}
        with self.assertRaises(KeyError):
            sndr.battery_noise(parameters)
        with self.assertRaises(blocks.BlockRunError):
            blocks.need({"cls_pf": 1.0, "cb_pf": 0.5}, ["cls_pf", "cb_pf", "cgs_pf"], "int1_battery")


@unittest.skipIf(shutil.which("ngspice") is None, "ngspice is not on PATH")
class BlockRuns(unittest.TestCase):
    """The model's int1 noise and battery runs on stand-ins (tests/cases), as signoff would give
    them: the stand-in as the netlist, its sizes as the corner's header."""

    def where(self, folder, standin, params):
        values = dict(compose.CORNER)
        values.update(params)
        (folder / "header.sp").write_text(".param " + " ".join(f"{k}={v}" for k, v in values.items()) + "\n")
        (folder / "cell.sp").write_text(compose.standin_text(standin, None))
        return {"folder": folder, "netlist": str(folder / "cell.sp"), "header": str(folder / "header.sp"),
                "temp_c": 27.0}

    @staticmethod
    def network(share):
        return dict(sampling_cap="1p", integrating_cap="5p", amplifier_gm=50e-6, output_resistance=5e6,
                    output_cap=0.1e-12, pole_frequency=6e6, summing_current=0.0, mode=0, gate_share=share,
                    level_cap="1p", battery_cap="0.5p", level_volts=0.0, gate_current=0.0)

    # the stand-in's noise is white (its 1 kOhm and 5 MOhm resistors); a 1 GOhm gate hold left noisy
    # puts 4 uV/rtHz on gp below 100 Hz, a flicker corner near 100 kHz, or a fit that fails
    def test_noise_run(self):
        with tempfile.TemporaryDirectory() as folder:
            for share in (0.3, 0.6):
                noise = blocks.first_amplifier_noise(self.where(Path(folder), "int_network_level.spice",
                                                                self.network(share)))
                self.assertAlmostEqual(noise["alpha_p"], share, delta=0.002)
                self.assertLess(noise["flicker_v2"] / noise["white_v2_hz"], 100.0)

    def test_noise_run_without_gate_nodes_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            where = self.where(Path(folder), "int_network.spice", self.network(0.3))
            with self.assertRaises(blocks.BlockRunError):
                blocks.first_amplifier_noise(where)

    def battery_params(self):
        return dict(sampling_cap_p=1e-12, sampling_cap_n=1e-12, integrating_cap_p=5e-12, integrating_cap_n=5e-12,
                    crossed_integrating=0, crossed_sampling=0, level_cap_p=1e-12, level_cap_n=1.2e-12,
                    battery_cap_p=0.5e-12, battery_cap_n=0.4e-12, gate_cap=0.8e-12, gate_drain_cap=25e-15,
                    crossed_gate=0, crossed_level=0)

    def test_battery_run(self):
        with tempfile.TemporaryDirectory() as folder:
            battery = blocks.battery_run(self.where(Path(folder), "int_ratio_level.spice", self.battery_params()))
        self.assertAlmostEqual(battery["cls_f"] / 1.1e-12, 1.0, delta=1e-4)
        self.assertAlmostEqual(battery["cb_f"] / 0.45e-12, 1.0, delta=1e-4)
        self.assertAlmostEqual(battery["cgs_f"] / 0.825e-12, 1.0, delta=1e-4)

    def test_battery_run_without_gate_nodes_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            where = self.where(Path(folder), "int_ratio.spice", self.battery_params())
            with self.assertRaises(blocks.BlockRunError):
                blocks.battery_run(where)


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


# the loop on a short record: 4096 points, band of 32 bins, the sine on bin 11
SHORT = {"osr": 64, "signal_bin": 11}
SHORT_POINTS = 4096


def table(reach_low, reach_high, gain=1000.0, count=81):
    x = np.linspace(-reach_low, reach_high, count)
    return x, -x / gain


class Reach(unittest.TestCase):

    def test_reach_is_least_end(self):
        stage = Integrator(0.2, *table(0.9, 1.2))
        self.assertAlmostEqual(stage.reach, 0.9, places=12)
        stage = Integrator(0.2, *table(1.2, 0.7))
        self.assertAlmostEqual(stage.reach, 0.7, places=12)

    def test_no_extrapolation(self):
        # inside: the table's own line; past the reach on either side: nan, never an extension
        stage = Integrator(0.2, *table(0.9, 1.2, gain=100.0))
        self.assertAlmostEqual(float(stage.s(0.5)), -0.005, places=12)
        self.assertTrue(np.isnan(stage.s(0.95)))
        self.assertTrue(np.isnan(stage.s(-0.95)))
        self.assertTrue(np.isfinite(stage.step(0.8, 0.1)))
        self.assertTrue(np.isnan(stage.step(0.85, 1.0)))
        self.assertTrue(np.isnan(stage.step(-0.85, -1.0)))
        self.assertTrue(np.isnan(stage.step(np.nan, 0.0)))

    def test_table_not_across_zero_fails(self):
        with self.assertRaises(ValueError):
            Integrator(0.2, np.linspace(0.1, 1.0, 21), np.zeros(21))

    def run_levels(self, first, second, levels):
        runs = [sndr.sweep(first, second, levels, SHORT, points=SHORT_POINTS)]
        out = sndr.refused(*runs)
        return runs[0], out, sndr.in_band(runs[0], SHORT, out)[0]

    def test_level_past_reach_refused(self):
        # x1 peaks near 0.3 at -30 dBFS and near 0.9 at -1 dBFS: a table to 0.6 refuses -1 alone
        levels = (-30, -10, -1)
        narrow = Integrator(0.2, *table(0.6, 0.8))
        wide = Integrator(0.2, *table(2.0, 2.0))
        run, out, figures = self.run_levels(narrow, Integrator.linear(0.4), levels)
        _, wide_out, wide_figures = self.run_levels(wide, Integrator.linear(0.4), levels)
        self.assertEqual(list(out), [False, False, True])
        self.assertEqual(list(wide_out), [False, False, False])
        self.assertTrue(np.isnan(figures[2]))
        # inside the reach the narrow table is the same line: the same figures, to rounding
        np.testing.assert_allclose(figures[:2], wide_figures[:2], rtol=0, atol=1e-9)
        self.assertLess(run["x1_peak"][1], 0.6)
        self.assertGreater(wide_figures[2], 0.0)
        self.assertEqual(sndr.refused_line(levels, out, run),
                         "model: levels refused, x1 or x2 past its s(x) table's reach: -1 dBFS (x1)")

    def test_second_integrator_refused(self):
        levels = (-30, -1)
        run, out, figures = self.run_levels(Integrator.linear(0.2), Integrator(0.4, *table(0.55, 0.9)),
                                            levels)
        self.assertEqual(list(out), [False, True])
        # x2 leaves first; x1 follows once the decisions stop
        self.assertLess(run["x2_left"][1], run["x1_left"][1])
        self.assertIn("-1 dBFS (x2)", sndr.refused_line(levels, out, run))

    def test_refused_in_either_run(self):
        # runs of 9 cycles: in one, x1 leaves at -3 dBFS (x2 follows); in two, x2 leaves at -1 dBFS
        one = {"x1_out": np.array([False, True, False]), "x2_out": np.array([False, True, False]),
               "x1_left": np.array([9, 5, 9]), "x2_left": np.array([9, 6, 9])}
        two = {"x1_out": np.array([False, False, True]), "x2_out": np.array([False, False, True]),
               "x1_left": np.array([9, 9, 8]), "x2_left": np.array([9, 9, 3])}
        self.assertEqual(list(sndr.refused(one, two)), [False, True, True])
        self.assertEqual(list(sndr.refused(two, one)), [False, True, True])
        line = "model: levels refused, x1 or x2 past its s(x) table's reach: -3 dBFS (x1), -1 dBFS (x2)"
        self.assertEqual(sndr.refused_line((-6, -3, -1), sndr.refused(one, two), one, two), line)
        self.assertEqual(sndr.refused_line((-6, -3, -1), sndr.refused(two, one), two, one), line)

    def test_peak_over_levels_inside(self):
        # the refused level's value is the largest and must not be taken; both orders
        self.assertEqual(sndr.peak_inside([-6, -3, -1], [70.0, 75.0, 90.0], [False, False, True]),
                         (75.0, -3.0))
        self.assertEqual(sndr.peak_inside([-6, -3, -1], [75.0, 70.0, 90.0], [False, False, True]),
                         (75.0, -6.0))
        self.assertEqual(sndr.peak_inside([-6, -3, -1], [90.0, 70.0, 75.0], [True, False, False]),
                         (75.0, -1.0))

    def test_no_level_inside_fails(self):
        levels = (-30, -10)
        _, out, figures = self.run_levels(Integrator(0.2, *table(0.05, 0.05)), Integrator.linear(0.4),
                                          levels)
        self.assertEqual(list(out), [True, True])
        self.assertTrue(np.all(np.isnan(figures)))
        with self.assertRaises(ValueError):
            sndr.peak_inside(levels, figures, out)

    def test_replay_past_reach_is_nan(self):
        u = 0.9 * np.sin(2 * np.pi * np.arange(256) / 64)
        bits, x1, _ = modulate(u, Integrator.linear(0.2), Integrator.linear(0.4))
        replayed = replay_first(u[1:], bits[0, 1:], Integrator(0.2, *table(0.5, 0.5)), x1[0, 0])
        self.assertTrue(np.isnan(replayed[-1]))


class SideBySide(unittest.TestCase):

    def test_results_in_order(self):
        def late(value, delay):
            time.sleep(delay)
            return value
        runs = [(late, "a", 0.3), (late, "b", 0.0), (late, "c", 0.1), (late, "d", 0.0)]
        self.assertEqual(blocks.side_by_side(runs), ["a", "b", "c", "d"])

    def test_runs_at_once(self):
        # three runs that each wait for the other two: run one after another they would time out
        meeting = threading.Barrier(3, timeout=10)
        self.assertEqual(blocks.side_by_side([(meeting.wait,)] * 3).count(None), 0)

    def test_at_most_jobs_at_once(self):
        busy, most, lock = [0], [0], threading.Lock()

        def run():
            with lock:
                busy[0] += 1
                most[0] = max(most[0], busy[0])
            time.sleep(0.05)
            with lock:
                busy[0] -= 1
        blocks.side_by_side([(run,)] * 8)
        self.assertEqual(most[0], blocks.JOBS)

    def test_every_failure_named(self):
        def fails(message, kind):
            raise kind(message)
        finished = []
        runs = [(fails, "int1_step: the simulation failed", blocks.BlockRunError),
                (finished.append, "int2_step"),
                (fails, "s(x) table: a value is not a number", ValueError)]
        with self.assertRaises(blocks.BlockRunError) as caught:
            blocks.side_by_side(runs)
        self.assertIn("int1_step: the simulation failed", str(caught.exception))
        self.assertIn("s(x) table: a value is not a number", str(caught.exception))
        self.assertEqual(finished, ["int2_step"])

    def test_crash_not_hidden(self):
        def crash():
            raise KeyError("ratio_p")
        with self.assertRaises(KeyError):
            blocks.side_by_side([(crash,), (time.sleep, 0.0)])


if __name__ == "__main__":
    unittest.main()
