import math
import random
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import fit
from benches.fit import FitError

NETLIST = """* two cells
.subckt alpha a b
+ c vdd vss
r1 a b 1k
.ends
.subckt beta x y vdd vss
.ends
"""


class Netlist(unittest.TestCase):
    def test_ports_with_continuation(self):
        self.assertEqual(fit.ports(NETLIST, "alpha"), ["a", "b", "c", "vdd", "vss"])

    def test_instance_by_name(self):
        line = fit.instance("u1", "alpha", {"c": "n3", "a": "n1", "b": "n2"}, NETLIST)
        self.assertEqual(line, "xu1 n1 n2 n3 vdd 0 alpha")

    def test_missing_and_unknown_ports_fail(self):
        with self.assertRaises(FitError):
            fit.instance("u1", "alpha", {"a": "n1", "b": "n2"}, NETLIST)
        with self.assertRaises(FitError):
            fit.instance("u1", "beta", {"x": "1", "y": "2", "i4": "0"}, NETLIST)
        with self.assertRaises(FitError):
            fit.ports(NETLIST, "gamma")


def square(period, rise_at, stop, step=1e-12):
    time = np.arange(0, stop, step)
    phase = ((time - rise_at) / period) % 1.0
    return time, np.where(phase < 0.5, 1.0, 0.0)


class Edges(unittest.TestCase):
    def test_rising_and_falling(self):
        time, values = square(1e-9, 0.25e-9, 5e-9)
        rising = fit.crossings(time, values, 0.5)
        falling = fit.crossings(time, values, 0.5, rising=False)
        self.assertAlmostEqual(rising[0], 0.25e-9, delta=2e-12)
        self.assertAlmostEqual(rising[1], 1.25e-9, delta=2e-12)
        self.assertAlmostEqual(falling[0], 0.75e-9, delta=2e-12)
        self.assertEqual(len(rising), 5)

    def test_unequal_arrays_fail(self):
        with self.assertRaises(FitError):
            fit.crossings([0, 1, 2], [0, 1], 0.5)


def settling_edges(final, first, tau, count, start=0.0):
    """Edge times of a ring whose period moves from FIRST to FINAL with time constant TAU."""
    edges, time = [start], start
    for _ in range(count):
        period = final + (first - final) * math.exp(-(time - start) / tau)
        time += period
        edges.append(time)
    return edges


class SettledPeriod(unittest.TestCase):
    def test_known_settling(self):
        edges = settling_edges(1.0e-9, 1.05e-9, 2e-9, 16)
        period, tau = fit.settled_period(edges, 0.0, 1.0)
        self.assertAlmostEqual(period / 1.0e-9, 1.0, delta=2e-4)
        self.assertAlmostEqual(tau / 2e-9, 1.0, delta=0.1)

    def test_speeding_up_and_slowing_down(self):
        for first in (0.9e-9, 1.1e-9):
            period, _ = fit.settled_period(settling_edges(1.0e-9, first, 1.5e-9, 16), 0.0, 1.0)
            self.assertAlmostEqual(period / 1e-9, 1.0, delta=2e-4)

    def test_still_moving_fails(self):
        with self.assertRaises(FitError):
            fit.settled_period(settling_edges(1.0e-9, 1.3e-9, 15e-9, 10), 0.0, 1.0)

    def test_too_few_edges_fail(self):
        with self.assertRaises(FitError):
            fit.settled_period([0, 1e-9, 2e-9], 0.0, 1.0)

    def test_jitter_about_a_settled_period(self):
        # 0.15 % of time-step jitter, as a window after a band change reads
        jitter = (0.4, -0.6, 1.5, -1.2, 0.3, 0.9, -1.4, 0.2, 1.1)
        for sign in (1, -1):
            edges = [0.0]
            for step in jitter:
                edges.append(edges[-1] + 0.75e-9 * (1 + sign * 1e-3 * step))
            period, tau = fit.settled_period(edges, 0.0, 1.0)
            self.assertAlmostEqual(period / 0.75e-9, 1.0, delta=3e-4)
            self.assertEqual(tau, 0.0)

    def test_slow_small_tail_is_read_at_its_end(self):
        edges, period = [0.0], 0.866e-9
        for _ in range(9):
            period *= 1.00015
            edges.append(edges[-1] + period)
        got, _ = fit.settled_period(edges, 0.0, 1.0)
        self.assertAlmostEqual(got / (period / 1.00015), 1.0, delta=2e-5)

    def test_slow_drift_under_jitter_fails(self):
        edges = settling_edges(1.0e-9, 1.3e-9, 15e-9, 10)
        edges = [edge + 1e-12 * (-1) ** k for k, edge in enumerate(edges)]
        with self.assertRaises(FitError):
            fit.settled_period(edges, 0.0, 1.0)


