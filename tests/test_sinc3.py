import unittest
from math import comb

import numpy as np

from model.sinc3 import sinc3

FULL_SCALE = 2 ** 24
CASES = ((0, 128, 8), (1, 256, 1))


def lone_one(length, position):
    bits = np.zeros(length, dtype=int)
    bits[position] = 1
    return bits


class FullScale(unittest.TestCase):

    def test_all_ones(self):
        for mode, ratio, _ in CASES:
            words = sinc3(np.ones(8 * ratio), mode)
            self.assertEqual(len(words), 8)
            self.assertTrue(np.all(words[3:] == FULL_SCALE), (mode, words))

    def test_all_zeros(self):
        for mode, ratio, _ in CASES:
            words = sinc3(np.zeros(8 * ratio), mode)
            self.assertTrue(np.all(words[3:] == -FULL_SCALE), (mode, words))

    def test_same_words_from_either_convention(self):
        rng = np.random.default_rng(5)
        bits = rng.integers(0, 2, 4 * 256)
        for mode, _, _ in CASES:
            np.testing.assert_array_equal(sinc3(bits, mode), sinc3(2 * bits - 1, mode))
            np.testing.assert_array_equal(sinc3(bits, mode), sinc3(bits.astype(bool), mode))


class Alignment(unittest.TestCase):
    # word m weighs the bit of edge n (index n - 1) by h[m R - 4 - n]; h[t] = C(t + 2, 2) for t < R

    def test_first_word_from_reset(self):
        # the reset -1 takes h[R - 4] = C(R - 2, 2), bits 0 to R - 5 the rest
        for mode, ratio, gain in CASES:
            first = sinc3(np.ones(ratio), mode)
            self.assertEqual(len(first), 1)
            self.assertEqual(first[0], gain * (comb(ratio - 2, 3) - comb(ratio - 2, 2)), mode)
            first = sinc3(np.zeros(ratio), mode)
            self.assertEqual(first[0], -gain * comb(ratio - 1, 3), mode)

    def test_lone_one_near_the_window_start(self):
        # index 5 R - 6 is edge 5 R - 5: weight h[1] = 3 in word 5, h[R + 1] in word 6
        for mode, ratio, gain in CASES:
            words = sinc3(lone_one(9 * ratio, 5 * ratio - 6), mode)
            self.assertEqual(words[3], -FULL_SCALE, mode)
            self.assertEqual(words[4], -FULL_SCALE + 2 * 3 * gain, mode)
            self.assertEqual(words[5], -FULL_SCALE + 2 * (comb(ratio + 3, 2) - 9) * gain, mode)

    def test_lone_one_near_the_window_end(self):
        # the same bit in word 7 takes h[2 R + 1] = h[R - 4] = C(R - 2, 2), and none in word 8
        for mode, ratio, gain in CASES:
            words = sinc3(lone_one(9 * ratio, 5 * ratio - 6), mode)
            self.assertEqual(words[6], -FULL_SCALE + 2 * comb(ratio - 2, 2) * gain, mode)
            self.assertEqual(words[7], -FULL_SCALE, mode)

    def test_whole_words_only(self):
        for mode, ratio, _ in CASES:
            self.assertEqual(len(sinc3(np.ones(3 * ratio - 1), mode)), 2)
            self.assertEqual(len(sinc3(np.ones(3 * ratio), mode)), 3)
            self.assertEqual(len(sinc3(np.ones(ratio - 1), mode)), 0)


class Garbled(unittest.TestCase):

    def test_values_other_than_bits(self):
        for bits in ([0, 1, 2], [1, 0.5, 0], [-1, 0, 1], [1, np.nan], ["0", "1"]):
            with self.subTest(bits=bits), self.assertRaises(ValueError):
                sinc3(np.array(bits * 200), 0)

    def test_runs_side_by_side(self):
        with self.assertRaises(ValueError):
            sinc3(np.ones((2, 512)), 1)

    def test_unknown_mode(self):
        with self.assertRaises(ValueError):
            sinc3(np.ones(512), 2)


if __name__ == "__main__":
    unittest.main()
