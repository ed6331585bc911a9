import re
import unittest

import numpy

from model import blocks, match
from model.integrator import Integrator
from model.loop import replay_first
from tests import compose

DECK = "model/decks/mod_sine.sp"
TARGET = "top/bd_mod.spice"
PERIOD = {0: 390.625e-9, 1: 3.90625e-6}


def count_start():
    """The deck's first counted cycle, from its own tcnt0."""
    with open(compose.ROOT + "/" + DECK) as handle:
        found = re.findall(r"^\.param tcnt0 = \{(\d+)\*tper\}", handle.read(), re.M)
    if len(found) != 1:
        raise ValueError("mod_sine: no single '.param tcnt0 = {N*tper}' line")
    return int(found[0])


def decision(cycle):
    return 1 if cycle % 3 == 0 or cycle % 5 == 1 else 0


# the stand-in's answer for cycles -1 to 255 (tests/cases/mod_record.spice): the input as phi1
# ended (the deck's own sine, 1 ns into phi2), the decision made at the clk rise of the cycle
# before, x1 20 mV (mod(n, 7) - 3) at phi2's end; full scale 0.8 V differential
def expected(mode):
    start = count_start()
    cycles = numpy.arange(-1, match.CYCLES)
    u = 0.5 * numpy.sin(2 * numpy.pi * (cycles + 1e-9 / PERIOD[mode]) / match.CYCLES)
    y = numpy.array([2.0 * decision(start + k - 1) - 1.0 for k in cycles])
    x1 = numpy.array([0.02 * ((start + k) % 7 - 3) for k in cycles]) / 0.8
    return u, y, x1


class Record(unittest.TestCase):

    # the stand-in's p1 rises 0.1 to 0.9 ns after clock_delay; 5 ns is mid-window
    def run_deck(self, mode=0, standin="mod_record.spice", edit=None, clock_delay=5e-9):
        params = {"period": PERIOD[mode], "mode": mode, "clock_delay": clock_delay}
        return compose.run_file(DECK, standin, TARGET, params, edit=edit)

    def read(self, run):
        self.assertEqual(run.returncode, 0, run.tail())
        return match.transistor_record(run.log)

    def assert_known(self, record, mode=0):
        u, y, x1 = record
        want_u, want_y, want_x1 = expected(mode)
        # one cycle of the sine moves u by up to 0.012; the deck reads it to about 1e-6
        numpy.testing.assert_allclose(u, want_u, rtol=0, atol=1e-4)
        numpy.testing.assert_array_equal(y, want_y)
        numpy.testing.assert_allclose(x1, want_x1, rtol=0, atol=1e-5)

    def test_mode_a(self):
        self.assert_known(self.read(self.run_deck()))

    def test_mode_b(self):
        self.assert_known(self.read(self.run_deck(mode=1)), mode=1)

    def test_answer_has_no_slack(self):
        # the known answer itself tells a one-cycle slip either way, a sign and a swapped bit
        u, y, x1 = expected(0)
        for shift in (1, -1):
            for which in range(3):
                record = [u, y, x1]
                record[which] = numpy.roll(record[which], shift)
                with self.assertRaises(AssertionError):
                    self.assert_known(record)
        for which in range(3):
            record = [u, y, x1]
            record[which] = -record[which]
            with self.assertRaises(AssertionError):
                self.assert_known(record)

    def test_x1_at_phi1_end_fails(self):
        # x1 read at the other clock edge (phi1's end): the stand-in holds -0.15 V there
        def edit(deck):
            return deck.replace("let te = t0 + (k + 0.5)*tp - 3e-9", "let te = t0 + (k + 1)*tp - 3e-9")
        run = self.run_deck(edit=edit)
        self.assertIn("(k + 1)*tp - 3e-9", run.deck)
        with self.assertRaises(AssertionError):
            self.assert_known(self.read(run))

    def test_decision_at_mid_phi1_fails(self):
        # the decision read after the next clk rise: one cycle late
        def edit(deck):
            return deck.replace("let tb = t0 + (k + 0.25)*tp", "let tb = t0 + (k + 0.75)*tp")
        run = self.run_deck(edit=edit)
        self.assertIn("(k + 0.75)*tp", run.deck)
        with self.assertRaises(AssertionError):
            self.assert_known(self.read(run))

    def test_x1_nets_missing(self):
        run = self.run_deck(standin="mod_record_renamed.spice")
        self.assertNotEqual(run.returncode, 0, run.tail())
        self.assertIn("Error: cycle -1: a measure failed", run.log)
        with self.assertRaises(blocks.BlockRunError):
            match.transistor_record(run.log)

    def test_missing_record_fails(self):
        log = self.run_deck().log
        lines = [line for line in log.splitlines() if not line.startswith("rec 100 ")]
        self.assertEqual(len(lines), len(log.splitlines()) - 1)
        with self.assertRaises(blocks.BlockRunError):
            match.transistor_record("\n".join(lines))

    def test_garbled_record_fails(self):
        log = self.run_deck().log
        garbled = re.sub(r"^rec 37 (\S+) (\S+) (\S+)$", r"rec 37 \1 \2 x\3", log, flags=re.M)
        self.assertNotEqual(garbled, log)
        with self.assertRaises(blocks.BlockRunError):
            match.transistor_record(garbled)

    def assert_refused(self, run, message):
        self.assertNotEqual(run.returncode, 0, run.tail())
        self.assertTrue(any(line.startswith("Error:") and message in line for line in run.log.splitlines()),
                        run.tail())
        self.assertEqual(run.lines("rec"), [], "a record printed where the run should have stopped")

    # the forced time points run from 3.4 to 7.2 ns after clk starts to rise
    def test_p1_inside_forced_window(self):
        self.assert_known(self.read(self.run_deck(clock_delay=6.2e-9)))

    def test_p1_rises_early(self):
        self.assert_refused(self.run_deck(clock_delay=3.2e-9), "forced time points")

    def test_p1_rises_late(self):
        self.assert_refused(self.run_deck(clock_delay=6.5e-9), "forced time points")