def band_points(t31, taus, bands):
    return [(band, 1.0 / (t31 + sum(taus[bit] for bit in range(5) if not (band >> bit) & 1))) for band in bands]


class Bands(unittest.TestCase):
    TAUS = (11e-12, 23e-12, 44e-12, 90e-12, 180e-12)

    def test_recovers_every_band(self):
        points = band_points(0.7e-9, self.TAUS, fit.BAND_POINTS)
        table, worst = fit.band_fit(points)
        expected = dict(band_points(0.7e-9, self.TAUS, range(32)))
        for band in range(32):
            self.assertAlmostEqual(table[band] / expected[band], 1.0, delta=1e-9)
        self.assertLess(worst, 1e-9)

    def test_order_does_not_matter(self):
        points = band_points(0.7e-9, self.TAUS, fit.BAND_POINTS)
        shuffled = points[:]
        random.Random(3).shuffle(shuffled)
        for a, b in zip(fit.band_fit(points)[0], fit.band_fit(shuffled)[0]):
            self.assertAlmostEqual(a / b, 1.0, delta=1e-12)

    def test_departure_is_reported(self):
        points = band_points(0.7e-9, self.TAUS, fit.BAND_POINTS)
        points[-1] = (points[-1][0], points[-1][1] * 1.05)
        self.assertGreater(fit.band_fit(points)[1], 0.01)

    def test_too_few_or_garbled_bands_fail(self):
        with self.assertRaises(FitError):
            fit.band_fit(band_points(0.7e-9, self.TAUS, (31, 30, 29)))
        with self.assertRaises(FitError):
            fit.band_fit([(31, "fast")] * 7)
        with self.assertRaises(FitError):
            fit.band_fit(band_points(0.7e-9, self.TAUS, (31, 30, 29, 28, 27, 26, 25)))


class CodeShape(unittest.TestCase):
    def points(self, h1, h2, h3, codes=fit.SHAPE_CODES):
        def f(code):
            x = (code - 512) / 512
            return 1e9 * (1 + h1 * x + h2 * x * x + h3 * x ** 3)
        return [(code, f(code)) for code in codes]

    def test_recovers_cubic(self):
        h = fit.code_shape(self.points(0.08, -0.006, -0.002))
        for got, want in zip(h, (0.08, -0.006, -0.002)):
            self.assertAlmostEqual(got, want, delta=1e-9)

    def test_held_cubic(self):
        h = fit.code_shape(self.points(0.07, -0.004, -0.002, (0, 512, 1023)), cubic=-0.002)
        self.assertAlmostEqual(h[0], 0.07, delta=1e-9)
        self.assertAlmostEqual(h[1], -0.004, delta=1e-9)

    def test_bad_points_fail(self):
        with self.assertRaises(FitError):
            fit.code_shape(self.points(0.08, 0, 0, (0, 256, 768, 1023)))
        with self.assertRaises(FitError):
            fit.code_shape(self.points(-0.08, 0, 0))
        with self.assertRaises(FitError):
            fit.code_shape([(0, 1e9), (512, "x"), (1023, 1.1e9)], cubic=0.0)


