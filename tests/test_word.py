# ------------------------------------------------------------------------------
# test_word.py    word mapping, fit and worst-error picks
# ------------------------------------------------------------------------------
import unittest
from fractions import Fraction

from rowan_tally import word


class WordMapping(unittest.TestCase):

    def test_every_k(self):
        for k in range(word.K_MIN, word.K_MAX + 1):
            exact = Fraction(8192) * (k - Fraction(58870, 20)) / 2940
            expected = max(-8192, min(8191, int(exact + Fraction(1, 2)) if exact >= 0
                                      else -int(-exact + Fraction(1, 2))))
            self.assertNotEqual(exact - int(exact), Fraction(1, 2))
            self.assertEqual(word.dout_from_k(k), expected, k)

    def test_known_codes(self):
        self.assertEqual(word.dout_from_k(2944), 1)
        self.assertEqual(word.dout_from_k(2943), -1)
        self.assertEqual(word.dout_from_k(4413), 4095)
        self.assertEqual(word.dout_from_k(4414), 4097)
        self.assertEqual(word.dout_from_k(word.K_MAX), 8191)
        self.assertEqual(word.dout_from_k(word.K_MIN), -8192)

    def test_ideal_code(self):
        self.assertAlmostEqual(word.ideal_dout(0.4), 4096)
        self.assertAlmostEqual(word.ideal_dout(-0.8), -8192)


class Fit(unittest.TestCase):
    levels = [-0.72, -0.3, 0.1, 0.72]

    def test_errors_before_fit(self):
        codes = [round(word.ideal_dout(u)) for u in self.levels]
        codes[2] += 5
        errors = word.code_errors(self.levels, codes)
        self.assertAlmostEqual(errors[2], 5 + codes[2] - 5 - word.ideal_dout(0.1))
        self.assertGreater(errors[2], 4.5)

    def test_endpoint_removes_gain_and_offset(self):
        codes = [2 * word.ideal_dout(u) + 30 for u in self.levels]
        for error in word.endpoint_errors(self.levels, codes):
            self.assertAlmostEqual(error, 0, places=9)

    def test_endpoint_keeps_a_bump(self):
        codes = [1.5 * word.ideal_dout(u) - 7 for u in self.levels]
        codes[1] -= 3
        errors = word.endpoint_errors(self.levels, codes)
        self.assertAlmostEqual(errors[1], -3)
        self.assertAlmostEqual(errors[2], 0)

    def test_endpoint_in_any_order(self):
        codes = [word.ideal_dout(u) for u in self.levels]
        codes[2] += 2
        order = [3, 1, 0, 2]
        errors = word.endpoint_errors([self.levels[i] for i in order], [codes[i] for i in order])
        self.assertAlmostEqual(errors[3], 2)

    def test_worst_keeps_sign_in_both_orders(self):
        self.assertEqual(word.worst([1.0, -3.0, 2.5]), -3.0)
        self.assertEqual(word.worst([2.5, -3.0, 1.0]), -3.0)
        self.assertEqual(word.worst([-1.0, 3.0]), 3.0)
        self.assertEqual(word.worst([3.0, -1.0]), 3.0)

    def test_bad_inputs(self):
        with self.assertRaises(ValueError):
            word.endpoint_errors([0.1, 0.2], [1])
        with self.assertRaises(ValueError):
            word.endpoint_errors([0.1, 0.1], [1, 2])
        with self.assertRaises(ValueError):
            word.code_errors([], [])
        with self.assertRaises(ValueError):
            word.worst([])


if __name__ == "__main__":
    unittest.main()
