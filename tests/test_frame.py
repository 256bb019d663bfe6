# ------------------------------------------------------------------------------
# test_frame.py    recorded decisions to words
# ------------------------------------------------------------------------------
import unittest

from rowan_tally import frame, loop


class Frames(unittest.TestCase):

    def test_matches_ideal_loop(self):
        for u in [-0.72, -0.5, 0.01, 0.3, 0.8 * 0.86232]:
            conversion = loop.convert(u)
            second = conversion.second if conversion.second is not None else 3
            result = frame.word(conversion.counts, conversion.first, second)
            self.assertEqual(result.k, conversion.k)
            self.assertEqual(result.ovr, conversion.ovr)

    def test_residue_branches(self):
        counts = [3] * 20
        base = 4 * sum((21 - i) * 3 for i in range(1, 21))
        self.assertEqual(frame.word(counts, 5, 0).k, base + 5)
        self.assertEqual(frame.word(counts, 7, 2).k, base + 6)
        self.assertEqual(frame.word(counts, 0, 2).k, base - 2)
        self.assertTrue(frame.word(counts, 7, 7).ovr)
        self.assertTrue(frame.word(counts, 0, 0).ovr)
        self.assertFalse(frame.word(counts, 7, 6).ovr)

    def test_weights_by_position(self):
        early = [0] * 20
        late = [0] * 20
        early[0], late[19] = 1, 1
        self.assertEqual(frame.word(early, 3, 0).k - frame.word(late, 3, 0).k, 4 * (20 - 1))

    def test_alignment(self):
        conversion = loop.convert(0.25)
        edges = [9] * 3 + [0] + [0] + conversion.counts + [5, conversion.first, 3, 9]
        result = frame.frame_from_edges(edges, 3)
        self.assertEqual(result.k, conversion.k)

    def test_bad_records(self):
        with self.assertRaises(ValueError):
            frame.word([3] * 19, 3, 3)
        with self.assertRaises(ValueError):
            frame.word([3] * 19 + [8], 3, 3)
        with self.assertRaises(ValueError):
            frame.frame_from_edges([3] * 30, 10)


if __name__ == "__main__":
    unittest.main()
