# ------------------------------------------------------------------------------
# test_levels.py    reading a whole-converter run
# ------------------------------------------------------------------------------
import tempfile
import unittest
from pathlib import Path

from rowan_tally import frame, levels, loop, word

VDDD = 1.2


def synthetic_run(folder, inputs, dout_slip=0, power="power_w = 0.0014"):
    """A wrdata record of clean logic levels for frames of the ideal loop."""
    period = levels.PERIOD
    edges = levels.RESET_CYCLES + len(inputs) * frame.FRAME + 2
    counts = [5] * edges
    reset = [n <= levels.RESET_CYCLES for n in range(edges)]
    words = {}
    for number, u in enumerate(inputs):
        conversion = loop.convert(u)
        start = levels.RESET_CYCLES + number * frame.FRAME
        reset[start] = True
        for i, m in enumerate(conversion.counts, start=1):
            counts[start + i + 1] = m
        counts[start + 23] = conversion.first
        counts[start + 24] = conversion.second if conversion.second is not None else 2
        words[start + 24] = conversion

    names = ["v(clk)", "v(rst)", "v(valid)", "v(ovr)"] + [f"v(t{k})" for k in range(1, 8)] \
        + [f"v(dout{k})" for k in range(14)]
    rows = []
    for n in range(edges):
        edge = (n + 0.5) * period
        conversion = words.get(n)
        code = word.dout_from_k(conversion.k) + dout_slip if conversion else 0
        for offset, clock, cycle in ((-0.4e-9, 0, False), (0.1e-9, 1, False),
                                     (0.3 * period, 1, True), (0.7 * period, 0, True)):
            shown = counts[n + 1] if offset > 0.5 * period and n + 1 < edges else counts[n]
            level = [VDDD if k < shown else 0.0 for k in range(7)]
            outputs = [VDDD * (reset[n] and cycle), VDDD * bool(conversion and cycle),
                       VDDD * bool(conversion and cycle and conversion.ovr)]
            bits = [VDDD * bool(cycle and (code >> k) & 1) for k in range(14)]
            rows.append([edge + offset, VDDD * clock] + outputs + level + bits)

    rows.insert(0, [0.0] + rows[0][1:])
    with open(folder / "waves.txt", "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "ngspice.log").write_text(f"some line\n{power}\n" if power else "some line\n")


class ReadRun(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.inputs = [-0.72, 0.8 * 0.885544]

    def test_codes_and_power(self):
        synthetic_run(self.folder, self.inputs)
        results, power = levels.read_run(self.folder, VDDD)
        self.assertEqual(len(results), 2)
        for u, (recorded, code, _) in zip(self.inputs, results):
            self.assertEqual(recorded.k, loop.convert(u).k)
            self.assertEqual(code, word.dout_from_k(loop.convert(u).k))
        self.assertEqual(results[1][0].first, 7)
        self.assertAlmostEqual(power, 0.0014)

    def test_dout_disagreeing_with_decisions(self):
        synthetic_run(self.folder, self.inputs, dout_slip=1)
        with self.assertRaises(ValueError):
            levels.read_run(self.folder, VDDD)

    def test_missing_power(self):
        synthetic_run(self.folder, self.inputs, power=None)
        with self.assertRaises(ValueError):
            levels.read_run(self.folder, VDDD)

    def test_missing_frame(self):
        synthetic_run(self.folder, self.inputs[:1])
        with self.assertRaises(ValueError):
            levels.read_run(self.folder, VDDD)


class Levels(unittest.TestCase):

    def test_levels_use_both_second_decisions(self):
        chosen = levels.bench_levels()
        self.assertEqual(len(chosen), 8)
        firsts = sorted(loop.convert(u).first for u in chosen)
        self.assertIn(0, firsts)
        self.assertIn(7, firsts)
        self.assertAlmostEqual(max(chosen), -min(chosen), delta=1e-3)
        self.assertLess(max(chosen), 0.9 * loop.FULL_SCALE + 0.001)

    def test_outer_levels_clear_of_thresholds(self):
        for sign in (-1, 1):
            u = levels.outer_residue_bin(sign)
            self.assertGreater(sign * loop.convert(u).residue, 0.8 * loop.DELTA)
            self.assertGreater(levels.decision_margin(u), 0.04 * loop.DELTA)

    def test_decision_margin(self):
        # u = 0: y starts on the middle threshold (j = 0) and stays within it
        self.assertAlmostEqual(levels.decision_margin(0.0), 0.0, places=12)
        self.assertGreater(levels.decision_margin(0.5 * loop.DELTA), 0.0)

    def test_retry_deck_lowers_step(self):
        deck = "* title\n.tran 1n 2.19e-06 0 1n uic\n.end\n"
        self.assertIn(".tran 1n 2.19e-06 0 0.9n uic", levels.retry_deck(deck))

    def test_retry_deck_needs_one_tran(self):
        with self.assertRaises(ValueError):
            levels.retry_deck("* title\n.end\n")
        with self.assertRaises(ValueError):
            levels.retry_deck("* title\n.tran 1n 2u\n.end\n")

    def test_pairs_far_apart(self):
        for first, second in levels.pairs(levels.bench_levels()):
            self.assertGreater(abs(second - first), 0.5 * loop.FULL_SCALE)


class Overload(unittest.TestCase):

    def test_figures(self):
        from rowan_tally import overload
        frames = [(None, 1055, False), (None, 8191, True), (None, 1057, False)]
        result = overload.figures(frames)
        self.assertEqual(result["overload_ovr"], 1)
        self.assertEqual(result["mid_ovr"], 0)
        self.assertEqual(result["recovery_lsb"], 2)
        self.assertEqual(overload.figures(list(reversed(frames)))["recovery_lsb"], 2)

    def test_missing_frame(self):
        from rowan_tally import overload
        with self.assertRaises(ValueError):
            overload.figures([(None, 1, False), (None, 2, True)])


if __name__ == "__main__":
    unittest.main()
