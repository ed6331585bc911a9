import math
import unittest

from tests import compose
from tests.test_decks import PERIOD, Deck


class File(Deck):
    """A deck at any path of the project, on one or more stand-ins written one after another."""
    deck = None

    def run_deck(self, params, standin=None):
        return compose.run_file(self.deck, standin or self.standin, self.target, params, self.cell)


# the DM loop settles where the sampled input holds the output still: vin - vos = vout_d / gain,
# with vin = -vout_d, so vos_mv reads vos / (1 + 1/gain). The kick drives vin 100 mV up for four
# phi2s, each of which closes (1 - r) of the distance, r = (1 + 1/A - c) / (1 + (1 + c)/A); the
# loop is still 1 mV from its offset when the kick starts, which moves kick_mv by about 0.7 mV.
class Int1Offset(Deck, unittest.TestCase):
    bench = "int1_offset"
    standin = "int_offset.spice"
    target = "cells/bd_int1.spice"
    figures = ("vos_mv", "kick_mv")

    def block(self, offset, gain=1000, sign=1, mode=0):
        return dict(input_offset=offset, amplifier_gain=gain, input_sign=sign, mode=mode)

    @staticmethod
    def expected_kick_mv(gain, c=0.2):
        r = (1 + 1 / gain - c) / (1 + (1 + c) / gain)
        return 1e3 * 0.1 / (1 + 1 / gain) * (1 - r ** 4)

    def assert_offset(self, run, offset, gain=1000):
        self.assertAlmostEqual(run.figures["vos_mv"], 1e3 * offset, delta=0.1)
        self.assertAlmostEqual(run.figures["vos_mv"], 1e3 * offset / (1 + 1 / gain), delta=0.01)
        self.assertAlmostEqual(run.figures["kick_mv"], self.expected_kick_mv(gain), delta=1.5)

    def test_offset_positive(self):
        self.assert_offset(self.measured(self.block(3e-3)), 3e-3)

    def test_offset_negative(self):
        self.assert_offset(self.measured(self.block(-3e-3)), -3e-3)

    def test_mode_b(self):
        self.assert_offset(self.measured(self.block(3e-3, mode=1)), 3e-3)

    # gain 100 reads 1 % low, as the loop predicts
    def test_finite_gain(self):
        self.assert_offset(self.measured(self.block(-3e-3, gain=100)), -3e-3, gain=100)

    def test_dead_block(self):
        self.refused(self.block(3e-3, gain=0), "the kick moved")

    # inputs crossed: the DM loop runs away from the kick's side
    def test_wrong_sign(self):
        self.refused(self.block(3e-3, sign=-1), "the kick moved")

    def test_outputs_missing(self):
        self.refused(self.block(3e-3), standin="int_offset_open.spice")

    # the run ends in cycle 64, before the last four samples
    def test_run_cut_short(self):
        params = self.block(3e-3)
        params.update(tend=64 * PERIOD[0])
        self.refused(params, "not measured")


