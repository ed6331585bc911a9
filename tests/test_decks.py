import math
import os
import unittest

import numpy

from tests import compose

PERIOD = {0: 390.625e-9, 1: 3.90625e-6}
MISSES = os.path.join(compose.ROOT, "tests", "misses.txt")


class Deck:
    bench = None
    standin = None
    target = None
    cell = None
    figures = ()

    def run_deck(self, params, standin=None):
        return compose.run(self.bench, standin or self.standin, self.target, params, self.cell)

    def measured(self, params, standin=None):
        return self.assert_measured(self.run_deck(params, standin))

    def refused(self, params, message=None, standin=None):
        return self.assert_refused(self.run_deck(params, standin), message)

    def assert_measured(self, run):
        """A clean run: exit 0, no error or failed measure in the log, every figure printed as a number."""
        self.assertEqual(run.returncode, 0, run.tail())
        problems = [line for line in run.log.splitlines() if "error" in line.lower() or "failed" in line.lower()]
        self.assertEqual(problems, [], run.tail())
        for name in self.figures:
            self.assertNotIn(name, run.garbled, "unparsed: %s = %s" % (name, run.garbled.get(name)))
            self.assertIn(name, run.figures, "%s not printed\n%s" % (name, run.tail()))
        return run

    def assert_refused(self, run, message=None):
        """The deck ran its analyses, then stopped with an error: non-zero exit and no figure."""
        self.assertIn("No. of Data Rows", run.log, "the analysis never ran\n" + run.tail())
        printed = [name for name in self.figures if name in run.figures or name in run.garbled]
        self.assertEqual(printed, [], "printed where it should have failed\n" + run.tail())
        self.assertNotEqual(run.returncode, 0, run.tail())
        if message:
            errors = [line for line in run.log.splitlines() if line.startswith("Error:")]
            self.assertTrue(any(message in line for line in errors), run.tail())
        return run


