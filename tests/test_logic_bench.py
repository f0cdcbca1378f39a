"""Tests of the reset test's figures and the band-edge case that benches/logic.py runs."""

import os
import tempfile
import unittest
from pathlib import Path

from benches import logic

ROOT = Path(__file__).resolve().parent.parent
PARAMS = """# test parameters
fref = 50000000
ring.f_mid = 500000000 510000000 530000000
ring.shape_bands = 0 16 31
"""
TRACE = """cycle,time_us,phase_error_ps,frequency_error_ppm,dac,band,lock,state
0,0.01,,,0,0,0,0
20,0.41,,,512,16,0,2
70,1.41,,,512,1,0,2
86,1.73,,,0,0,0,3
150,3.01,,,1023,0,0,3
"""
PASSING = {"cold_lock_locked": 1.0, "cold_lock_us": 7.1, "status": 1861.0, "state": 7.0, "band": 0.0,
           "lock_pin": 1.0}


class ResetTest(unittest.TestCase):
    def reset(self, sources):
        with tempfile.TemporaryDirectory() as work:
            return logic.reset_test(sources, work)

    def test_logic_is_known_after_reset(self):
        figures = self.reset(logic.LOGIC)
        self.assertEqual((figures["unknown_outputs"], figures["unknown_state"]), (0, 0))
        self.assertGreater(figures["state_variables"], 100)
        self.assertFalse(logic.state_failed(figures))

    def test_counts_each_stuck_bit(self):
        self.assertEqual(self.reset(["tests/cases/cosim_two_unknown.sv"])["unknown_outputs"], 2)

    def test_counts_a_bit_unknown_for_one_cycle(self):
        self.assertEqual(self.reset(["tests/cases/cosim_late_reset.sv"])["unknown_outputs"], 32)

    def test_flip_flop_without_reset_fails_with_known_outputs(self):
        figures = self.reset(["tests/cases/cosim_unreset_state.sv"])
        self.assertEqual((figures["unknown_outputs"], figures["unknown_state"]), (0, 1))
        self.assertTrue(logic.state_failed(figures))

    def test_design_without_variables_fails(self):
        self.assertTrue(logic.state_failed(self.reset(["tests/cases/cosim_two_unknown.sv"])))

    def test_dump_stays_in_the_work_folder(self):
        here = os.getcwd()
        with tempfile.TemporaryDirectory() as caller, tempfile.TemporaryDirectory() as work:
            os.chdir(caller)
            try:
                logic.reset_test(logic.LOGIC, work)
            finally:
                os.chdir(here)
            self.assertEqual(os.listdir(caller), [])
            self.assertIn("tb_reset_state.vcd", os.listdir(work))

    def test_missing_source_fails(self):
        with self.assertRaises(logic.LogicError):
            self.reset(["tests/cases/no_such_file.sv"])

    def test_garbled_source_fails(self):
        with self.assertRaises(logic.LogicError):
            self.reset(["tests/cases/cosim_garbled.sv"])

    def test_missing_or_garbled_figures_fail(self):
        text = "unknown_outputs = 0\nunknown_state = 3\nstate_variables = 9\n"
        self.assertEqual(logic.reset_figures(text)["unknown_state"], 3)
        with self.assertRaises(logic.LogicError):
            logic.reset_figures(text.replace("unknown_state = 3\n", ""))
        with self.assertRaises(logic.LogicError):
            logic.reset_figures(text.replace("= 3", "= x"))


class BandEdge(unittest.TestCase):
    def mids(self, text):
        line = [line for line in text.splitlines() if line.startswith("ring.f_mid")][0]
        return [float(word) for word in line.split("=")[1].split()]

    def test_scaled_bands(self):
        mids = self.mids(logic.edge_params(PARAMS, 0.03))
        self.assertAlmostEqual(mids[0], 600e6 / 0.97, delta=1.0)
        self.assertAlmostEqual(mids[1] / mids[0], 1.02, places=6)
        self.assertAlmostEqual(mids[2] / mids[1], 53 / 51, places=6)

    def test_other_lines_kept(self):
        text = logic.edge_params(PARAMS, 0.03)
        self.assertIn("ring.shape_bands = 0 16 31", text)
        self.assertTrue(text.startswith("# test parameters\nfref = 50000000\n"))

    def test_garbled_params_fail(self):
        for bad in (PARAMS.replace("ring.f_mid", "ring.f_low"), PARAMS.replace("fref = 50000000\n", ""),
                    PARAMS.replace("510000000", "51O000000")):
            with self.assertRaises(logic.LogicError):
                logic.edge_params(bad, 0.03)
        with self.assertRaises(logic.LogicError):
            logic.edge_params(PARAMS, 1.5)

    def test_searched_band(self):
        self.assertEqual(logic.searched_band(TRACE), 0)
        self.assertEqual(logic.searched_band(TRACE.replace("86,1.73,,,0,0,0,3", "86,1.73,,,0,1,0,3")), 1)

    def test_trace_without_counts_or_garbled_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.searched_band(TRACE.replace(",3\n", ",2\n"))
        with self.assertRaises(logic.LogicError):
            logic.searched_band(TRACE.replace("state", "stage"))
        with self.assertRaises(logic.LogicError):
            logic.searched_band(TRACE.replace("86,1.73,,,0,0,0,3", "86,1.73,,,0,zero,0,3"))

    def test_passing_run(self):
        self.assertEqual(logic.edge_checks(PASSING, 0), [])

    def test_each_failure_is_named(self):
        cases = [({"cold_lock_us": 10.5}, 0, "lock took 10.50 us"),
                 ({}, 1, "the search ended at band 1, not 0"),
                 ({"band": 1.0}, 0, "the loop runs at band 1, not 0"),
                 ({"state": 9.0}, 0, "state 9 at the end, not RUN"),
                 ({"status": 1857.0}, 0, "cal_valid clear at the end"),
                 ({"status": 1863.0}, 0, "cal_fail set"),
                 ({"lock_pin": 0.0}, 0, "lock pin low at the end")]
        for change, band, expected in cases:
            self.assertEqual(logic.edge_checks(dict(PASSING, **change), band), [expected])
        unlocked = dict(PASSING, cold_lock_locked=0.0)
        del unlocked["cold_lock_us"]
        self.assertEqual(logic.edge_checks(unlocked, 0), ["no lock to within 100 ppm by the end of the run"])

    def test_missing_figure_fails(self):
        for name in PASSING:
            figures = dict(PASSING)
            del figures[name]
            with self.assertRaises(logic.LogicError):
                logic.edge_checks(figures, 0)


if __name__ == "__main__":
    unittest.main()