# the stand-in's output DM follows the ideal charge transfer with tau_rise or tau_fall. The step's
# phi2 closes at 64 T + 0.5 ns and the deck reads 1 ns before the next p1 falls, at 65 T - 5 ns,
# so unsettled = 100 exp(-(T - 5.5 ns) / tau); the long copies are settled. A read at phi2's end
# instead would give 7 % here.
class Int1Settle(Deck, unittest.TestCase):
    bench = "int1_settle"
    standin = "int_settle.spice"
    target = "cells/bd_int1.spice"
    figures = ("unsettled_pct", "unsettled_pos_pct", "unsettled_neg_pct", "dvl_pos_mv", "dvl_neg_mv",
               "transfer_err_pct", "vocm0_mv")

    def block(self, tau_rise, tau_fall, transfer=1, sampling_cap="1p", sign=1, mode=0):
        return dict(tau_rise=tau_rise, tau_fall=tau_fall, transfer=transfer, sampling_cap=sampling_cap,
                    input_sign=sign, mode=mode)

    @staticmethod
    def unsettled(tau, mode=0):
        return 100 * math.exp(-(PERIOD[mode] - 5.5e-9) / tau)

    def assert_settle(self, run, tau_rise, tau_fall, mode=0):
        rise, fall = self.unsettled(tau_rise, mode), self.unsettled(tau_fall, mode)
        self.assertAlmostEqual(run.figures["unsettled_pos_pct"] / rise, 1, delta=0.02)
        self.assertAlmostEqual(run.figures["unsettled_neg_pct"] / fall, 1, delta=0.02)
        self.assertAlmostEqual(run.figures["unsettled_pct"] / max(rise, fall), 1, delta=0.02)
        # 0.2 (2 x 0.36 + 0.8) V
        self.assertAlmostEqual(run.figures["dvl_pos_mv"], 304.0, delta=0.1)
        self.assertAlmostEqual(run.figures["dvl_neg_mv"], -304.0, delta=0.1)
        self.assertLess(run.figures["transfer_err_pct"], 0.05)

    def test_rise_slower(self):
        run = self.measured(self.block(70e-9, 55e-9))
        self.assert_settle(run, 70e-9, 55e-9)
        self.assertGreater(run.figures["unsettled_pos_pct"], 3 * run.figures["unsettled_neg_pct"])

    def test_fall_slower(self):
        run = self.measured(self.block(55e-9, 70e-9))
        self.assert_settle(run, 55e-9, 70e-9)
        self.assertGreater(run.figures["unsettled_neg_pct"], 3 * run.figures["unsettled_pos_pct"])

    def test_mode_b(self):
        run = self.measured(self.block(550e-9, 700e-9, mode=1))
        self.assert_settle(run, 550e-9, 700e-9, mode=1)

    def test_dead_block(self):
        self.refused(self.block(70e-9, 55e-9, transfer=0), "settled transfer")

    # half the charge: CS1 at 0.5 pF moves the output 152 mV, 50 % short
    def test_half_transfer(self):
        self.refused(self.block(70e-9, 55e-9, sampling_cap="0.5p"), "settled transfer")

    # inputs crossed: 0.2 (0.8 - 0.72) V, 95 % short
    def test_wrong_sign(self):
        self.refused(self.block(70e-9, 55e-9, sign=-1), "settled transfer")

    # the run ends inside the long copies' phi2
    def test_run_cut_short(self):
        params = self.block(70e-9, 55e-9)
        params.update(tend=66 * PERIOD[0])
        self.refused(params, "not measured")


# CI/CS a half from charges; the stand-in's halves differ in both capacitors, so a ratio taken
# across the halves reads another value
class Ratio(File):
    standin = "int_ratio.spice"
    figures = ("err_pct", "ratio_p", "ratio_n", "ci_pf", "cs_pf")

    def halves(self, error_p, error_n, crossed_integrating=0, crossed_sampling=0):
        cs_p, cs_n = self.cs, 1.1 * self.cs
        return dict(sampling_cap_p=cs_p, sampling_cap_n=cs_n,
                    integrating_cap_p=cs_p * self.nominal * (1 + error_p),
                    integrating_cap_n=cs_n * self.nominal * (1 + error_n),
                    crossed_integrating=crossed_integrating, crossed_sampling=crossed_sampling)

    @staticmethod
    def effective_integrating(params, half):
        return params["integrating_cap_" + half]

    def assert_ratio(self, params, error_pct):
        run = self.measured(params)
        ci_p, ci_n = self.effective_integrating(params, "p"), self.effective_integrating(params, "n")
        ratio_p = ci_p / params["sampling_cap_p"]
        ratio_n = ci_n / params["sampling_cap_n"]
        self.assertAlmostEqual(run.figures["ratio_p"] / ratio_p, 1, delta=1e-4)
        self.assertAlmostEqual(run.figures["ratio_n"] / ratio_n, 1, delta=1e-4)
        self.assertAlmostEqual(run.figures["err_pct"], error_pct, delta=0.01)
        cs = (params["sampling_cap_p"] + params["sampling_cap_n"]) / 2
        self.assertAlmostEqual(run.figures["ci_pf"] / (1e12 * (ci_p + ci_n) / 2), 1, delta=1e-4)
        self.assertAlmostEqual(run.figures["cs_pf"] / (1e12 * cs), 1, delta=1e-4)
        return run

    def test_worse_on_p(self):
        self.assert_ratio(self.halves(0.012, -0.005), 1.2)

    def test_worse_on_n(self):
        self.assert_ratio(self.halves(0.005, -0.012), 1.2)

    def test_both_low(self):
        self.assert_ratio(self.halves(-0.004, -0.009), 0.9)

    def test_exact(self):
        self.assert_ratio(self.halves(0.0, 0.0), 0.0)

    # CI on the other half's output, or CS on the other half's DAC level: the charges change sign
    def test_integrating_crossed(self):
        self.refused(self.halves(0.0, 0.0, crossed_integrating=1), "wrong sign")

    def test_sampling_crossed(self):
        self.refused(self.halves(0.0, 0.0, crossed_sampling=1), "wrong sign")

    def test_integrating_missing(self):
        params = self.halves(0.0, 0.0)
        params.update(integrating_cap_n="1f")
        self.refused(params, "far from the capacitors")

    # the CS step and its window fall after the run's end
    def test_run_cut_short(self):
        params = self.halves(0.0, 0.0)
        params.update(t2="450n")
        self.refused(params, "not measured")