class ModelFrequency(unittest.TestCase):
    def test_shape_between_bands(self):
        params = {"ring.f_mid": [1e9] * 32, "ring.shape_bands": [0, 31],
                  "ring.shape_h1": [0.06, 0.09], "ring.shape_h2": [-0.01, -0.01], "ring.shape_h3": [0.0, 0.0]}
        x = 511 / 512
        h1 = 0.06 + 0.03 * 16 / 31
        self.assertAlmostEqual(fit.model_frequency(params, 16, 1023), 1e9 * (1 + h1 * x - 0.01 * x * x), delta=1e-3)
        self.assertAlmostEqual(fit.model_frequency(params, 16, 512), 1e9, delta=1e-3)
        self.assertLess(fit.model_frequency(params, 16, 0), 1e9)


class Pump(unittest.TestCase):
    def test_binary_legs(self):
        weights = (2.4e-6, 5.1e-6, 9.9e-6, 20.2e-6, 40.5e-6)
        points = [(code, 1e-8 + sum(w for bit, w in enumerate(weights) if (code >> bit) & 1))
                  for code in fit.PUMP_FIT_CODES]
        table, worst = fit.pump_fit(points)
        self.assertAlmostEqual(table[16], 1e-8 + 40.5e-6, delta=1e-12)
        self.assertAlmostEqual(table[21], 1e-8 + 40.5e-6 + 9.9e-6 + 2.4e-6, delta=1e-12)
        self.assertLess(worst, 1e-9)

    def test_missing_bit_fails(self):
        with self.assertRaises(FitError):
            fit.pump_fit([(code, 1e-6 * code) for code in (0, 1, 2, 4, 8)])
        with self.assertRaises(FitError):
            fit.pump_fit([(code, "lots") for code in fit.PUMP_FIT_CODES])



class LineLevels(unittest.TestCase):
    def test_line_levels(self):
        levels = fit.line_levels(669, 22)
        self.assertEqual([levels[f"u{k}"] for k in range(31)], [1] * 20 + [0] * 11)
        self.assertEqual([levels[f"d{k}"] for k in range(5)], [1, 0, 1, 1, 1])
        self.assertEqual([levels[f"b{k}"] for k in range(5)], [0, 1, 1, 0, 1])
        top = fit.line_levels(1023, 31)
        self.assertTrue(all(top.values()))
        self.assertFalse(any(fit.line_levels(0, 0).values()))

class PulseShift(unittest.TestCase):
    def test_known_advance(self):
        period = 1e-9
        edges = [k * period - (0 if k < 10 else 20e-12 if k < 14 else 37e-12) for k in range(24)]
        self.assertAlmostEqual(fit.pulse_shift(edges, (0, 9.5e-9), (13.5e-9, 25e-9)), 37e-12, delta=1e-16)

    def test_retard_is_negative(self):
        edges = [k * 1e-9 + (0 if k < 12 else 20e-12) for k in range(24)]
        self.assertLess(fit.pulse_shift(edges, (0, 9.5e-9), (13.5e-9, 25e-9)), 0)

    def test_unsettled_or_short_fails(self):
        edges = [k * 1e-9 for k in range(14)] + [14e-9 + k * 1.02e-9 for k in range(10)]
        with self.assertRaises(FitError):
            fit.pulse_shift(edges, (0, 9.5e-9), (13.5e-9, 25e-9))
        with self.assertRaises(FitError):
            fit.pulse_shift(edges[:3], (0, 9.5e-9), (13.5e-9, 25e-9))


