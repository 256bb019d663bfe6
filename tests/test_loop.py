# ------------------------------------------------------------------------------
# test_loop.py    ideal loop against its closed form
# ------------------------------------------------------------------------------
import unittest

from rowan_tally import loop, word


class IdealLoop(unittest.TestCase):

    def test_residue_closed_form(self):
        for u in [-0.71, -0.3, 0.0, 0.05, 0.43, 0.7]:
            conversion = loop.convert(u)
            self.assertAlmostEqual(conversion.residue,
                                   loop.residue_closed_form(u, conversion.counts), places=12)

    def test_word_tracks_input(self):
        for u in [-0.7, -0.21, 0.0, 0.33, 0.7]:
            conversion = loop.convert(u)
            self.assertLess(abs(word.dout_from_k(conversion.k) - word.ideal_dout(u)), 3)

    def test_sign(self):
        self.assertGreater(loop.convert(0.4).k, loop.convert(-0.4).k)
        self.assertGreater(loop.convert(0.4).k, 2943 + 1400)

    def test_monotonic(self):
        ks = [loop.convert(-0.72 + 1.44 * n / 3000).k for n in range(3001)]
        self.assertEqual(ks, sorted(ks))

    def test_second_decision(self):
        conversion = loop.convert(0.8 * 0.86232)
        self.assertEqual(conversion.first, 7)
        self.assertGreater(conversion.residue, 0.8 * loop.DELTA)
        self.assertEqual(conversion.k - 4 * sum((21 - i) * m for i, m in
                                                enumerate(conversion.counts, start=1)),
                         4 + conversion.second)

    def test_bin_centre(self):
        centre = loop.bin_centre(0.2)
        low, high = loop.bin_edges(0.2)
        self.assertLess(low, centre)
        self.assertLess(centre, high)
        self.assertAlmostEqual(high - low, 0.8 / 2940, delta=0.8 / 2940 * 0.6)
        self.assertEqual(loop.convert(low + 1e-7).k, loop.convert(high - 1e-7).k)


if __name__ == "__main__":
    unittest.main()