# the PMOS gates held at the level above the summing nodes: each gate's drain capacitance adds to
# CI_eff whole (25 fF, 0.5 %), where a floating gate would pass it through the level shift's divider,
# 1 pF against 2.5 pF, so the ratio would read 0.3 % lower
class Int1Ratio(Ratio, unittest.TestCase):
    deck = "benches/int1_ratio.sp"
    standin = "int_ratio_level.spice"
    target = "cells/bd_int1.spice"
    figures = Ratio.figures + ("cgd_ff", "vctl_v")
    cs = 1e-12
    nominal = 5
    gate_drain = 25e-15

    def halves(self, error_p, error_n, crossed_integrating=0, crossed_sampling=0, crossed_gate=0):
        params = super().halves(error_p - self.gate_drain / (self.cs * self.nominal),
                                error_n - self.gate_drain / (1.1 * self.cs * self.nominal),
                                crossed_integrating, crossed_sampling)
        params.update(level_cap_p=1e-12, level_cap_n=1e-12, battery_cap_p=0.5e-12, battery_cap_n=0.5e-12,
                      gate_cap=1e-12, gate_drain_cap=self.gate_drain, crossed_gate=crossed_gate,
                      crossed_level=0)
        return params

    @staticmethod
    def effective_integrating(params, half):
        return params["integrating_cap_" + half] + params["gate_drain_cap"]

    def test_gate_drain_charge(self):
        run = self.assert_ratio(self.halves(0.0, 0.0), 0.0)
        self.assertAlmostEqual(run.figures["cgd_ff"], 25.0, delta=0.01)
        self.assertAlmostEqual(run.figures["vctl_v"], 0.7, delta=0.002)

    def test_gate_drain_crossed(self):
        self.refused(self.halves(0.0, 0.0, crossed_gate=1), "no drain-gate charge")

    def test_no_gate_nodes(self):
        self.refused(Ratio.halves(self, 0.0, 0.0), "no drain-gate charge", standin="int_ratio.spice")


class Int2Ratio(Ratio, unittest.TestCase):
    deck = "model/decks/int2_ratio.sp"
    target = "cells/bd_int2.spice"
    cell = "bd_int2"
    cs = 0.2e-12
    nominal = 2.5


