"""Loop bench helpers: reference timing, presets, the logic's timeline and the deck."""

import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from loop import LoopError  # noqa: E402


def pwl_points(text):
    values = [float(word) for word in re.search(r"pwl\((.*)\)", text).group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2])


class ReferenceTest(unittest.TestCase):
    def test_edges(self):
        edges = loop.reference_edges(ready=10, restart=12, count=16)
        steps = np.diff(edges)
        np.testing.assert_allclose(steps[:10], loop.PRESET_PERIOD, rtol=1e-12)
        np.testing.assert_allclose(steps[10:12], loop.RING_LEAD / 2, rtol=1e-12)
        np.testing.assert_allclose(steps[12:], loop.T_REF, rtol=1e-12)
        self.assertAlmostEqual(edges[0], loop.FIRST_EDGE)

    def test_shifts(self):
        plain = loop.reference_edges(3, 5, 12)
        for lead, step in ((0.8e-9, -100e-12), (-0.8e-9, 100e-12)):
            with self.subTest(lead=lead, step=step):
                moved = loop.reference_edges(3, 5, 12, [(6, lead), (9, step)])
                np.testing.assert_allclose(moved[:6], plain[:6], atol=1e-18)
                np.testing.assert_allclose(moved[6:9] - plain[6:9], lead, atol=1e-18)
                np.testing.assert_allclose(moved[9:] - plain[9:], lead + step, atol=1e-18)

    def test_pwl(self):
        rises = loop.reference_edges(2, 4, 8)
        times, levels = pwl_points(loop.reference_pwl(rises, 1.8))
        self.assertTrue(np.all(np.diff(times) >= 0))
        middle = (times[1:] + times[:-1]) / 2
        # each rising edge crosses mid-rail at its time, and the level is high for half a period
        crossings = middle[(levels[:-1] < 0.9) & (levels[1:] >= 0.9)]
        np.testing.assert_allclose(crossings, rises, atol=1e-15)
        falls = middle[(levels[:-1] > 0.9) & (levels[1:] <= 0.9)]
        following = np.append(rises[1:], rises[-1] + loop.T_REF)
        np.testing.assert_allclose(falls, (rises + following) / 2, atol=1e-15)
        self.assertEqual(set(levels), {0.0, 1.8})


class CodeTest(unittest.TestCase):
    def test_split(self):
        self.assertEqual(loop.split_code(603.5), (603, 128))
        self.assertEqual(loop.split_code(603.25), (603, 64))
        self.assertEqual(loop.split_code(603.999), (604, 0))
        self.assertEqual(loop.split_code(12.03), (12, 8))
        for code in (-0.5, 1024.2):
            with self.subTest(code=code), self.assertRaises(LoopError):
                loop.split_code(code)

    def params(self, h1=0.15):
        return {"ring.f_mid": [1.0e9 + 0.01e9 * band for band in range(32)], "ring.shape_bands": [0, 16, 31],
                "ring.shape_h1": [h1] * 3, "ring.shape_h2": [0.0] * 3, "ring.shape_h3": [0.0] * 3}

    def test_fitted_code(self):
        # a linear shape, f = f_mid (1 + 0.15 x): 1.2 GHz in band 20 at x = 0
        params = self.params()
        self.assertAlmostEqual(loop.fitted_code(params, 20, 1.2e9), 512.0, delta=1e-6)
        self.assertAlmostEqual(loop.fitted_code(params, 20, 1.2e9 * (1 + 0.15 * 0.25)), 640.0, delta=1e-6)
        self.assertAlmostEqual(loop.fitted_code(params, 20, 1.2e9 * (1 - 0.15 * 0.25)), 384.0, delta=1e-6)
        self.assertAlmostEqual(float(loop.fitted_frequency(params, 10, 512)), 1.1e9, delta=1.0)

    def test_fitted_code_out_of_reach(self):
        with self.assertRaises(LoopError):
            loop.fitted_code(self.params(), 20, 1.5e9)
        with self.assertRaises(LoopError):
            loop.fitted_code(self.params(h1=-0.15), 20, 1.2e9)

    def test_first_compared(self):
        # a code 2 above the hand-over's runs 2 x 1.2 MHz faster, so fb comes earlier by that
        # share of the 100 ns the ring ran
        state = {"timeline": (3, 5, 7), "slope": 1.2e6, "preset": 600, "first_fb": 150e-9, "ring_start": 50e-9}
        nominal = loop.reference_edges(3, 5, 8)[7]
        shift = loop.first_compared(state, 602.0, 20e-12)
        self.assertAlmostEqual(shift, 150e-9 - 2 * 1.2e6 / 1.2e9 * 100e-9 - 20e-12 - nominal, delta=1e-16)
        self.assertAlmostEqual(loop.first_compared(state, 600.0, -20e-12), 150e-9 + 20e-12 - nominal, delta=1e-16)