class Divider(unittest.TestCase):
    def edges(self, n=24, fb_delay=0.42e-9, mid_delay=0.45e-9, release=3.1e-9):
        period = 1 / 1.2e9
        clock = [period * (k + 0.5) for k in range(200)]
        prescaled = [clock[k] + 0.1e-9 for k in range(0, 200, 2)]
        after = [edge for edge in prescaled if edge > release]
        source = after[1] - 0.1e-9
        fb = [source + fb_delay + k * n * period for k in range(2)]
        mid = [source + (n // 2) * period + mid_delay + k * n * period for k in range(2)]
        return clock, prescaled, fb, mid, release

    def test_known_delays(self):
        first, fb, mid = fit.divider_timing(*self.edges(), 24)
        self.assertEqual(first, 2)
        self.assertAlmostEqual(fb, 0.42e-9, delta=1e-15)
        self.assertAlmostEqual(mid, 0.45e-9, delta=1e-15)

    def test_mid_before_fb_skew_sign(self):
        _, fb, mid = fit.divider_timing(*self.edges(mid_delay=0.40e-9), 24)
        self.assertLess(mid, fb)

    def test_wrong_ratio_fails(self):
        with self.assertRaises(FitError):
            fit.divider_timing(*self.edges(), 22)


class Timing(unittest.TestCase):
    def test_pfd(self):
        ref = [3.0e-9, 8.0e-9]
        up_rise = [3.2e-9, 8.2e-9]
        up_fall = [3.4e-9, 8.8e-9]
        dn_rise = [3.2e-9, 8.6e-9]
        dn_fall = [3.4e-9, 8.8e-9]
        got = fit.pfd_timing(ref, up_rise, up_fall, dn_rise, dn_fall)
        self.assertAlmostEqual(got["pfd.delay"], 0.2e-9, delta=1e-15)
        self.assertAlmostEqual(got["pfd.reset"], 0.2e-9, delta=1e-15)

    def test_pfd_without_overlap_fails(self):
        with self.assertRaises(FitError):
            fit.pfd_timing([3e-9, 8e-9], [3.2e-9, 8.2e-9], [3.4e-9, 8.5e-9], [3.2e-9, 8.6e-9], [3.4e-9, 8.8e-9])

    def test_iro(self):
        forward = [2.6e-9 + k / 1.05e9 for k in range(10)]
        backward = [13.8e-9 + k / 0.95e9 for k in range(8)]
        edges = {
            "ref": ([1.5e-9, 13e-9, 28e-9], [5e-9, 18e-9, 29.5e-9]),
            "mid": ([23e-9, 25e-9], [24e-9, 26.5e-9]),
            "iro_en": ([1.62e-9, 23.15e-9, 28.12e-9], [13.12e-9, 25.15e-9]),
            "p0": (forward + backward, []),
        }
        got = fit.iro_timing(edges)
        self.assertAlmostEqual(got["iro.f_fwd"] / 1.05e9, 1.0, delta=1e-6)
        self.assertAlmostEqual(got["iro.f_bwd"] / 0.95e9, 1.0, delta=1e-6)
        self.assertAlmostEqual(got["iro.ref_delay"], 0.12e-9, delta=1e-15)
        self.assertAlmostEqual(got["iro.mid_delay"], 0.15e-9, delta=1e-15)
        with self.assertRaises(FitError):
            fit.iro_timing({"ref": edges["ref"]})

    def test_bias_start(self):
        time = np.linspace(0, 1e-6, 2001)
        current = np.where(time < 10e-9, 0.0, 20e-6 * (1 - np.exp(-(time - 10e-9) / 50e-9)))
        got = fit.settling_time(time, current, 10e-9)
        self.assertAlmostEqual(got, 50e-9 * math.log(10), delta=1e-9)
        with self.assertRaises(FitError):
            fit.settling_time(time, np.zeros_like(time), 10e-9)


class ParamFile(unittest.TestCase):
    def test_missing_key_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FitError):
                fit.write_params({"fref": 5e7}, Path(folder) / "p.txt")

    def test_waves_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "w.dat"
            path.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
            with self.assertRaises(FitError):
                fit.read_waves(path)
            with self.assertRaises(FitError):
                fit.read_waves(Path(folder) / "missing.dat")


if __name__ == "__main__":
    unittest.main()