# the model's battery deck: each half's level shift, battery and gate capacitance from charges at a
# step of the held gate in phi2 and in phi1; halves of unequal sizes, so a mean taken from one half
# or a capacitance counted twice reads another value
class Int1Battery(File, unittest.TestCase):
    deck = "model/decks/int1_battery.sp"
    standin = "int_ratio_level.spice"
    target = "cells/bd_int1.spice"
    figures = ("cls_pf", "cb_pf", "cgs_pf")

    def block(self, level_p, level_n, battery_p, battery_n, gate, crossed_level=0):
        return dict(sampling_cap_p=1e-12, sampling_cap_n=1e-12, integrating_cap_p=5e-12,
                    integrating_cap_n=5e-12, crossed_integrating=0, crossed_sampling=0,
                    level_cap_p=level_p, level_cap_n=level_n, battery_cap_p=battery_p,
                    battery_cap_n=battery_n, gate_cap=gate, gate_drain_cap=25e-15, crossed_gate=0,
                    crossed_level=crossed_level)

    # the gate's capacitance is gate_cap and its drain capacitance to the held output
    def assert_battery(self, params):
        run = self.measured(params)
        level = (params["level_cap_p"] + params["level_cap_n"]) / 2
        battery = (params["battery_cap_p"] + params["battery_cap_n"]) / 2
        gate = params["gate_cap"] + params["gate_drain_cap"]
        self.assertAlmostEqual(run.figures["cls_pf"] / (1e12 * level), 1, delta=1e-4)
        self.assertAlmostEqual(run.figures["cb_pf"] / (1e12 * battery), 1, delta=1e-4)
        self.assertAlmostEqual(run.figures["cgs_pf"] / (1e12 * gate), 1, delta=1e-4)

    def test_case_a(self):
        self.assert_battery(self.block(1e-12, 1.2e-12, 0.5e-12, 0.4e-12, 0.8e-12))

    def test_case_b(self):
        self.assert_battery(self.block(0.6e-12, 0.5e-12, 0.3e-12, 0.45e-12, 2e-12))

    def test_level_shift_crossed(self):
        self.refused(self.block(1e-12, 1e-12, 0.5e-12, 0.5e-12, 0.8e-12, crossed_level=1), "wrong sign")

    def test_no_gate_nodes(self):
        params = self.block(1e-12, 1e-12, 0.5e-12, 0.5e-12, 0.8e-12)
        self.refused(params, "no gp in the cell", standin="int_ratio.spice")

    # the phi1 step and its window fall after the run's end
    def test_run_cut_short(self):
        params = self.block(1e-12, 1e-12, 0.5e-12, 0.5e-12, 0.8e-12)
        params.update(t3="520n")
        self.refused(params, "not measured")


# every line crosses vdd/2 its own delay after clk does; gaps, bottom-plate delays and skews are
# differences of those delays (ns)
class Clock(Deck, unittest.TestCase):
    bench = "clk"
    standin = "clkgen_delays.spice"
    target = "cells/bd_clkgen.spice"
    cell = "bd_clkgen"
    figures = ("gap_min_ns", "dly_min_ns", "dly_max_ns", "skew_max_ns", "power_uw")

    # p1 -> p2 gap 2.1 ns (clk's fall), p2 -> p1 gap 3.05 ns; least delay p1db - p1b, most p1d - p1,
    # most skew p2d against p2db at clk's rise
    case_a = dict(p2_off=1.0, p2b_off=1.15, p2d_off=1.6, p2db_off=1.95,
                  p1_on=5.0, p1b_on=5.2, p1d_on=5.1, p1db_on=5.3,
                  p1_off=1.0, p1b_off=1.1, p1d_off=1.9, p1db_off=1.65,
                  p2_on=4.2, p2b_on=4.0, p2d_on=4.3, p2db_on=4.1)

    # p2 -> p1 gap 2.25 ns, p1 -> p2 gap 3.15 ns; least delay p2db - p2b, most p2d - p2, most skew
    # p1 against p1b at clk's rise
    case_b = dict(p2_off=1.0, p2b_off=1.1, p2d_off=1.95, p2db_off=1.6,
                  p1_on=4.3, p1b_on=4.75, p1d_on=4.2, p1db_on=4.4,
                  p1_off=1.0, p1b_off=1.2, p1d_off=1.7, p1db_off=1.85,
                  p2_on=5.0, p2b_on=5.1, p2d_on=5.2, p2db_on=5.3)

    def lines(self, delays_ns, power=4e-6, mode=0):
        params = {name: "%gn" % value for name, value in delays_ns.items()}
        params.update(supply_power=power, mode=mode)
        return params

    def assert_clock(self, run, gap, dly_min, dly_max, skew, power_uw):
        self.assertAlmostEqual(run.figures["gap_min_ns"], gap, delta=0.01)
        self.assertAlmostEqual(run.figures["dly_min_ns"], dly_min, delta=0.01)
        self.assertAlmostEqual(run.figures["dly_max_ns"], dly_max, delta=0.01)
        self.assertAlmostEqual(run.figures["skew_max_ns"], skew, delta=0.01)
        self.assertAlmostEqual(run.figures["power_uw"], power_uw, delta=0.01 * power_uw)

    def test_p1_to_p2_gap_smaller(self):
        self.assert_clock(self.measured(self.lines(self.case_a)), 2.1, 0.55, 0.9, 0.35, 4.0)

    def test_p2_to_p1_gap_smaller(self):
        self.assert_clock(self.measured(self.lines(self.case_b, power=9e-6)), 2.25, 0.5, 0.95, 0.45, 9.0)

    def test_mode_b(self):
        self.assert_clock(self.measured(self.lines(self.case_a, mode=1)), 2.1, 0.55, 0.9, 0.35, 4.0)

    # p1 on before p2 off: a negative gap is printed as measured
    def test_overlap(self):
        self.assert_clock(self.measured(self.lines(dict(self.case_a, p1_on=1.5))), -0.45, 0.55, 0.9, 3.7, 4.0)

    # a line that never switches has no crossing to measure
    def test_line_stuck(self):
        self.refused(self.lines(dict(self.case_a, p1d_on=1e9)), "not measured")

    def test_no_supply_current(self):
        self.refused(self.lines(self.case_a, power=0), "supply current")


