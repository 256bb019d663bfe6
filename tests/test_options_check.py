# ------------------------------------------------------------------------------
# test_options_check.py    reference header and phase-end comparison
# ------------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

from rowan_tally import options_check

HEADER = "* run at tt\n.lib models mos_tt\n.option seed=1 method=trap reltol=1e-3 klu cshunt=1e-15\n.temp 27\n"


class ReferenceHeader(unittest.TestCase):

    def test_options_replaced_seed_kept(self):
        text = options_check.reference_header(HEADER)
        self.assertIn(".option seed=1 cshunt=1e-15 method=gear reltol=1e-4 xtrtol=7\n", text)
        self.assertNotIn("klu", text)
        self.assertNotIn("trap", text)
        self.assertIn(".temp 27", text)

    def test_header_without_one_option_line(self):
        with self.assertRaises(ValueError):
            options_check.reference_header("* run\n.temp 27\n")
        with self.assertRaises(ValueError):
            options_check.reference_header(HEADER + ".option gmin=1e-12\n")


class PhaseEnds(unittest.TestCase):

    def write(self, folder, offset):
        # CLK rises at 1 ns and falls at 11 ns of a 20 ns period; w ramps, y is flat
        rows = []
        for n in range(401):
            t = n * 0.1e-9
            clock = 1.2 if (t % 20e-9) >= 1e-9 and (t % 20e-9) < 11e-9 else 0.0
            w = 0.6 + 1e3 * t
            rows.append((t, clock, w + offset, 0.6, 0.6 + 0.01, 0.6))
        with open(folder / "waves.txt", "w") as handle:
            handle.write(" time v(clk) " + " ".join(options_check.PROBES) + "\n")
            for row in rows:
                handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")

    def test_difference_found_in_both_orders(self):
        first, second = Path(tempfile.mkdtemp()), Path(tempfile.mkdtemp())
        self.write(first, 0.0)
        self.write(second, 30e-6)
        a = options_check.phase_ends(first, 1.2)
        b = options_check.phase_ends(second, 1.2)
        self.assertEqual(len(a[0]), 4)
        self.assertAlmostEqual(options_check.largest_difference(a[0], b[0]), 30e-6, places=9)
        self.assertAlmostEqual(options_check.largest_difference(b[0], a[0]), 30e-6, places=9)
        self.assertAlmostEqual(a[1][0], 0.01, places=9)

    def test_unpaired_records(self):
        with self.assertRaises(ValueError):
            options_check.largest_difference([1.0, 2.0], [1.0])
        with self.assertRaises(ValueError):
            options_check.largest_difference([], [])


if __name__ == "__main__":
    unittest.main()