# step gain around an ideal amplifier: the deck's reading is exact to about 0.001 dB here, and
# 0.2 dB (2.3 % of gain) is far inside the 6.02 dB of a factor of 2
class Step(Deck):
    standin = "int_amplifier.spice"
    figures = ("gain_db", "gain_min_db", "idd_ua", "vocm_mv")
    tolerance_db = 0.2

    def amplifier(self, gain, high=None, low=None, limit=10, cm_error=0.012, cm_slope=0, current=100e-6,
                  mode=0):
        return dict(sampling_cap=self.sampling_cap, integrating_cap=self.integrating_cap,
                    amplifier_gain=gain,
                    amplifier_gain_high=gain if high is None else high,
                    amplifier_gain_low=gain if low is None else low,
                    amplifier_knee=0.2, output_limit=limit,
                    output_cm_error=cm_error, output_cm_slope=cm_slope,
                    supply_current=current, mode=mode)

    def assert_gain(self, run, gain_db, gain_min_db):
        self.assertAlmostEqual(run.figures["gain_db"], gain_db, delta=self.tolerance_db)
        self.assertAlmostEqual(run.figures["gain_min_db"], gain_min_db, delta=self.tolerance_db)

    def test_gain_40_db(self):
        run = self.measured(self.amplifier(100))
        self.assert_gain(run, 40.0, 40.0)
        self.assertAlmostEqual(run.figures["idd_ua"], 100.0, delta=0.5)
        self.assertAlmostEqual(run.figures["vocm_mv"], 12.0, delta=0.05)

    def test_gain_50_db(self):
        run = self.measured(self.amplifier(10 ** 2.5, cm_error=-0.007, current=250e-6))
        self.assert_gain(run, 50.0, 50.0)
        self.assertAlmostEqual(run.figures["idd_ua"], 250.0, delta=1.0)
        self.assertAlmostEqual(run.figures["vocm_mv"], 7.0, delta=0.05)

    def test_mode_b(self):
        run = self.measured(self.amplifier(100, mode=1))
        self.assert_gain(run, 40.0, 40.0)

    # each end droops, the other end less, in both orders
    def test_window_worst_at_high_end(self):
        run = self.measured(self.amplifier(100, high=10 ** 1.5, low=50))
        self.assert_gain(run, 40.0, 30.0)

    def test_window_worst_at_low_end(self):
        run = self.measured(self.amplifier(100, high=50, low=10 ** 1.5))
        self.assert_gain(run, 40.0, 30.0)

    # an output clipped inside the window must never read as the gain in the middle: a low
    # gain_min_db or a refusal
    def test_window_clipped_output(self):
        run = self.run_deck(self.amplifier(100, limit=0.3))
        if run.returncode:
            self.assert_refused(run, "the ramp did not")
        else:
            self.assert_measured(run)
            self.assertAlmostEqual(run.figures["gain_db"], 40.0, delta=self.tolerance_db)
            self.assertLess(run.figures["gain_min_db"], 20.0)

    # half the integrator's step (CI doubled): the ramp spans about +-0.25 V a side and never
    # reaches the droop from 0.3 V on, so the window's least gain is unknown
    def test_window_not_covered(self):
        params = self.amplifier(100, high=10 ** 1.5, low=10 ** 1.5)
        params.update(amplifier_knee=0.3, integrating_cap=self.doubled_cap)
        self.refused(params, "the ramp did not")

    # output CM 5 mV + 20 mV/V x vout: about 14 mV at the window's +0.45 V end and 4 mV at the
    # other, and the reverse; read against the CM at the sample nearest each end
    def assert_cm(self, run, slope):
        vout = numpy.array([float(row[0]) for row in run.lines("sx")])
        worst = 1e3 * (0.005 + slope * (vout.max() if slope > 0 else vout.min()))
        self.assertGreater(worst, 13.0)
        self.assertAlmostEqual(run.figures["vocm_mv"], worst, delta=0.05)

    def test_cm_worst_at_high_end(self):
        self.assert_cm(self.measured(self.amplifier(100, cm_error=0.005, cm_slope=0.02)), 0.02)

    def test_cm_worst_at_low_end(self):
        self.assert_cm(self.measured(self.amplifier(100, cm_error=0.005, cm_slope=-0.02)), -0.02)

    def test_sx_table(self):
        run = self.measured(self.amplifier(100, cm_error=0.005, cm_slope=0.02))
        rows = numpy.array([[float(field) for field in row] for row in run.lines("sx")])
        self.assertGreater(len(rows), 80)
        vout, vsum, vcm = rows.T
        self.assertLessEqual(abs(vout).max(), 0.45)
        self.assertGreater(vout.max(), 0.4)
        self.assertLess(vout.min(), -0.4)
        numpy.testing.assert_allclose(vout, -100 * vsum, atol=1e-4)
        numpy.testing.assert_allclose(vcm, 0.9 + 0.005 + 0.02 * vout, atol=1e-5)

    def test_dead_output(self):
        self.refused(self.amplifier(0), "no gain at the balanced output")

    def test_inverted_amplifier(self):
        self.refused(self.amplifier(-100), "no gain at the balanced output")


class Int1Step(Step, unittest.TestCase):
    bench = "int1_step"
    target = "cells/bd_int1.spice"
    sampling_cap = "1p"
    integrating_cap = "5p"
    doubled_cap = "10p"


class Int2Step(Step, unittest.TestCase):
    bench = "int2_step"
    target = "cells/bd_int2.spice"
    cell = "bd_int2"
    sampling_cap = "0.2p"
    integrating_cap = "0.5p"
    doubled_cap = "1p"

    # int2's window is no row: a ramp short of +-0.37 V a side gives the gain at the balanced
    # output and the ramp's reach, and no gain_min_db read over part of the window
    def assert_short_ramp(self, run, high, low=None):
        self.assertEqual(run.returncode, 0, run.tail())
        self.assertNotIn("gain_min_db", run.figures)
        self.assertAlmostEqual(run.figures["gain_db"], 40.0, delta=self.tolerance_db)
        self.assertLess(run.figures["ramp_high_v"], 0.37)
        self.assertAlmostEqual(run.figures["ramp_high_v"], high, delta=0.03)
        if low is not None:
            self.assertAlmostEqual(run.figures["ramp_low_v"], low, delta=0.03)

    # the stand-in clips at +0.3 V; the ramp starts from below -0.37 V
    def test_window_clipped_output(self):
        self.assert_short_ramp(self.run_deck(self.amplifier(100, limit=0.3)), 0.3)

    # a quarter of the integrator's step (CI four times): the ramp spans about -0.19 to +0.32 V
    # a side
    def test_window_not_covered(self):
        params = self.amplifier(100, high=10 ** 1.5, low=10 ** 1.5)
        params.update(amplifier_knee=0.3, integrating_cap="2p")
        self.assert_short_ramp(self.run_deck(params), 0.32, -0.19)

    # a leaky integrator (amplifier gain 10) settles where the summing node meets the input: the
    # strong ends of the ramp still take it past +-0.3 V a side
    def test_leaky_amplifier_reach(self):
        run = self.measured(self.amplifier(10))
        self.assertAlmostEqual(run.figures["gain_db"], 20.0, delta=self.tolerance_db)
        self.assertLess(run.figures["ramp_low_v"], -0.3)
        self.assertGreater(run.figures["ramp_high_v"], 0.3)

    def test_ramp_reach_printed(self):
        run = self.measured(self.amplifier(100))
        self.assertGreater(run.figures["ramp_high_v"], 0.4)
        self.assertLess(run.figures["ramp_low_v"], -0.4)