# decisions at clk's rise k T + T/2 for k = 1 to 24: the stand-in reads clk at the end of its 1 ns
# edge, and q - qb crosses zero after the bridge and the flip-flop (0.2 ns), the line's own delay and
# half its 0.2 ns ramp; the deck counts from the edge's middle, so tdec_ns = delay + 0.8 ns
class Comparator(Deck, unittest.TestCase):
    bench = "cmp"
    standin = "cmp_latch.spice"
    target = "cells/bd_cmp.spice"
    cell = "bd_cmp"
    figures = ("err_count", "tdec_ns", "power_uw")

    def latch(self, rise_ns, fall_ns, offset=0.0, power=0.5e-6, mode=0):
        return dict(q_rise="%gn" % rise_ns, q_fall="%gn" % fall_ns, qb_rise="%gn" % fall_ns,
                    qb_fall="%gn" % rise_ns, input_offset=offset, supply_power=power, clk_threshold=1.79,
                    mode=mode)

    def assert_decisions(self, run, errors, slowest_ns, power_uw=0.5):
        self.assertEqual(run.figures["err_count"], errors)
        self.assertAlmostEqual(run.figures["tdec_ns"], slowest_ns + 0.8, delta=0.02)
        self.assertAlmostEqual(run.figures["power_uw"], power_uw, delta=0.01 * power_uw)

    def test_rise_slower(self):
        self.assert_decisions(self.measured(self.latch(6, 3)), 0, 6)

    def test_fall_slower(self):
        self.assert_decisions(self.measured(self.latch(3, 7, power=0.2e-6)), 0, 7, 0.2)

    # Mode B's steps of up to T/400 (9.8 ns) read the stand-in's straight 0.2 ns edges to 0.2 ns
    def test_mode_b(self):
        run = self.measured(self.latch(6, 3, mode=1))
        self.assertEqual(run.figures["err_count"], 0)
        self.assertAlmostEqual(run.figures["tdec_ns"], 6.8, delta=0.2)

    # 2 mV of offset against +1 mV decides each of the 9 +1 mV decisions low; against -1 mV, each
    # of the 6 -1 mV decisions high
    def test_offset_negative(self):
        run = self.measured(self.latch(6, 3, offset=-2e-3))
        self.assertEqual(run.figures["err_count"], 9)

    def test_offset_positive(self):
        run = self.measured(self.latch(6, 3, offset=2e-3))
        self.assertEqual(run.figures["err_count"], 6)

    # q settles 45 ns after clk, past the 40 ns read: each of the 18 decisions that reverse q is late
    def test_late_decision(self):
        run = self.measured(self.latch(45, 45))
        self.assertEqual(run.figures["err_count"], 18)

    def test_outputs_missing(self):
        self.refused(self.latch(6, 3), "not measured", standin="cmp_open.spice")

    def test_no_supply_current(self):
        self.refused(self.latch(6, 3, power=0), "supply current")


