"""Divider checks and figures on synthetic runs with known answers."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import divider  # noqa: E402
from cpump_bench import BenchError  # noqa: E402

VDD = 1.8


def run(f=1.2e9, n=24, **changes):
    row = dict(f=f, n=n, period=n, half=n / 2, reset_div=2.0, fb_reset=0.001, mid_reset=0.001,
               mc_reset=0.001, first=3, width_ns=10.0, delay_fb_ps=420.0, delay_mid_ps=420.0)
    row.update(changes)
    return row


def line(row):
    return "div_row " + " ".join(f"{row[name]:g}" for name in divider.COLUMNS)


class FaultTest(unittest.TestCase):
    def test_right_run(self):
        self.assertEqual(divider.faults(run(), VDD), [])

    def test_wrong_ratio(self):
        self.assertTrue(divider.faults(run(period=22), VDD))
        self.assertTrue(divider.faults(run(n=14, period=14, half=6), VDD))

    def test_modulus_not_held_in_reset(self):
        self.assertTrue(divider.faults(run(reset_div=3.0), VDD))
        self.assertTrue(divider.faults(run(mc_reset=1.7), VDD))
        self.assertTrue(divider.faults(run(fb_reset=0.5), VDD))

    def test_skew_limit_both_signs(self):
        self.assertEqual(divider.faults(run(delay_mid_ps=434.0), VDD), [])
        self.assertTrue(divider.faults(run(delay_mid_ps=436.0), VDD))
        self.assertTrue(divider.faults(run(delay_mid_ps=404.0), VDD))

    def test_odd_n_fails(self):
        with self.assertRaises(BenchError):
            divider.faults(run(n=13, period=13, half=6.5), VDD)


class FigureTest(unittest.TestCase):
    def test_worst_skew_in_either_order(self):
        rows = [run(f=0.6e9, n=12, period=12, half=6, delay_mid_ps=423.0), run(delay_mid_ps=418.0)]
        for order in (rows, rows[::-1]):
            figures = divider.figures(order, VDD)
            self.assertAlmostEqual(figures["div_skew_ps"], 3.0)
            self.assertEqual(figures["div_failures"], 0)
            self.assertAlmostEqual(figures["div_delay_fb_ps"], 420.0)
            self.assertAlmostEqual(figures["div_delay_mid_ps"], 418.0)

    def test_failures_are_counted(self):
        rows = [run(), run(f=1.5e9, n=14, period=12, half=7)]
        self.assertEqual(divider.figures(rows, VDD)["div_failures"], 1)

    def test_no_rows_fail(self):
        with self.assertRaises(BenchError):
            divider.figures([], VDD)


class LogTest(unittest.TestCase):
    def test_rows_round_trip(self):
        rows = divider.read_rows("header\n" + line(run()) + "\n" + line(run(f=0.6e9, n=12, period=12, half=6)) + "\n")
        self.assertEqual(len(rows), 2)
        self.assertAlmostEqual(rows[1]["n"], 12)
        self.assertAlmostEqual(rows[0]["delay_fb_ps"], 420.0)

    def test_garbled_rows_fail(self):
        with self.assertRaises(BenchError):
            divider.read_rows(line(run()).replace("420", "x", 1))
        with self.assertRaises(BenchError):
            divider.read_rows("div_row 1.2e9 24\n")
        with self.assertRaises(BenchError):
            divider.read_rows("no rows\n")

    def test_points_are_replaced(self):
        deck = "* t\ncompose freqs values 1e9\ncompose ratios values 20\n"
        text = divider.with_points(deck, [(2e9, 14), (2e9, 24)])
        self.assertIn("compose freqs values 2e+09 2e+09", text)
        self.assertIn("compose ratios values 14 24", text)
        with self.assertRaises(BenchError):
            divider.with_points("* t\n", [(2e9, 14)])


if __name__ == "__main__":
    unittest.main()
