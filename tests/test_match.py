import re
import unittest

import numpy

from model import blocks, match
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


if __name__ == "__main__":
    unittest.main()
