"""Corner handling and the pump and PFD figures, on synthetic data with known answers."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cpump_bench  # noqa: E402
from cpump_bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UNIT = cpump_bench.UNIT
OUT = np.round(np.arange(0.4, 1.5001, 0.05), 3)


def write_sweeps(folder, up_of, net_of):
    """cpump_dc_<code> files with up = up_of(code, out) and net = net_of(code, out)."""
    for code in range(cpump_bench.CODES):
        rows = np.column_stack([OUT, up_of(code, OUT), net_of(code, OUT)])
        np.savetxt(Path(folder) / f"cpump_dc_{code}", rows)


def fake_library(root, sections=("tt", "ss", "tt_mm")):
    """A made-up combined library with the layout of the kit's, enough for kit_models."""
    folder = Path(root) / "sky130A/libs.tech/combined"
    for sub in ("continuous", "rescap"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    names = ["continuous/parameters_fet_tt.spice", "continuous/parameters_fet_ss.spice",
             "continuous/models_fet.spice"]
    for level in ("nom", "low", "high"):
        names += [f"continuous/parameters_res_{level}.spice", f"continuous/parameters_cap_{level}.spice"]
    for res in ("typical", "low", "high"):
        names.append(f"rescap/res_{res}__cap_{res}.spice")
    for name in names:
        (folder / name).write_text("* made up\n")
    text = []
    for section in sections:
        process = section.split("_")[0]
        text += [f".lib {section}", ".param mismatch_factor=1",
                 f".include continuous/parameters_fet_{process}.spice",
                 ".include continuous/parameters_res_nom.spice",
                 ".include continuous/parameters_cap_nom.spice",
                 ".include continuous/models_fet.spice",
                 ".include rescap/res_typical__cap_typical.spice", f".endl {section}", ""]
    (folder / "sky130.lib.spice").write_text("\n".join(text))


class CornerTest(unittest.TestCase):
    def test_corners_from_the_limits(self):
        typical = cpump_bench.setting("typical")
        self.assertEqual((typical["process"], typical["vdd"], typical["temp"]), ("tt", 1.8, 27.0))
        slow = cpump_bench.setting("slow")
        self.assertEqual((slow["process"], slow["vdd"], slow["temp"], slow["res"]), ("ss", 1.71, 125.0, "high"))

    def test_crossings_move_one_end(self):
        cold = cpump_bench.setting("slow_cold")
        self.assertEqual((cold["process"], cold["temp"], cold["vdd"], cold["res"]), ("ss", -40, 1.71, "high"))
        hot = cpump_bench.setting("fast_hot")
        self.assertEqual((hot["process"], hot["temp"], hot["vdd"], hot["res"]), ("ff", 125, 1.71, "low"))
        passives = cpump_bench.setting("fast_high_passives")
        self.assertEqual((passives["process"], passives["res"], passives["cap"]), ("ff", "high", "high"))

    def test_unknown_corner_fails(self):
        with self.assertRaises(BenchError):
            cpump_bench.setting("nokit")

    def test_garbled_limits_fail(self):
        with self.assertRaises(BenchError):
            cpump_bench.corners(CASES / "cpump_limits_garbled.toml")
        with self.assertRaises(BenchError):
            cpump_bench.corners(CASES / "no_such_file.toml")


class ModelsTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        fake_library(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def lines(self, **conditions):
        setting = dict(process="tt", vdd=1.8, temp=27, res="typ", cap="typ")
        setting.update(conditions)
        return cpump_bench.kit_models(setting, pdk_root=self.folder.name)

    def test_typical_keeps_nominal_passives(self):
        text = "\n".join(self.lines())
        self.assertIn("parameters_res_nom.spice", text)
        self.assertIn("res_typical__cap_typical.spice", text)
        self.assertTrue(all(line.startswith((".include /", ".param")) for line in self.lines()))

    def test_slow_with_low_passives(self):
        text = "\n".join(self.lines(process="ss", res="low", cap="low"))
        self.assertIn("parameters_fet_ss.spice", text)
        self.assertIn("parameters_res_low.spice", text)
        self.assertIn("parameters_cap_low.spice", text)
        self.assertIn("res_low__cap_low.spice", text)
        self.assertNotIn("_nom", text)

    def test_mismatch_section(self):
        setting = dict(process="tt", vdd=1.8, temp=27, res="typ", cap="typ")
        lines = cpump_bench.kit_models(setting, mismatch=True, pdk_root=self.folder.name)
        self.assertIn(".param mismatch_factor=1", lines)

    def test_missing_section_fails(self):
        with self.assertRaises(BenchError):
            self.lines(process="nokit")
        with self.assertRaises(BenchError):
            self.lines(process="ff")

    def test_missing_model_file_fails(self):
        os.remove(Path(self.folder.name) / "sky130A/libs.tech/combined/continuous/parameters_res_high.spice")
        with self.assertRaises(BenchError):
            self.lines(res="high", cap="high")

    def test_bad_passive_level_fails(self):
        with self.assertRaises(BenchError):
            self.lines(res="middle")


class RowsTest(unittest.TestCase):
    def test_rows_are_read(self):
        log = "noise\ncharge_row 0 -0.1 200 201\ncharge_row 5 0.1 205 200\n"
        table = cpump_bench.rows(log, "charge_row", 4)
        self.assertEqual(table.shape, (2, 4))
        self.assertAlmostEqual(table[1, 1], 0.1)

    def test_garbled_row_fails(self):
        with self.assertRaises(BenchError):
            cpump_bench.rows("charge_row 0 x 200 201\n", "charge_row", 4)
        with self.assertRaises(BenchError):
            cpump_bench.rows("charge_row 0 1 200\n", "charge_row", 4)
        with self.assertRaises(BenchError):
            cpump_bench.rows("charge_row 0 nan 200 201\n", "charge_row", 4)

    def test_missing_rows_fail(self):
        with self.assertRaises(BenchError):
            cpump_bench.rows("nothing here\n", "charge_row", 4)

    def test_missing_measure_fails(self):
        with self.assertRaises(BenchError):
            cpump_bench.need({"a": 1.0}, ["a", "b"], "deck")
        self.assertEqual(cpump_bench.need({"a": 1.0, "b": 2.0}, ["b", "a"], "deck"), [2.0, 1.0])


class MeasuredTest(unittest.TestCase):
    LOG = ("rise                =  2.442e-08\n"
           "code0_na = -2.5e-01\ncode16_ua = 3.95e+01\ncode15_ua = 3.70e+01\n"
           "rise_ns = 4.28e+00\nfall_ns = 3.95e+00\n")

    def test_code_steps_are_read(self):
        figures = cpump_bench.measured_figures("cpump_code", self.LOG)
        self.assertAlmostEqual(figures["code_rise_ns"], 4.28)
        self.assertAlmostEqual(figures["code_fall_ns"], 3.95)
        self.assertAlmostEqual(figures["code_code16_ua"], 39.5)
        self.assertNotIn("code_rise", figures)

    def test_missing_step_fails(self):
        with self.assertRaises(BenchError):
            cpump_bench.measured_figures("cpump_code", self.LOG.replace("fall_ns", "fall"))
        with self.assertRaises(BenchError):
            cpump_bench.measured_figures("cpump_force", self.LOG)


class SweepTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_icp_and_steps(self):
        write_sweeps(self.folder.name, lambda code, out: UNIT * code + 0 * out, lambda code, out: 0 * out)
        sweeps = cpump_bench.read_sweeps(self.folder.name)
        icp = cpump_bench.icp_per_code(sweeps, 0.9)
        self.assertAlmostEqual(icp[16], 40e-6, delta=1e-12)
        step = cpump_bench.steps(icp)
        self.assertTrue(np.allclose(step, UNIT))

    def test_icp_is_the_mean_of_up_and_dn(self):
        # dn 4 % above up: Icp lies 2 % above up
        write_sweeps(self.folder.name, lambda code, out: UNIT * code + 0 * out,
                     lambda code, out: 0.04 * UNIT * code + 0 * out)
        icp = cpump_bench.icp_per_code(cpump_bench.read_sweeps(self.folder.name), 0.9)
        self.assertAlmostEqual(icp[10], 1.02 * 10 * UNIT, delta=1e-12)

    def test_step_that_goes_backwards(self):
        icp = UNIT * np.arange(32, dtype=float)
        icp[16] -= 3 * UNIT
        step = cpump_bench.steps(icp)
        self.assertAlmostEqual(step.min(), -2 * UNIT)
        self.assertEqual(int(np.argmin(step)), 15)

    def test_mismatch_known_and_signed(self):
        # dn 2 % above up at every out: +2 %, and -2 % for dn below up
        write_sweeps(self.folder.name, lambda code, out: UNIT * code + 0 * out,
                     lambda code, out: 0.02 * UNIT * code + 0 * out)
        share, _, _ = cpump_bench.mismatch(cpump_bench.read_sweeps(self.folder.name), [16], 0.55, 1.3)
        self.assertAlmostEqual(share, 200 * 0.02 / 2.02, places=6)
        write_sweeps(self.folder.name, lambda code, out: UNIT * code + 0 * out,
                     lambda code, out: -0.02 * UNIT * code + 0 * out)
        share, _, _ = cpump_bench.mismatch(cpump_bench.read_sweeps(self.folder.name), [16], 0.55, 1.3)
        self.assertAlmostEqual(share, -200 * 0.02 / 1.98, places=6)

    def test_worst_is_found_in_either_order(self):
        for bad_code, good_code in ((12, 24), (24, 12)):
            def net(code, out, bad=bad_code):
                return (0.03 if code == bad else 0.01) * UNIT * code * (out > 0)
            write_sweeps(self.folder.name, lambda code, out: UNIT * code + 0 * out, net)
            sweeps = cpump_bench.read_sweeps(self.folder.name)
            share, code, _ = cpump_bench.mismatch(sweeps, [12, 24], 0.55, 1.3)
            self.assertEqual(code, bad_code)
            share, code, _ = cpump_bench.mismatch(sweeps, [24, 12], 0.55, 1.3)
            self.assertEqual(code, bad_code)

    def test_window_limits_the_search(self):
        # a 10 % error above 1.35 V lies outside a window that ends at 1.3 V
        write_sweeps(self.folder.name, lambda code, out: UNIT * code + 0 * out,
                     lambda code, out: 0.1 * UNIT * code * (out > 1.35))
        sweeps = cpump_bench.read_sweeps(self.folder.name)
        self.assertAlmostEqual(cpump_bench.mismatch(sweeps, [16], 0.55, 1.3)[0], 0.0)
        self.assertGreater(abs(cpump_bench.mismatch(sweeps, [16], 0.55, 1.4)[0]), 9)

    def test_missing_or_garbled_sweep_fails(self):
        write_sweeps(self.folder.name, lambda code, out: UNIT * code + 0 * out, lambda code, out: 0 * out)
        os.remove(Path(self.folder.name) / "cpump_dc_7")
        with self.assertRaises(BenchError):
            cpump_bench.read_sweeps(self.folder.name)
        (Path(self.folder.name) / "cpump_dc_7").write_text("0.4 1e-5\n0.5 x 3\n")
        with self.assertRaises(BenchError):
            cpump_bench.read_sweeps(self.folder.name)

    def test_dead_pump_fails(self):
        write_sweeps(self.folder.name, lambda code, out: 0 * out, lambda code, out: 0 * out)
        with self.assertRaises(BenchError):
            cpump_bench.mismatch(cpump_bench.read_sweeps(self.folder.name), [16], 0.55, 1.3)


class SampleTest(unittest.TestCase):
    def test_statistics(self):
        table = {12: [1.0, -1.0, 3.0], 16: [0.5, 0.5, 0.5], 24: [-2.0, 0.0, 2.0]}
        figures = cpump_bench.sample_figures(table)
        self.assertAlmostEqual(figures["mismatch12_mean_pct"], 1.0)
        self.assertAlmostEqual(figures["mismatch12_sigma_pct"], 2.0)
        self.assertAlmostEqual(figures["mismatch24_worst_pct"], 2.0)
        self.assertAlmostEqual(figures["mismatch_worst_pct"], 3.0)

    def test_too_few_samples_fail(self):
        with self.assertRaises(BenchError):
            cpump_bench.sample_figures({12: [1.0], 16: [1.0], 24: [1.0]})
        with self.assertRaises(BenchError):
            cpump_bench.sample_figures({12: [1.0, 2.0]})


def charge_table(residue=0.0, gain=1.0, icp=40e-6, overlap=150.0, dead=0.0):
    """Rows of phase, charge, up width, dn width for a pump of GAIN with a dead zone of +-DEAD ps."""
    phases = np.array([-1000, -200, -100, -50, -20, -10, -5, 0, 5, 10, 20, 50, 100, 200, 1000], dtype=float)
    effective = np.sign(phases) * np.maximum(abs(phases) - dead, 0)
    charge = residue + gain * icp * 1e3 * effective
    up = overlap + np.maximum(phases, 0)
    dn = overlap + np.maximum(-phases, 0)
    return np.column_stack([phases, charge, up, dn])


class ChargeTest(unittest.TestCase):
    def test_ideal_pump(self):
        figures = cpump_bench.charge_figures(charge_table(residue=0.2), 40e-6)
        self.assertAlmostEqual(figures["residue_fc"], 0.2)
        self.assertAlmostEqual(figures["residue_ps"], 0.2 / 40e-3)
        self.assertAlmostEqual(figures["gain_near_zero"], 1.0)
        self.assertAlmostEqual(figures["gain_wide"], 1.0)
        self.assertAlmostEqual(figures["overlap_ps"], 150.0)
        self.assertEqual(figures["monotonic"], 1.0)

    def test_half_gain_and_wrong_icp(self):
        self.assertAlmostEqual(cpump_bench.charge_figures(charge_table(gain=0.5), 40e-6)["gain_near_zero"], 0.5)
        self.assertAlmostEqual(cpump_bench.charge_figures(charge_table(), 20e-6)["gain_near_zero"], 2.0)

    def test_swapped_sign(self):
        figures = cpump_bench.charge_figures(charge_table(gain=-1.0), 40e-6)
        self.assertLess(figures["gain_near_zero"], 0)
        self.assertEqual(figures["monotonic"], 0.0)

    def test_dead_zone_shows(self):
        figures = cpump_bench.charge_figures(charge_table(dead=10.0), 40e-6)
        self.assertAlmostEqual(figures["gain_step_min"], 0.0)
        self.assertEqual(figures["monotonic"], 0.0)

    def test_bad_tables_fail(self):
        table = charge_table()
        with self.assertRaises(BenchError):
            cpump_bench.charge_figures(table[table[:, 0] != 0], 40e-6)
        with self.assertRaises(BenchError):
            cpump_bench.charge_figures(table[::-1], 40e-6)
        with self.assertRaises(BenchError):
            cpump_bench.charge_figures(table[:, :3], 40e-6)
        with self.assertRaises(BenchError):
            cpump_bench.charge_figures(table, 0.0)


def pfd_table(overlap=150.0, gain=1.0, dead=0.0):
    offsets = np.array([0, 2, -2, 5, -5, 10, -10, 20, -20, 50, -50, 100, -100, 0, 0], dtype=float)
    effective = np.sign(offsets) * np.maximum(abs(offsets) - dead, 0) * gain
    up = overlap + np.maximum(effective, 0)
    dn = overlap + np.maximum(-effective, 0)
    return np.column_stack([offsets, up, dn])


class PfdTest(unittest.TestCase):
    def test_ideal_pfd(self):
        figures = cpump_bench.pfd_figures(pfd_table())
        self.assertAlmostEqual(figures["overlap_ps"], 150.0)
        self.assertAlmostEqual(figures["gain_small_min"], 1.0)
        self.assertAlmostEqual(figures["gain_min"], 1.0)
        self.assertAlmostEqual(figures["width_error_ps"], 0.0)

    def test_dead_zone(self):
        figures = cpump_bench.pfd_figures(pfd_table(dead=5.0))
        self.assertAlmostEqual(figures["gain_small_min"], 0.0)
        self.assertAlmostEqual(figures["width_error_ps"], 5.0)

    def test_high_gain_and_swapped_outputs(self):
        self.assertAlmostEqual(cpump_bench.pfd_figures(pfd_table(gain=2.0))["gain_max"], 2.0)
        swapped = pfd_table()[:, [0, 2, 1]]
        self.assertAlmostEqual(cpump_bench.pfd_figures(swapped)["gain_max"], -1.0)

    def test_bad_tables_fail(self):
        table = pfd_table()
        with self.assertRaises(BenchError):
            cpump_bench.pfd_figures(table[table[:, 0] != 0])
        with self.assertRaises(BenchError):
            cpump_bench.pfd_figures(table[:, :2])
        bad = table.copy()
        bad[3, 1] = 0
        with self.assertRaises(BenchError):
            cpump_bench.pfd_figures(bad)


if __name__ == "__main__":
    unittest.main()
