"""Major-step arithmetic and log reading of the IDAC mismatch script."""

import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import idac_mismatch  # noqa: E402
from idac_mismatch import MismatchError  # noqa: E402

LSB = 40e-9
FLOOR = 90e-6


def ideal():
    return {code: FLOOR + LSB * code for code in idac_mismatch.CODES}


class MajorStepTest(unittest.TestCase):
    def test_ideal_steps_are_one(self):
        steps = idac_mismatch.major_steps(ideal())
        self.assertEqual(len(steps), 31)
        for step in steps:
            self.assertAlmostEqual(step, 1.0, places=9)

    def test_low_unit_gives_a_short_step(self):
        # unit 5 carries 1.5 LSB less, from code 160 on, so step 5 is -0.5 LSB
        table = {code: value - (1.5 * LSB if code >= 160 else 0) for code, value in ideal().items()}
        steps = idac_mismatch.major_steps(table)
        lsb = (table[1023] - table[0]) / 1023
        self.assertAlmostEqual(steps[4], (LSB - 1.5 * LSB) / lsb, places=9)
        self.assertLess(steps[4], 0)
        self.assertAlmostEqual(steps[3], LSB / lsb, places=9)

    def test_garbled_tables_raise(self):
        missing = ideal()
        del missing[32]
        falling = {code: FLOOR - LSB * code for code in idac_mismatch.CODES}
        nan = {**ideal(), 64: math.nan}
        for table in (missing, falling, nan, {0: "x"}, None):
            with self.subTest(table=str(table)[:30]), self.assertRaises(MismatchError):
                idac_mismatch.major_steps(table)


class SummaryTest(unittest.TestCase):
    def test_worst_and_least_in_both_orders(self):
        first = [1.0] * 31
        first[3] = 1.6
        second = [1.0] * 31
        second[20] = -0.3
        for samples in ([first, second], [second, first]):
            figures = idac_mismatch.summary(samples)
            self.assertAlmostEqual(figures["worst_step_lsb"], -0.3)
            self.assertAlmostEqual(figures["least_step_lsb"], -0.3)
            self.assertEqual(figures["negative_samples"], 1)
            self.assertEqual(figures["samples"], 2)

    def test_empty_or_short_raises(self):
        for samples in ([], [[1.0] * 30]):
            with self.subTest(samples=samples), self.assertRaises(MismatchError):
                idac_mismatch.summary(samples)


class LogTest(unittest.TestCase):
    def test_sink_current_is_positive(self):
        log = "".join(f"i(vout) = {-value:.6e}\n" for value in ideal().values())
        found = idac_mismatch.currents(log)
        self.assertAlmostEqual(found[1023], FLOOR + 1023 * LSB, delta=1e-12)

    def test_short_log_raises(self):
        with self.assertRaises(MismatchError):
            idac_mismatch.currents("i(vout) = -1e-4\n")


if __name__ == "__main__":
    unittest.main()
