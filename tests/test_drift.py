"""Code search, worst-case picks and corner files of the drift bench."""

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import drift  # noqa: E402
from drift import DriftError  # noqa: E402

# 1.0 GHz at code 0, 1.1 GHz at 512, 1.2 GHz at 1024 (near enough to 1023 for a straight line)
LINE = [(0, 1.0e9), (512, 1.1e9), (1023, 1.1e9 + 0.1e9 * 511 / 512)]


def case(kind, code, drift_pct):
    return dict(kind=kind, code=code, drift=drift_pct)


class NeededCodeTest(unittest.TestCase):
    def test_inside(self):
        self.assertAlmostEqual(drift.needed_code(LINE, 1.05e9), 256.0, places=6)

    def test_order_of_points_does_not_matter(self):
        self.assertAlmostEqual(drift.needed_code(LINE[::-1], 1.15e9), 768.0, places=6)

    def test_segments_with_different_slopes(self):
        # 0.2 GHz over the first 100 codes, then 0.1 GHz over the rest
        points = [(0, 1.0e9), (100, 1.2e9), (1000, 1.3e9)]
        self.assertAlmostEqual(drift.needed_code(points, 1.1e9), 50.0, places=6)
        self.assertAlmostEqual(drift.needed_code(points, 1.25e9), 550.0, places=6)

    def test_below_reach_is_negative(self):
        self.assertAlmostEqual(drift.needed_code(LINE, 0.95e9), -256.0, places=6)

    def test_above_reach_passes_the_top(self):
        self.assertAlmostEqual(drift.needed_code(LINE, 1.25e9), 1280.0, places=6)

    def test_exact_point(self):
        self.assertAlmostEqual(drift.needed_code(LINE, 1.1e9), 512.0, places=6)

    def test_garbled_points_raise(self):
        for points in ([(0, "fast"), (512, 1.1e9)], [(0, 1.0e9)], [], [(0, 1.0e9), (0, 1.1e9)],
                       [(0, 1.2e9), (512, 1.1e9)], [(0, -1.0e9), (512, 1.1e9)],
                       [(0, math.nan), (512, 1.1e9)], None, [(0,), (512, 1.1e9)]):
            with self.subTest(points=points), self.assertRaises(DriftError):
                drift.needed_code(points, 1.05e9)

    def test_bad_target_raises(self):
        for target in (0.0, -1.0e9, math.nan, math.inf):
            with self.subTest(target=target), self.assertRaises(DriftError):
                drift.needed_code(LINE, target)


class PickTest(unittest.TestCase):
    def test_drift_percent(self):
        self.assertAlmostEqual(drift.drift_percent(1.26e9, 1.2e9), 5.0, places=9)
        self.assertAlmostEqual(drift.drift_percent(1.14e9, 1.2e9), -5.0, places=9)

    def test_drift_percent_needs_positive_numbers(self):
        with self.assertRaises(DriftError):
            drift.drift_percent(1.2e9, 0.0)
        with self.assertRaises(DriftError):
            drift.drift_percent(None, 1.2e9)

    def test_largest_in_both_orders(self):
        self.assertEqual(drift.largest([3.0, -5.0]), -5.0)
        self.assertEqual(drift.largest([-5.0, 3.0]), -5.0)
        self.assertEqual(drift.largest([2.0, -1.0, 4.0]), 4.0)

    def test_largest_rejects_empty_and_nan(self):
        for values in ([], [1.0, math.nan], ["x"]):
            with self.subTest(values=values), self.assertRaises((DriftError, ValueError)):
                drift.largest(values)


class SummaryTest(unittest.TestCase):
    def cases(self):
        return [case("preset", 600, 0.0), case("cold", 450, 3.1), case("hot", 900, -4.2),
                case("low", 610, 1.0), case("high", 590, -0.8),
                case("preset", 300, 0.0), case("cold", -20.5, 1.5), case("hot", 1100.4, -2.0)]

    def test_known_answer(self):
        figures = drift.summary(self.cases())
        self.assertAlmostEqual(figures["drift_code_min"], -20.5)
        self.assertAlmostEqual(figures["drift_code_max"], 1100.4)
        self.assertAlmostEqual(figures["drift_cold_pct"], 3.1)
        self.assertAlmostEqual(figures["drift_hot_pct"], -4.2)
        self.assertAlmostEqual(figures["drift_supply_pct"], 1.0)

    def test_worst_first_or_last(self):
        forward = drift.summary(self.cases())
        backward = drift.summary(self.cases()[::-1])
        self.assertEqual(forward, backward)

    def test_no_supply_cases(self):
        cases = [c for c in self.cases() if c["kind"] not in ("low", "high")]
        self.assertNotIn("drift_supply_pct", drift.summary(cases))

    def test_missing_kind_raises(self):
        cases = [c for c in self.cases() if c["kind"] != "hot"]
        with self.assertRaises(DriftError):
            drift.summary(cases)

    def test_garbled_case_raises(self):
        for bad in (dict(kind="cold", drift=1.0), dict(code=3, drift=1.0), dict(kind="cold", code="x", drift=1.0),
                    dict(kind="cold", code=3, drift=math.nan)):
            with self.subTest(bad=bad), self.assertRaises(DriftError):
                drift.summary(self.cases() + [bad])


class CornerFilesTest(unittest.TestCase):
    def test_slow_corner_header_and_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            cells = Path(folder) / "cells"
            cells.mkdir()
            for name in drift.CELLS:
                (cells / f"{name}.spice").write_text(f".subckt {name}\n.ends {name}\n")
            header, netlist, vdd = drift.corner_files("slow", cells, Path(folder) / "work")
            text = header.read_text()
            self.assertEqual(vdd, 1.71)
            self.assertIn("parameters_fet_ss.spice", text)
            self.assertIn("parameters_res_high.spice", text)
            self.assertIn("res_high__cap_high.spice", text)
            self.assertIn(".temp 125", text)
            self.assertEqual(netlist.read_text().count(".subckt"), len(drift.CELLS))

    def test_missing_cell_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                drift.corner_files("typical", Path(folder), Path(folder) / "work")

    def test_condition_overrides_and_restores(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_HEADER": "/corner/header.spice", "SIGNOFF_VDD": "1.8"}
            with mock.patch.dict(os.environ, environment):
                with drift.condition(folder, "cold", temp=-40, vdd=1.71):
                    header = Path(os.environ["SIGNOFF_HEADER"])
                    self.assertEqual(header.read_text(), ".include /corner/header.spice\n.temp -40\n")
                    self.assertEqual(os.environ["SIGNOFF_VDD"], "1.71")
                self.assertEqual(os.environ["SIGNOFF_HEADER"], "/corner/header.spice")
                self.assertEqual(os.environ["SIGNOFF_VDD"], "1.8")


if __name__ == "__main__":
    unittest.main()
