import unittest

from benches import logic
from benches.logic import LogicError

OUTPUT = """info cold_n12 lock_us = 8.2
case cold_n12 pass
check wake_valid: lock took 1.9 us
check wake_valid: lock pin low at the end
case wake_valid fail
case cal_impossible pass
cases = 3
failures = 2
cpu_s = 0.3
"""


class CaseResults(unittest.TestCase):
    def test_counts_and_names(self):
        cases, failures, failed, lines = logic.case_results(OUTPUT)
        self.assertEqual((cases, failures), (3, 2))
        self.assertEqual(failed, ["wake_valid"])
        self.assertEqual(lines[1], "wake_valid: lock pin low at the end")

    def test_count_that_disagrees_with_the_checks_fails(self):
        with self.assertRaises(LogicError):
            logic.case_results(OUTPUT.replace("failures = 2", "failures = 0"))

    def test_failed_case_without_a_check_fails(self):
        with self.assertRaises(LogicError):
            logic.case_results(OUTPUT.replace("case cal_impossible pass", "case cal_impossible fail"))

    def test_missing_results_fail(self):
        with self.assertRaises(LogicError):
            logic.case_results("cpu_s = 0.3\n")
        with self.assertRaises(LogicError):
            logic.case_results(OUTPUT.replace("failures = 2\n", ""))


if __name__ == "__main__":
    unittest.main()