class Score(unittest.TestCase):

    # int1's table to +-1 full scale, gain 1000; u = 0.4 against y = -1 steps x1 by about 0.28:
    # x' (1 + 1.2e-3) = x (1 + 1e-3) + 0.28 reaches 0.839 in three cycles and 1.118 in the fourth
    def drifting(self):
        x = numpy.linspace(-1.0, 1.0, 41)
        stage = Integrator(0.2, x, -x / 1000)
        replayed = replay_first(numpy.full(8, 0.4), numpy.full(8, -1.0), stage, 0.0)
        expected = [0.0]
        for _ in range(3):
            expected.append((1.001 * expected[-1] + 0.28) / 1.0012)
        return stage, replayed, numpy.array(expected[1:])

    def figures(self, lines):
        return {name: float(value) for name, value in
                (compose.FIGURE.match(line).groups() for line in lines if compose.FIGURE.match(line))}

    def test_inside_table(self):
        transistor = numpy.concatenate([[0.0], numpy.linspace(-0.5, 0.5, 256)])
        figures = match.score(transistor[1:] + 0.02, transistor, 1.0)
        self.assertAlmostEqual(figures["err_pct"], 2.0, places=9)
        self.assertEqual(figures["replay_left_table"], 0)
        self.assertNotIn("replay_left_cycle", figures)
        self.assertEqual(self.figures(match.report(figures)), {"err_pct": 2.0, "replay_left_table": 0})

    def test_replay_leaves_table(self):
        stage, replayed, expected = self.drifting()
        numpy.testing.assert_allclose(replayed[:3], expected, rtol=0, atol=1e-12)
        self.assertTrue(numpy.all(numpy.isnan(replayed[3:])))
        # the transistor x1 0.05 under the replay while it lasts, inside the table throughout
        transistor = numpy.concatenate([[0.0], expected - 0.05, numpy.full(5, 0.5)])
        figures = match.score(replayed, transistor, stage.reach)
        self.assertEqual(figures["err_pct"], match.LEFT_TABLE_PCT)
        self.assertEqual(figures["replay_left_table"], 1)
        self.assertEqual(figures["replay_left_cycle"], 3)
        self.assertAlmostEqual(figures["err_before_left_pct"], 5.0 / (expected[2] - expected[0]), places=9)
        lines = match.report(figures)
        self.assertTrue(lines[0].startswith("note: the replay left int1's s(x) table at cycle 3"), lines)
        self.assertEqual(self.figures(lines)["err_pct"], 100.0)
        self.assertEqual(self.figures(lines)["replay_left_cycle"], 3)

    def test_transistor_outside_table_fails(self):
        transistor = numpy.linspace(-0.5, 0.5, 257)
        transistor[200] = 1.01
        with self.assertRaises(ValueError):
            match.score(transistor[1:], transistor, 1.0)
        stage, replayed, _ = self.drifting()
        with self.assertRaises(ValueError):
            match.score(replayed, numpy.full(9, 1.2), stage.reach)

    def test_garbled_input_fails(self):
        transistor = numpy.linspace(-0.5, 0.5, 257)
        with self.assertRaises(ValueError):
            match.score(transistor[1:], transistor[1:], 1.0)
        broken = transistor.copy()
        broken[50] = numpy.nan
        with self.assertRaises(ValueError):
            match.score(transistor[1:], broken, 1.0)
        returning = transistor[1:].copy()
        returning[100] = numpy.nan
        with self.assertRaises(ValueError):
            match.score(returning, transistor, 1.0)


if __name__ == "__main__":
    unittest.main()
