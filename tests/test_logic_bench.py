"""Tests of the reset count that benches/logic.py prints."""

import unittest

from benches import logic


class UnknownOutputs(unittest.TestCase):
    def test_logic_is_known_after_reset(self):
        self.assertEqual(logic.unknown_outputs(logic.LOGIC), 0)

    def test_counts_each_stuck_bit(self):
        self.assertEqual(logic.unknown_outputs(["tests/cases/cosim_two_unknown.sv"]), 2)

    def test_counts_a_bit_unknown_for_one_cycle(self):
        self.assertEqual(logic.unknown_outputs(["tests/cases/cosim_late_reset.sv"]), 32)

    def test_missing_source_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.unknown_outputs(["tests/cases/no_such_file.sv"])

    def test_garbled_source_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.unknown_outputs(["tests/cases/cosim_garbled.sv"])


if __name__ == "__main__":
    unittest.main()
