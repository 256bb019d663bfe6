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

    def test_pairs_far_apart(self):
        for first, second in levels.pairs(levels.bench_levels()):
            self.assertGreater(abs(second - first), 0.5 * loop.FULL_SCALE)


class Figures(unittest.TestCase):
    """Figures from frames given as (Frame, DOUT, OVR), in run order."""

    def setUp(self):
        self.levels = levels.bench_levels()
        self.applied = [u for pair in levels.runs(self.levels) for u in pair]

    def frames(self, slip=None, ovr=None):
        results = []
        for number, u in enumerate(self.applied):
            conversion = loop.convert(u)
            recorded = frame.word(conversion.counts, conversion.first,
                                  conversion.second if conversion.second is not None else 2)
            code = word.dout_from_k(recorded.k) + (slip or {}).get(number, 0)
            results.append((recorded, code, (ovr or {}).get(number, recorded.ovr)))
        return results

    def test_ideal_frames(self):
        result = levels.figures(self.levels, self.frames())
        self.assertEqual(result["overload_ovr"], 1)
        self.assertEqual(result["mid_ovr"], 0)
        self.assertEqual(result["recovery_lsb"], 0)
        self.assertLess(result["inl_lsb"], 3)
        self.assertGreaterEqual(result["second_decisions"], 2)

    def test_recovery_either_way(self):
        after = len(self.applied) - 1
        for slip in (3, -3):
            result = levels.figures(self.levels, self.frames(slip={after: slip}))
            self.assertEqual(result["recovery_lsb"], 3)

    def test_recovery_against_the_frame_from_reset(self):
        # the reference is the first frame of the last pair, which starts from reset
        reference = 2 * (len(self.levels) // 2 - 1)
        self.assertEqual(self.applied[reference], self.applied[-1])
        result = levels.figures(self.levels, self.frames(slip={reference: 2}))
        self.assertEqual(result["recovery_lsb"], 2)

    def test_overload_flag_missed(self):
        result = levels.figures(self.levels, self.frames(ovr={len(self.applied) - 2: False}))
        self.assertEqual(result["overload_ovr"], 0)

    def test_flag_inside_the_range(self):
        result = levels.figures(self.levels, self.frames(ovr={0: True, len(self.applied) - 1: True}))
        self.assertEqual(result["mid_ovr"], 2)

    def test_missing_frame(self):
        with self.assertRaises(ValueError):
            levels.figures(self.levels, self.frames()[:-1])


class Stops(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_timestep_stop_found(self):
        (self.folder / "ngspice.log").write_text(
            "doAnalyses: TRAN:  Timestep too small; time = 1.89328e-07, timestep = 1.25e-21: cause unrecorded.\n"
            "run simulation(s) aborted\n")
        self.assertIn("1.89328e-07", levels.stopped(self.folder))

    def test_finished_run(self):
        (self.folder / "ngspice.log").write_text("power_w = 0.0015\n")
        self.assertIsNone(levels.stopped(self.folder))

    def test_missing_log(self):
        with self.assertRaises(OSError):
            levels.stopped(self.folder)


class Runs(unittest.TestCase):

    def test_overload_run_last(self):
        chosen = levels.bench_levels()
        runs = levels.runs(chosen)
        self.assertEqual(len(runs), 5)
        self.assertAlmostEqual(runs[-1][0], 1.05 * loop.FULL_SCALE)
        nearest = min(chosen, key=abs)
        self.assertEqual(runs[-1][1], nearest)
        self.assertEqual(runs[-2][0], nearest)

    def test_deck_options_from_header_alone(self):
        deck = levels.deck([0.1, -0.1], "header.spice", "cells.spice", 1.2, 1.2)
        self.assertNotIn(".option", deck.lower())
        self.assertIn(".include header.spice", deck)

    def test_deck_cut_short_with_probes(self):
        deck = levels.deck([0.1], "header.spice", "cells.spice", 1.2, 1.2, cycles=13,
                           probes=["v(xmodulator.wp)"])
        self.assertIn(f".tran 1n {13 * levels.PERIOD}", deck)
        self.assertIn("v(xmodulator.wp)", deck)
        self.assertNotIn("power_w", deck)


if __name__ == "__main__":
    unittest.main()
