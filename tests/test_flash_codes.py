# ------------------------------------------------------------------------------
# test_flash_codes.py    flash code check
# ------------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

from rowan_tally import flash_codes, levels

VDDD = 1.2


def bits(count):
    return [True] * count + [False] * (7 - count)


class Check(unittest.TestCase):

    def test_right_codes(self):
        for mode in flash_codes.MODES:
            codes = [bits(flash_codes.expected(mode, y)) for y in flash_codes.stimulus(mode)]
            self.assertEqual(flash_codes.check(mode, codes), 0)

    def test_swapped_shift_direction(self):
        codes = [bits(flash_codes.expected("down", y)) for y in flash_codes.stimulus("up")]
        self.assertEqual(flash_codes.check("up", codes), 13)

    def test_unscaled_residue_thresholds(self):
        codes = [bits(flash_codes.expected("coarse", y)) for y in flash_codes.stimulus("residue")]
        self.assertGreater(flash_codes.check("residue", codes), 0)

    def test_bubble(self):
        codes = [bits(flash_codes.expected("coarse", y)) for y in flash_codes.stimulus("coarse")]
        codes[5] = [True, False, True, False, False, False, False]
        self.assertEqual(flash_codes.check("coarse", codes), 1)

    def test_thresholds(self):
        self.assertAlmostEqual(flash_codes.thresholds("up")[0], 0.8 / 56, places=9)
        self.assertAlmostEqual(flash_codes.thresholds("coarse")[6], 12 * 0.8 / 56, places=9)
        self.assertAlmostEqual(flash_codes.thresholds("down")[6], -0.8 / 56, places=9)


class Read(unittest.TestCase):

    def write(self, folder, counts, drop=None):
        period = levels.PERIOD
        names = ["v(clk)"] + [f"v(t{k})" for k in range(1, 8) if k != drop]
        rows = [[0.0, 0.0] + [0.0] * (len(names) - 1)]
        for n in range(len(counts) + 1):
            edge = (n + 0.5) * period
            shown = counts[n - 1] if n >= 1 else 0
            level = [VDDD * (k <= shown) for k in range(1, 8) if k != drop]
            rows.append([edge - 0.5e-9, 0.0] + level)
            rows.append([edge + 0.1e-9, VDDD] + level)
        with open(folder / "waves.txt", "w") as handle:
            handle.write(" time " + " ".join(names) + "\n")
            for row in rows:
                handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")

    def test_read_back(self):
        folder = Path(tempfile.mkdtemp())
        counts = [flash_codes.expected("up", y) for y in flash_codes.stimulus("up")]
        self.write(folder, counts)
        codes = flash_codes.read_codes(folder, "up", VDDD)
        self.assertEqual([sum(code) for code in codes], counts)
        self.assertEqual(flash_codes.check("up", codes), 0)

    def test_missing_bit(self):
        folder = Path(tempfile.mkdtemp())
        self.write(folder, [0] * 14, drop=4)
        with self.assertRaises(ValueError):
            flash_codes.read_codes(folder, "up", VDDD)

    def test_short_record(self):
        folder = Path(tempfile.mkdtemp())
        self.write(folder, [0] * 5)
        with self.assertRaises(ValueError):
            flash_codes.read_codes(folder, "up", VDDD)


if __name__ == "__main__":
    unittest.main()