def loop_gain(frequency, gm, ro, co, cl, cs, ci, pole, ron=10.0, hold=1e9):
    """phi2 return ratio of the network stand-in, T = gm(s) yf / (yo ys + yo yf + yf ys) a side: CS through
    two switches (ys), CI with the deck's 1 GOhm hold across it (yf), ro, its own and the bench's load (yo)."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    ys = 1 / (2 * ron + 1 / (s * cs))
    yf = s * ci + 1 / hold
    yo = 1 / ro + s * (co + cl)
    return gm / (1 + s / (2 * math.pi * pole)) * yf / (yo * ys + yo * yf + yf * ys)


def crossing(network):
    """First fall of |T| through 1 and the phase margin there, by bisection in log f."""
    frequency = numpy.logspace(0, 9, 9001)
    magnitude = abs(loop_gain(frequency, **network))
    index = int(numpy.argmax(magnitude < 1))
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(loop_gain(math.exp(middle), **network)) >= 1:
            low = middle
        else:
            high = middle
    unity = math.exp(low)
    grid = numpy.logspace(0, math.log10(unity), 2001)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(loop_gain(grid, **network))))
    return unity, 180 + phase[-1]


# ugf within 1 % (a factor of 2 is 100 %), phase margin within 0.5 degrees (a sign error in the
# phase moves it by tens of degrees here), T at 1 Hz within 0.05 dB
class Loop(Deck):
    standin = "int_network.spice"

    def network(self, name, **change):
        values = dict(self.networks[name])
        values.update(change)
        return values

    def params(self, network, current=0.0, mode=0):
        return dict(sampling_cap=network["cs"], integrating_cap=network["ci"], amplifier_gm=network["gm"],
                    output_resistance=network["ro"], output_cap=network["co"], pole_frequency=network["pole"],
                    summing_current=current, mode=mode)

    def assert_loop(self, run, network):
        unity, margin = crossing(dict(network, cl=self.load))
        unity_bare, margin_bare = crossing(dict(network, cl=0.0))
        t_dc_db = 20 * math.log10(abs(loop_gain(1.0, cl=self.load, **network)))
        self.assertAlmostEqual(run.figures["ugf_hz"] / unity, 1.0, delta=0.01)
        self.assertAlmostEqual(run.figures["pm_deg"], margin, delta=0.5)
        self.assertAlmostEqual(run.figures["ugf_bare_hz"] / unity_bare, 1.0, delta=0.01)
        self.assertAlmostEqual(run.figures["pm_bare_deg"], margin_bare, delta=0.5)
        self.assertAlmostEqual(run.figures["t_dc_db"], t_dc_db, delta=0.05)

    def test_network_a(self):
        network = self.network("a")
        run = self.measured(self.params(network))
        self.assert_loop(run, network)
        self.assertAlmostEqual(run.figures["vocm_v"], 0.9, delta=1e-4)
        self.assertLess(run.figures["dvop_mv"], 0.01)

    def test_network_b(self):
        network = self.network("b")
        self.assert_loop(self.measured(self.params(network)), network)

    def test_mode_b(self):
        network = self.network("a")
        self.assert_loop(self.measured(self.params(network, mode=1)), network)

    # 2 pA into each summing node charges CI through the transient, then returns through the
    # 1 GOhm CI hold: the held outputs move by 2 mV x T/(1 + T) from the transient's, inside the
    # deck's 5 mV check, and their CM sits below vcm by that and the charge on CI
    def test_summing_node_leakage(self):
        network = self.network("a")
        current = 2e-12
        run = self.measured(self.params(network, current=current))
        closed = network["gm"] * network["ro"] / (1 + network["gm"] * network["ro"])
        held = current * 1e9
        charged = current * (96.5 * PERIOD[0] - 5e-9) / network["ci"]
        self.assertAlmostEqual(run.figures["dvop_mv"], 1e3 * held * closed, delta=0.02)
        self.assertAlmostEqual(run.figures["vocm_v"], 0.9 - (held + charged) * closed, delta=2e-5)
        self.assert_loop(run, network)

    def test_leakage_beyond_hold_check(self):
        self.refused(self.params(self.network("a"), current=8e-12), "held operating point moved")

    def test_drifting_transient(self):
        self.refused(self.params(self.network("a"), current=50e-9), "not settled")

    def test_dead_amplifier(self):
        self.refused(self.params(self.network("a", gm=0.0)), "not a negative-feedback loop gain")

    def test_inverted_amplifier(self):
        self.refused(self.params(self.network("a", gm=-self.networks["a"]["gm"])))


# the stand-in's gate nodes sit level_volts above the summing nodes and carry gate_share of the
# transconductor's input; the held phi2 leaves them no DC path but the deck's holds
class Int1Loop(Loop, unittest.TestCase):
    bench = "int1_loop"
    standin = "int_network_level.spice"
    target = "cells/bd_int1.spice"
    figures = ("pm_deg", "ugf_hz", "pm_bare_deg", "ugf_bare_hz", "t_dc_db", "vctl_v", "vocm_v", "dvop_mv",
               "dcm_mv", "alpha_p", "level_mv", "hold_corr_mv")
    load = 0.22e-12
    networks = {
        "a": dict(gm=50e-6, ro=5e6, co=0.1e-12, cs=1e-12, ci=5e-12, pole=6e6),
        "b": dict(gm=25e-6, ro=2e6, co=0.05e-12, cs=1e-12, ci=5e-12, pole=30e6),
    }

    # a level of 0 V keeps the deck's .ic (gp at vcm, as sp) in the stand-in's balance
    def params(self, network, current=0.0, mode=0, share=0.3, gate_current=0.0, level=0.0):
        values = super().params(network, current, mode)
        values.update(gate_share=share, level_cap="1p", battery_cap="0.5p", level_volts=level,
                      gate_current=gate_current)
        return values

    # alpha_p within 0.002 of the share, corrected for the finite loop gain (gm ro = 250 would
    # read 0.4 % low); the held level within 0.05 mV
    def test_gate_share(self):
        for share in (0.3, 0.7):
            run = self.measured(self.params(self.network("a"), share=share, level=0.15))
            self.assertAlmostEqual(run.figures["alpha_p"], share, delta=0.002)
            self.assertAlmostEqual(run.figures["level_mv"], 150.0, delta=0.05)

    # int1_loop sets each hold's source for the drop that the leakage makes across its 1 GOhm: 8 pA
    # into each summing node (beyond int2_loop's check) leaves the held point within 0.05 mV of the
    # transient, and the correction reads the 8 mV drop
    def test_summing_node_leakage(self):
        network = self.network("a")
        run = self.measured(self.params(network, current=8e-12))
        self.assertLess(run.figures["dvop_mv"], 0.05)
        self.assertAlmostEqual(run.figures["hold_corr_mv"], 8.0, delta=0.1)
        self.assert_loop(run, network)

    # 30 pA is a leaking block, not a junction: refused
    def test_leakage_beyond_hold_check(self):
        self.refused(self.params(self.network("a"), current=30e-12), "more than 20 pA through a 1 GOhm hold")

    # 10 pA from each summing node into its gate returns through the gp hold and then the CI hold:
    # both drops are 10 mV, and the corrected held point stays within 0.05 mV
    def test_gate_leakage(self):
        run = self.measured(self.params(self.network("a"), gate_current=10e-12))
        self.assertLess(run.figures["dvop_mv"], 0.05)
        self.assertAlmostEqual(run.figures["hold_corr_mv"], 10.0, delta=0.1)
        self.assert_loop(run, self.network("a"))

    def test_gate_leakage_beyond_hold_check(self):
        self.refused(self.params(self.network("a"), gate_current=30e-12), "more than 20 pA through a 1 GOhm hold")

    # without the gate holds the leak to vss sets gp in the operating point, far from the transient's
    def test_gates_unheld(self):
        def unheld(deck):
            self.assertEqual(deck.count("alter rgpp = 1e9\nalter rgpn = 1e9\n"), 1)
            return deck.replace("alter rgpp = 1e9\nalter rgpn = 1e9\n", "")
        run = compose.run_file("benches/int1_loop.sp", self.standin, self.target,
                               self.params(self.network("a")), edit=unheld)
        self.assert_refused(run, "through a 1 GOhm hold")

    # a cell without gpp and gpn: the holds reach nothing
    def test_no_gate_nodes(self):
        self.refused(self.params(self.network("a")), "no gp in the cell", standin="int_network.spice")


class Int2Loop(Loop, unittest.TestCase):
    bench = "int2_loop"
    target = "cells/bd_int2.spice"
    cell = "bd_int2"
    figures = ("pm_deg", "ugf_hz", "pm_bare_deg", "ugf_bare_hz", "t_dc_db", "vctl_v", "vocm_v", "dvop_mv",
               "dcm_mv", "vtrim_mv")
    load = 10e-15
    networks = {
        "a": dict(gm=20e-6, ro=10e6, co=20e-15, cs=0.2e-12, ci=0.5e-12, pole=40e6),
        "b": dict(gm=10e-6, ro=3e6, co=10e-15, cs=0.2e-12, ci=0.5e-12, pole=10e6),
    }

    def test_vctl_hold_untrimmed(self):
        run = self.measured(self.params(self.network("a")))
        self.assertAlmostEqual(run.figures["vtrim_mv"], 0.0, delta=0.01)


# output CM and DM on exponentials whose 30 mV and 1 mV crossings fall at known times; a crossing a
# quarter cycle after a sample or before the next one, so that a read at phi2's start or at phi1's
# end gives another count
class Start(Deck):
    standin = "int_waveform.spice"
    figures = ("settle_cycles", "vocm_mv", "vdm_mv", "kick_mv")

    def waveform(self, cm_time, dm_time, cm_offset=0.008, dm_offset=0.005, dm_sign=1, mode=0):
        return dict(period=PERIOD[mode], cm_offset=cm_offset, cm_time=cm_time, cm_tau=3,
                    dm_offset=dm_offset, dm_time=dm_time, dm_tau=3, dm_sign=dm_sign, mode=mode)

    @staticmethod
    def samples(period):
        return numpy.arange(120) * period + period / 2 - 5e-9

    def expected_settle(self, params):
        times = self.samples(params["period"])
        late = max(params["cm_time"], params["dm_time"]) * params["period"]
        return int(numpy.nonzero(times < late)[0].max()) + 2

    def expected_kick_mv(self, params):
        cycles = self.samples(params["period"])[20:30] / params["period"]
        step = numpy.minimum(0.1, 1e-3 * numpy.exp(-(cycles - params["dm_time"]) / params["dm_tau"]))
        return 1e3 * abs(params["dm_offset"] + params["dm_sign"] * step).max()

    def assert_start(self, run, params, settle):
        self.assertEqual(self.expected_settle(params), settle)
        self.assertEqual(run.figures["settle_cycles"], settle)
        self.assertAlmostEqual(run.figures["vocm_mv"], 1e3 * abs(params["cm_offset"]), delta=0.01)
        self.assertAlmostEqual(run.figures["vdm_mv"], 1e3 * params["dm_offset"], delta=0.01)
        self.assertAlmostEqual(run.figures["kick_mv"], self.expected_kick_mv(params), delta=0.05)

    def test_cm_late_dm_early(self):
        params = self.waveform(cm_time=44.75, dm_time=31.25)
        self.assert_start(self.measured(params), params, 46)

    def test_dm_late_cm_early(self):
        params = self.waveform(cm_time=28.75, dm_time=51.25, cm_offset=-0.006, dm_offset=-0.004, dm_sign=-1)
        self.assert_start(self.measured(params), params, 52)

    def test_mode_b(self):
        params = self.waveform(cm_time=44.75, dm_time=31.25, mode=1)
        self.assert_start(self.measured(params), params, 46)

    def test_cm_never_settles(self):
        run = self.measured(self.waveform(cm_time=44.75, dm_time=31.25, cm_offset=0.04))
        self.assertEqual(run.figures["settle_cycles"], 9999)
        self.assertAlmostEqual(run.figures["vocm_mv"], 40.0, delta=0.01)

    def test_dm_settles_off_zero(self):
        run = self.measured(self.waveform(cm_time=44.75, dm_time=31.25, dm_offset=-0.03))
        self.assertEqual(run.figures["settle_cycles"], 9999)

    def test_dead_block(self):
        run = self.measured(self.waveform(cm_time=44.75, dm_time=31.25, dm_sign=0))
        self.assertEqual(run.figures["settle_cycles"], 9999)
        self.assertAlmostEqual(run.figures["kick_mv"], 5.0, delta=0.01)


# the gate levels settle like the DM, each half at its own cycle; they read 0 V before cycle 1,
# so the level starts empty
class Int1Start(Start, unittest.TestCase):
    bench = "int1_start"
    standin = "int_waveform_level.spice"
    target = "cells/bd_int1.spice"
    figures = Start.figures + ("level_cycles", "level_mv")

    def waveform(self, cm_time, dm_time, level_time_p=40.25, level_time_n=35.75, start_p=0.0, start_n=0.0,
                 **change):
        params = super().waveform(cm_time, dm_time, **change)
        params.update(level_p=0.15, level_n=0.17, level_time_p=level_time_p, level_time_n=level_time_n,
                      level_tau=3, level_start_p=start_p, level_start_n=start_n)
        return params

    def assert_level(self, params, cycles):
        run = self.measured(params)
        late = dict(params, cm_time=max(params["level_time_p"], params["level_time_n"]), dm_time=0)
        self.assertEqual(self.expected_settle(late), cycles)
        self.assertEqual(run.figures["level_cycles"], cycles)
        self.assertAlmostEqual(run.figures["level_mv"], 160.0, delta=0.01)

    def test_level_p_later(self):
        self.assert_level(self.waveform(cm_time=44.75, dm_time=31.25), 41)

    def test_level_n_later(self):
        self.assert_level(self.waveform(cm_time=44.75, dm_time=31.25, level_time_p=35.75, level_time_n=60.25),
                          61)

    # the fourth last sample 1.6 mV from the last
    def test_level_still_moving(self):
        run = self.measured(self.waveform(cm_time=44.75, dm_time=31.25, level_time_n=119.25))
        self.assertEqual(run.figures["level_cycles"], 9999)

    def test_level_not_empty(self):
        self.refused(self.waveform(cm_time=44.75, dm_time=31.25, start_p=0.05), "not empty")
        self.refused(self.waveform(cm_time=44.75, dm_time=31.25, start_n=-0.002), "not empty")

    def test_no_gate_nodes(self):
        self.refused(self.waveform(cm_time=44.75, dm_time=31.25), "not measured", standin="int_waveform.spice")


class Int2Start(Start, unittest.TestCase):
    bench = "int2_start"
    target = "cells/bd_int2.spice"
    cell = "bd_int2"


# decisions at p1's rise in counted cycles 84 to 339 (decision n is read in cycle n + 1's phi2);
# flips put x2 50 mV against the decision, smalls 3 mV against it, which the deck must not count
class Modulator(Deck, unittest.TestCase):
    bench = "mod"
    standin = "mod_waveform.spice"
    target = "top/bd_mod.spice"
    figures = ("ones_err", "power_uw", "int1_vocm_mv", "int2_vocm_mv", "wrong_decisions",
               "p1_rise_early_ns", "p1_rise_late_ns")

    # p1 rises 0.1 to 0.9 ns after the line's delay (1 ns clock edge); 5 ns puts it mid-window
    def waveform(self, flips, smalls, ones_per_8, xin, cm1, cm2, power, clock_gain=1, clock_stop=1e6,
                 clock_delay=5e-9):
        flips = list(flips) + [-1] * (5 - len(flips))
        smalls = list(smalls) + [-1] * (2 - len(smalls))
        params = dict(period=PERIOD[0], xin=xin, ones_per_8=ones_per_8, supply_power=power,
                      clock_gain=clock_gain, clock_stop=clock_stop, clock_delay=clock_delay)
        params.update(("flip_%d" % (i + 1), cycle) for i, cycle in enumerate(flips))
        params.update(("small_%d" % (i + 1), cycle) for i, cycle in enumerate(smalls))
        for name, (base, peak, cycle) in (("cm1", cm1), ("cm2", cm2)):
            params.update({name + "_base": base, name + "_peak": peak, name + "_cycle": cycle})
        return params

    @staticmethod
    def decision(cycle, ones_per_8):
        return cycle % 8 < ones_per_8

    def count(self, flips, ones_per_8):
        """Flips in the counted decisions, by the sign of x2 there (above zero, below zero)."""
        counted = [cycle for cycle in flips if 84 <= cycle <= 339]
        high = sum(1 for cycle in counted if not self.decision(cycle, ones_per_8))
        return high, len(counted) - high

    # case a: one flip with x2 above zero, three below; a flip in cycle 83, before the count
    def case_a(self, **change):
        values = dict(flips=[94, 129, 161, 284, 83], smalls=[100, 101], ones_per_8=5, xin=0.5,
                      cm1=(0.012, -0.021, 284), cm2=(-0.009, 0.017, 114), power=40e-6)
        values.update(change)
        return values

    # case b: two flips above zero (one in the last counted cycle), one below; worst CMs in the
    # other order
    def case_b(self):
        return dict(flips=[93, 250, 339], smalls=[200, 205], ones_per_8=3, xin=-0.5,
                    cm1=(-0.005, 0.025, 100), cm2=(0.008, -0.019, 300), power=7.5e-6)

    def assert_modulator(self, case, ones_err, wrong):
        run = self.measured(self.waveform(**case))
        self.assertAlmostEqual(run.figures["ones_err"], ones_err, delta=1e-6)
        self.assertEqual(run.figures["wrong_decisions"], wrong)
        self.assertAlmostEqual(run.figures["power_uw"], 1e6 * case["power"], delta=1e4 * case["power"])
        self.assertAlmostEqual(run.figures["int1_vocm_mv"], 1e3 * max(abs(v) for v in case["cm1"][:2]), delta=0.01)
        self.assertAlmostEqual(run.figures["int2_vocm_mv"], 1e3 * max(abs(v) for v in case["cm2"][:2]), delta=0.01)

    def test_case_a(self):
        case = self.case_a()
        self.assertEqual(self.count(case["flips"], case["ones_per_8"]), (1, 3))
        # 160 ones in 256 against (1 + 0.5)/2
        self.assert_modulator(case, abs(160 / 256 - 0.75), 4)

    def test_case_b(self):
        case = self.case_b()
        self.assertEqual(self.count(case["flips"], case["ones_per_8"]), (2, 1))
        # 96 ones in 256 against (1 - 0.5)/2
        self.assert_modulator(case, abs(96 / 256 - 0.25), 3)

    def test_comparator_clock_dead(self):
        self.refused(self.waveform(**self.case_a(clock_gain=0)))

    def test_comparator_clock_stops(self):
        self.refused(self.waveform(**self.case_a(clock_stop=84 + 128)))

    def test_x2_nets_missing(self):
        self.refused(self.waveform(**self.case_a()), standin="mod_renamed.spice")

    # the forced time points run from 3.4 to 7.2 ns after clk starts to rise
    def test_p1_inside_forced_window(self):
        for delay in (3.4e-9, 6.2e-9):
            run = self.measured(self.waveform(**self.case_a(clock_delay=delay)))
            self.assertAlmostEqual(run.figures["p1_rise_early_ns"], 1e9 * delay + 0.1, delta=0.05)
            self.assertAlmostEqual(run.figures["p1_rise_late_ns"], 1e9 * delay + 0.9, delta=0.05)

    def test_p1_rises_early(self):
        self.refused(self.waveform(**self.case_a(clock_delay=3.2e-9)), "forced time points")

    def test_p1_rises_late(self):
        self.refused(self.waveform(**self.case_a(clock_delay=6.5e-9)), "forced time points")


def listed_misses():
    misses = {}
    with open(MISSES) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                name, reason = line.split(None, 1)
                misses[name] = reason.strip()
    return misses


# a listed miss runs as an expected failure; once the deck is mended it reads as an unexpected
# success, which fails the run until its line is removed
for _name in listed_misses():
    _class, _method = _name.split(".")
    setattr(globals()[_class], _method, unittest.expectedFailure(getattr(globals()[_class], _method)))