# bd_cmp's stand-in drives y and yb, reading clk at vdd/2 (the deck times no decision); the deck's own
# switches are kit-free stand-ins of 1 mS per um, so CS1's pair of 12 um has 83 Ohm and CS2's of
# 2.52 um 397 Ohm
class Dac(File, unittest.TestCase):
    deck = "benches/dac.sp"
    standin = ["dac_mux.spice", "cmp_latch.spice"]
    target = "cells/bd_dac.spice"
    cell = "bd_dac"
    figures = ("short_ua", "overlap_ns", "qref_fc", "settle_ns")

    def block(self, **change):
        params = dict(mux_resistance_1=1000, mux_resistance_2=5000, short_high=1e12, short_low=1e12,
                      extra_cap_p="1a", extra_cap_n="1a", switch_siemens=1e-3, input_offset=0,
                      q_rise="3n", q_fall="3n", qb_rise="3n", qb_fall="3n", supply_power=1e-7,
                      clk_threshold=0.9)
        params.update(change)
        return params

    # one pole: the plate shares charge with the output's wire capacitance as the switch closes
    # (p2d at vdd/2 0.5 ns into phi2), then settles through the mux, 20 Ohm and the switch
    @staticmethod
    def settle_ns(mux, switch, plate, wire):
        tau = (mux + 20 + switch) * (plate + wire)
        return 0.5 + 1e9 * tau * math.log(0.8 * plate / (plate + wire) / 1e-4)

    def test_passing_state_high(self):
        run = self.measured(self.block(short_high=20000, short_low=80000))
        self.assertAlmostEqual(run.figures["short_ua"], 0.8e6 / 20040, delta=0.01)

    def test_passing_state_low(self):
        run = self.measured(self.block(short_high=80000, short_low=20000))
        self.assertAlmostEqual(run.figures["short_ua"], 0.8e6 / 20040, delta=0.01)

    # yb falls 2 ns after y rises and y falls 1 ns after yb rises, then 1 ns and 2 ns
    def test_overlap_as_y_rises(self):
        run = self.measured(self.block(q_rise="3n", qb_fall="5n", q_fall="4n", qb_rise="3n"))
        self.assertAlmostEqual(run.figures["overlap_ns"], 2.0, delta=0.05)

    def test_overlap_as_y_falls(self):
        run = self.measured(self.block(q_rise="3n", qb_fall="4n", q_fall="5n", qb_rise="3n"))
        self.assertAlmostEqual(run.figures["overlap_ns"], 2.0, delta=0.05)

    def test_no_overlap(self):
        run = self.measured(self.block())
        self.assertAlmostEqual(run.figures["overlap_ns"], 0.0, delta=0.05)
        self.assertAlmostEqual(run.figures["qref_fc"], 0.0, delta=0.3)

    # 30 fF more on d1p (charged from vrefp as y rises) or on d1n (as y falls): 24 fC
    def test_reference_charge_d1p(self):
        run = self.measured(self.block(extra_cap_p="30f", extra_cap_n="10f"))
        self.assertAlmostEqual(run.figures["qref_fc"], 24.0, delta=0.3)

    def test_reference_charge_d1n(self):
        run = self.measured(self.block(extra_cap_p="10f", extra_cap_n="30f"))
        self.assertAlmostEqual(run.figures["qref_fc"], 24.0, delta=0.3)

    def test_settle_cs1_slower(self):
        run = self.measured(self.block(mux_resistance_1=2000, mux_resistance_2=5000))
        expected = self.settle_ns(2000, 1 / 12e-3, 1e-12, 30e-15)
        self.assertGreater(expected, 1.5 * self.settle_ns(5000, 1 / 2.52e-3, 0.2e-12, 20e-15))
        self.assertAlmostEqual(run.figures["settle_ns"] / expected, 1, delta=0.03)

    def test_settle_cs2_slower(self):
        run = self.measured(self.block(mux_resistance_1=1000, mux_resistance_2=15000))
        expected = self.settle_ns(15000, 1 / 2.52e-3, 0.2e-12, 20e-15)
        self.assertGreater(expected, 1.5 * self.settle_ns(1000, 1 / 12e-3, 1e-12, 30e-15))
        self.assertAlmostEqual(run.figures["settle_ns"] / expected, 1, delta=0.03)

    def test_output_stuck(self):
        self.refused(self.block(mux_resistance_2=1e12), "did not change")

    # the comparator decides 1 in every cycle: y stays high
    def test_comparator_stuck(self):
        self.refused(self.block(input_offset=1), "did not change")


if __name__ == "__main__":
    unittest.main()
