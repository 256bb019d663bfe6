# ------------------------------------------------------------------------------
# test_waves.py    wrdata reading and edge sampling
# ------------------------------------------------------------------------------
import os
import unittest

from rowan_tally import waves

CASES = os.path.join(os.path.dirname(__file__), "cases")


class Waves(unittest.TestCase):

    def test_read_and_sample(self):
        columns = waves.read_wrdata(os.path.join(CASES, "wrdata_clock.txt"), ["v(clk)", "v(t1)"])
        time, clock = columns["time"], columns["v(clk)"]
        edges = waves.rising_edges(time, clock, 0.6)
        self.assertEqual(len(edges), 2)
        self.assertAlmostEqual(edges[0], 1.5e-9)
        self.assertAlmostEqual(edges[1], 5.25e-9)
        self.assertAlmostEqual(waves.value_at(time, columns["v(t1)"], 2.5e-9), 0.6)

    def test_falling_edge_is_not_rising(self):
        time = [0, 1, 2, 3]
        self.assertEqual(waves.rising_edges(time, [1.2, 0, 0, 0], 0.6), [])
        self.assertEqual(len(waves.rising_edges(time, [0, 0, 1.2, 1.2], 0.6)), 1)

    def test_missing_column(self):
        with self.assertRaises(ValueError):
            waves.read_wrdata(os.path.join(CASES, "wrdata_clock.txt"), ["v(t7)"])

    def test_garbled(self):
        with self.assertRaises(ValueError):
            waves.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["v(clk)"])

    def test_outside_record(self):
        with self.assertRaises(ValueError):
            waves.value_at([0, 1], [0, 1], 2)


if __name__ == "__main__":
    unittest.main()
