"""The decimator bench's own measurements (tb/decim.py): its reading of the simulator's lines, its
mismatch count, and the reset test's unknown count on a stand-in of known answer."""
import tempfile
import unittest
from pathlib import Path

from tb import decim

ROOT = Path(__file__).resolve().parent.parent
UNRESET = ROOT / "tests" / "cases" / "sinc3_word_unreset.sv"


class Words(unittest.TestCase):

    def test_signed_words(self):
        self.assertEqual(decim.signed("0" * 26), 0)
        self.assertEqual(decim.signed("1" * 26), -1)
        self.assertEqual(decim.signed("01" + "0" * 24), 2 ** 24)
        self.assertEqual(decim.signed("11" + "0" * 24), -(2 ** 24))
        self.assertIsNone(decim.signed("x" + "0" * 25))

    def test_garbled_word_fails(self):
        for word in ("0" * 25, "0" * 27, "2" + "0" * 25):
            with self.assertRaises(decim.BenchError, msg=word):
                decim.signed(word)

    def test_run_that_did_not_finish_fails(self):
        with self.assertRaises(decim.BenchError):
            decim.rtl_words("word 1 " + "0" * 26 + "\n", 10)
        with self.assertRaises(decim.BenchError):
            decim.rtl_words("word 1 " + "0" * 26 + "\ndone 9\n", 10)

    def test_unknown_valid_is_a_word_that_mismatches(self):
        words = decim.rtl_words("word x " + "0" * 26 + "\nword 1 " + "0" * 26 + "\ndone 4\n", 4)
        self.assertEqual(words, [None, 0])
        self.assertEqual(decim.mismatches([0, 0], words), 1)

    def test_missing_and_extra_words_count(self):
        self.assertEqual(decim.mismatches([1, 2, 3], [1, 2]), 1)
        self.assertEqual(decim.mismatches([1, 2], [1, 2, 3, 4]), 2)
        self.assertEqual(decim.mismatches([1, 2], [2, 1]), 2)
        self.assertEqual(decim.mismatches([5, -5], [5, -5]), 0)


class ResetLine(unittest.TestCase):

    def test_line_is_read(self):
        self.assertEqual(decim.reset_unknowns("reset unknowns 3 edges 10 pulses 2 before 5\n"), (3, 10, 2))

    def test_refusals(self):
        for output in ("", "reset unknowns 3 edges 10\n",
                       "reset unknowns 0 edges 10 pulses 2 before 0\n",    # known before reset
                       "reset unknowns 0 edges 10 pulses 0 before 5\n"):   # no word after reset
            with self.assertRaises(decim.BenchError, msg=output):
                decim.reset_unknowns(output)


class ResetStandIn(unittest.TestCase):
    """A stand-in whose word register reset does not clear: word is unknown on every edge from reset's
    fall up to the edge that loads the first word. That is 6 edges of reset, 2 (R - 1) edges while
    the count runs and the loading edge itself, sampled before the load: 261 edges in mode 0 and 517
    in mode 1, 26 bits each."""

    def test_unknowns_counted(self):
        with tempfile.TemporaryDirectory() as work:
            folder = Path(work)
            decim.compile_top("bd_sinc3_reset_tb", folder / "reset.vvp", folder, design=UNRESET)
            for mode, edges in ((0, 261), (1, 517)):
                output = decim.run(["vvp", "-n", str(folder / "reset.vvp"), f"+mode={mode}"],
                                   folder / "reset.log")
                unknowns, _, pulses = decim.reset_unknowns(output)
                self.assertEqual(unknowns, 26 * edges, mode)
                self.assertGreater(pulses, 0)


if __name__ == "__main__":
    unittest.main()