class TimelineTest(unittest.TestCase):
    def bits(self, code, ring_en, cnt_rst, pfd_en):
        levels = dict.fromkeys(loop.LOGIC_OUT, "0")
        for bit in range(10):
            levels[f"u{bit}"] = "1" if (code >> bit) & 1 else "0"
        levels.update(ring_en=ring_en, cnt_rst=cnt_rst, pfd_en=pfd_en)
        return "".join(levels[name] for name in loop.LOGIC_OUT)

    def lines(self, ring, coded, restart, enable, early_code=512, code=600):
        text = []
        for edge in range(14):
            levels = (code if edge >= coded else early_code, str(int(edge >= ring)), str(int(edge < restart)))
            text.append(f"rise {edge} " + self.bits(*levels, str(int(edge > enable))))
            text.append(f"fall {edge} " + self.bits(*levels, str(int(edge >= enable))))
        return "\n".join(text)

    def test_known(self):
        # the ring starts at edge 3 but takes its preset code at edge 5
        self.assertEqual(loop.parse_timeline(self.lines(3, 5, 9, 9)), (5, 9, 10))
        self.assertEqual(loop.parse_timeline(self.lines(6, 2, 9, 9)), (6, 9, 10))
        self.assertEqual(loop.parse_timeline("noise\n" + self.lines(2, 2, 5, 6)), (2, 5, 7))

    def test_never_starts(self):
        cases = {
            "no ring": self.lines(99, 0, 99, 99),
            "no release": self.lines(4, 4, 6, 99),
            "code at the restart": self.lines(3, 9, 9, 9),
            "ring at the restart": self.lines(9, 2, 9, 9),
            "empty": "",
            "garbled edge": "rise x " + self.bits(600, "1", "0", "0"),
            "garbled bits": "rise 3 1100",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(LoopError):
                loop.parse_timeline(text)

    def test_unknown_levels(self):
        # an unknown enable is not an enable, and an unknown reset is not a release
        text = self.lines(3, 3, 9, 9)
        lines = text.split("\n")
        lines[2 * 9] = "rise 9 " + self.bits(600, "1", "x", "0")
        self.assertEqual(loop.parse_timeline("\n".join(lines)), (3, 10, 11))


class DeckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        folder = Path(self.folder.name)
        (folder / "header.spice").write_text("* header\n")
        (folder / "cells.spice").write_text("* cells\n")
        self.saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
        os.environ["SIGNOFF_HEADER"] = str(folder / "header.spice")
        os.environ["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
        self.rises = loop.reference_edges(3, 5, 12)

    def tearDown(self):
        for key, value in self.saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
        self.folder.cleanup()

    def test_bridges_and_loads(self):
        text = loop.deck(Path("lock.vvp"), 1.71, self.rises, 300e-9, "test")
        self.assertTrue(text.startswith("* test\n"))
        self.assertIn("adc_bridge(in_low=0.513 in_high=1.197", text)
        for net in loop.LOGIC_IN:
            self.assertRegex(text, rf"(?m)^c_{net} {net} 0 5e-15$")
        for net in loop.LOGIC_OUT:
            self.assertRegex(text, rf"(?m)^r_{net} a_{net} \S+ 1000$")
        self.assertRegex(text, r"(?m)^cload clk_out 0 5e-13$")
        self.assertRegex(text, r"(?m)^rref ref_src ref_in 500$")
        self.assertIn("vsupply vpwr 0 1.71", text)
        self.assertNotIn(" uic", text)
        self.assertIn("set xtrtol=7", text)
        step = float(re.search(r"(?m)^\.tran (\S+)", text).group(1))
        self.assertAlmostEqual(step, 1 / (50 * 1.2e9), delta=1e-15)

    def test_core_ports(self):
        text = loop.deck(Path("lock.vvp"), 1.8, self.rises, 300e-9, "test")
        nodes = re.search(r"(?m)^xcore (.*) pll_core$", text).group(1).split()
        ports = (Path(loop.ROOT) / "top/pll_core.spice").read_text()
        header = re.search(r"(?ms)^\.subckt pll_core (.*?)^\*", ports).group(1)
        names = header.replace("+", " ").split()
        self.assertEqual(len(nodes), len(names))
        for node, port in zip(nodes, names):
            if port in ("vdd", "vss"):
                continue
            self.assertEqual(node, port)

    def test_bias_and_pfd(self):
        held = loop.deck(Path("lock.vvp"), 1.8, self.rises, 300e-9, "test")
        self.assertRegex(held, r"(?m)^r_pd a_pd pd_logic 1000$")
        self.assertRegex(held, r"(?m)^rpd_held pd 0 1000$")
        self.assertRegex(held, r"(?m)^r_pfd_en a_pfd_en pfd_en 1000$")
        parked = loop.deck(Path("lock.vvp"), 1.8, self.rises, 300e-9, "test", pfd_parked=True)
        self.assertRegex(parked, r"(?m)^r_pfd_en a_pfd_en pfd_en_logic 1000$")
        self.assertRegex(parked, r"(?m)^rpfd_parked pfd_en 0 1000$")

    def test_held_lines(self):
        text = loop.deck(Path("lock.vvp"), 1.8, self.rises, 300e-9, "test", held={"u0": 1, "d1": 0})
        self.assertRegex(text, r"(?m)^ahold_u0 \[g_u0 d_hold\] l_u0 hold_high$")
        self.assertRegex(text, r"(?m)^ahold_d1 \[g_d1 d_hold_n\] l_d1 hold_low$")
        self.assertRegex(text, r"(?m)^acosim \[.*\] \[g_u0 .*g_d1 .*l_d2 .*\] null logic$")
        self.assertRegex(text, r"(?m)^vhold hold_src 0 pwl\(0 1.8 5.0000e-09 1.8 5.1000e-09 0\)$")
        plain = loop.deck(Path("lock.vvp"), 1.8, self.rises, 300e-9, "test")
        self.assertNotIn("hold", plain)
        self.assertNotIn("g_u0", plain)

    def test_needs_signoff(self):
        os.environ.pop("SIGNOFF_HEADER")
        with self.assertRaises(loop.SpiceError):
            loop.deck(Path("lock.vvp"), 1.8, self.rises, 300e-9, "test")


class FiguresTest(unittest.TestCase):
    """Lock figures of a synthetic run: output 50 ppm off, a -40 dBc reference spur, a drifting and
    alternating phase error."""

    def run_figures(self, sign, cycles=20, ppm=50, line=loop.F_REF):
        ref = 40e-9 + np.arange(cycles + 1) * loop.T_REF
        frequency = loop.F_OUT * (1 + sign * ppm * 1e-6)
        t = np.arange(0.0, ref[-1] + 5e-9, 4e-12)
        phase = 2 * np.pi * frequency * t + 0.02 * np.sin(2 * np.pi * line * t)
        waves = {"v(clk_out)": 0.9 * (1 + np.tanh(np.sin(phase) / 0.2)),
                 "i(vsupply)": np.full(t.size, -10e-3)}
        out = loop.measure.crossings(t, waves["v(clk_out)"], 0.9)
        # -30 to -10 ps with +-20 ps in turn: signed mean -20 ps, mean of magnitudes 21.6 ps
        cycle = np.arange(cycles)
        errors = sign * (-30 + 20 * cycle / (cycles - 1) + 20 * (-1.0) ** cycle)
        codes = 600 + cycle % 2
        return loop.lock_figures(ref, errors, out, t, waves, codes, 1.8)

    def test_known(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                figures, counts = self.run_figures(sign)
                # the spur's phase moves the end edges by up to 2.7 ps, 7 ppm of the window
                self.assertAlmostEqual(figures["freq_error_ppm"], 50.0, delta=7.0)
                self.assertAlmostEqual(figures["phase_error_ps"], 20.0, delta=1e-9)
                # the alternation adds -200/665 ps a cycle to the ramp's 20/19
                slope = 20 / 19 - 200 / 665
                self.assertAlmostEqual(figures["drift_signed_ps_per_cycle"], sign * slope, delta=1e-9)
                self.assertAlmostEqual(figures["drift_ps_per_cycle"], abs(slope), delta=1e-9)
                self.assertAlmostEqual(figures["power_mw"], 18.0, delta=1e-6)
                self.assertEqual((figures["dac_min"], figures["dac_max"]), (600, 601))
                self.assertEqual((figures["count_min"], figures["count_max"]), (loop.N, loop.N))
                self.assertEqual(counts.size, 20)
                # 50 ppm puts the carrier 3 % of a bin off, which moves the sidebands by 1 dB
                self.assertAlmostEqual(figures["spur_dbc"], -40.0, delta=1.5)
                self.assertLess(figures["line_fref2_dbc"], -50)
                self.assertNotIn("line_fref32_dbc", figures)

    def test_chop_sequence(self):
        figures, _ = self.run_figures(1, cycles=2 * loop.CHOP_HOLD, ppm=0, line=loop.F_REF / 32)
        self.assertAlmostEqual(figures["line_fref32_dbc"], -40.0, delta=0.5)
        self.assertLess(figures["spur_dbc"], -60)

    def test_short_run(self):
        with self.assertRaises(LoopError):
            self.run_figures(1, cycles=2)


class StepFiguresTest(unittest.TestCase):
    def errors(self, kp, baseline=-30.0):
        lock = baseline + 4.0 * (-1.0) ** np.arange(loop.LOCK_CYCLES)
        return np.concatenate((lock, baseline + 100 * (1 - kp) ** np.arange(loop.STEP_CYCLES)))

    def test_against_model(self):
        # transistor Kp 0.3 against a model with 0.24, and the reverse
        for measured, modelled in ((0.3, 0.24), (0.24, 0.3)):
            with self.subTest(measured=measured):
                model = {"response": (1 - modelled) ** np.arange(loop.STEP_CYCLES + 2)}
                figures, response = loop.step_figures(self.errors(measured), model)
                self.assertAlmostEqual(response[0], 1.0, delta=1e-9)
                self.assertAlmostEqual(figures["kp_transistor"], measured, delta=1e-9)
                self.assertAlmostEqual(figures["kp_model"], modelled, delta=1e-9)
                self.assertAlmostEqual(figures["kp_difference_pct"], 100 * abs(measured / modelled - 1), delta=1e-6)
                difference = (1 - measured) ** np.arange(10) - (1 - modelled) ** np.arange(10)
                self.assertAlmostEqual(figures["step_error_pct"], 100 * np.sqrt(np.mean(difference**2)), delta=1e-6)

    def test_wrong_way(self):
        figures, _ = loop.step_figures(self.errors(-0.1), None)
        self.assertLess(figures["kp_transistor"], 0)
        self.assertNotIn("step_error_pct", figures)

    def test_too_short(self):
        with self.assertRaises(loop.measure.MeasureError):
            loop.step_figures(self.errors(0.3)[:loop.LOCK_CYCLES + 2], None)


class TraceTest(unittest.TestCase):
    def test_codes(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "logic_trace.csv"
            rows = ["time_ps,cycle,code,valid,dac,acc,lock"]
            rows += [f"{20000 * k + 12000},{k},0,1,{600 + k % 2},0,0" for k in range(10)]
            path.write_text("\n".join(rows) + "\n")
            ref = (20000 * np.arange(3, 7) + 12000) * 1e-12 + 1e-12
            np.testing.assert_array_equal(loop.dac_codes(path, ref), [600, 601, 600, 601])

    def test_bad_trace(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "logic_trace.csv"
            with self.assertRaises(LoopError):
                loop.dac_codes(path, [1e-9])
            path.write_text("time_ps,cycle,code\n1,2,3\n4,5,6\n")
            with self.assertRaises(LoopError):
                loop.dac_codes(path, [1e-9])


if __name__ == "__main__":
    unittest.main()


class JudgedTest(unittest.TestCase):
    def figures(self, drift):
        return {"freq_error_ppm": 40.0, "phase_error_ps": 30.0, "drift_ps_per_cycle": drift,
                "step_error_pct": 9.0, "kp_difference_pct": 12.0, "spur_dbc": -40.0, "power_mw": 8.0}

    def test_settled_window_keeps_names(self):
        out = loop.judged(self.figures(0.39))
        self.assertEqual(out["freq_error_ppm"], 40.0)
        self.assertEqual(out["phase_error_ps"], 30.0)
        self.assertEqual(out["step_error_pct"], 9.0)
        self.assertEqual(out["settled"], 1)

    def test_moving_window_withholds_lock_and_step(self):
        for drift in (0.41, -0.41, 2.0):
            with self.subTest(drift=drift):
                out = loop.judged(self.figures(drift))
                for name in ("freq_error_ppm", "phase_error_ps", "step_error_pct", "kp_difference_pct"):
                    self.assertNotIn(name, out)
                    self.assertIn(f"unsettled_{name}", out)
                self.assertEqual(out["power_mw"], 8.0)
                self.assertEqual(out["settled"], 0)

    def test_spur_waits_for_the_extracted_iro(self):
        for drift in (0.1, 1.0):
            out = loop.judged(self.figures(drift))
            self.assertNotIn("spur_dbc", out)
            self.assertEqual(out["spur_schematic_dbc"], -40.0)

    def test_missing_or_garbled_drift_fails(self):
        figures = self.figures(0.1)
        del figures["drift_ps_per_cycle"]
        with self.assertRaises(LoopError):
            loop.judged(figures)
        with self.assertRaises(LoopError):
            loop.judged(self.figures(float("nan")))
