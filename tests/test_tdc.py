"""Decoding of the IRO-TDC state, as benches/tdc.py and the logic do it."""

import json
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import tdc  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "tdc_decode.json").read_text())


def encode(phase):
    """Sampler and wrap-counter outputs for an unwrapped IRO phase in LSB (forward turns only)."""
    turns, fine = divmod(phase, tdc.STATES)
    s = [1 if (fine - j) % tdc.STATES < tdc.TAPS else 0 for j in range(tdc.TAPS)]
    taps = [bit ^ (j % 2) for j, bit in enumerate(s)]
    count = turns % tdc.TURNS
    if count <= tdc.COUNT_BITS:
        forward = [1] * count + [0] * (tdc.COUNT_BITS - count)
    else:
        forward = [0] * (count - tdc.COUNT_BITS) + [1] * (tdc.TURNS - count)
    return taps, forward, [0] * tdc.COUNT_BITS


class FinePhase(unittest.TestCase):
    def test_known_patterns(self):
        for case in CASES["taps"]:
            self.assertEqual(tdc.fine_phase(case["q"]), case["fine"], case["q"])

    def test_forward_steps_by_one(self):
        fines = [tdc.fine_phase(encode(k)[0]) for k in range(40)]
        self.assertEqual(fines, [k % 18 for k in range(40)])

    def test_garbled_taps_raise(self):
        for bad in (None, [1] * 8, [1] * 10, [0, 1, 2, 0, 1, 0, 1, 0, 1], ["1"] * 9):
            with self.assertRaises(tdc.DecodeError):
                tdc.fine_phase(bad)

    def test_bubbles_raise(self):
        for bad in CASES["bubbled_taps"]:
            with self.assertRaises(tdc.DecodeError):
                tdc.fine_phase(bad)

    def test_every_legal_pattern_decodes_once(self):
        fines = sorted(tdc.fine_phase(encode(k)[0]) for k in range(tdc.STATES))
        self.assertEqual(fines, list(range(tdc.STATES)))


class JohnsonCount(unittest.TestCase):
    def test_known_codes(self):
        for case in CASES["counts"]:
            self.assertEqual(tdc.johnson_count(case["bits"]), case["count"], case["bits"])

    def test_sequence_counts_up(self):
        bits = [0] * 8
        for expected in range(1, 33):
            bits = [1 - bits[7]] + bits[:7]
            self.assertEqual(tdc.johnson_count(bits), expected % 16)

    def test_garbled_codes_raise(self):
        for bad in CASES["garbled_counts"]:
            self.assertFalse(tdc.is_johnson(bad))
            with self.assertRaises(tdc.DecodeError):
                tdc.johnson_count(bad)
        with self.assertRaises(tdc.DecodeError):
            tdc.johnson_count([1, 0, 0])


class Wraps(unittest.TestCase):
    def test_forward_wrap(self):
        before = tdc.unwrapped_phase(encode(17)[0], [1, 0, 0, 0, 0, 0, 0, 0], [0] * 8)
        after = tdc.unwrapped_phase(encode(18)[0], [1, 1, 0, 0, 0, 0, 0, 0], [0] * 8)
        self.assertEqual((before, after), (35, 36))
        self.assertEqual(tdc.period_codes([before, after], [1, 1]), [1])

    def test_backward_wrap(self):
        taps_zero = encode(0)[0]
        taps_last = encode(17)[0]
        before = tdc.unwrapped_phase(taps_zero, [1, 1, 1, 0, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0, 0, 0])
        after = tdc.unwrapped_phase(taps_last, [1, 1, 1, 0, 0, 0, 0, 0], [1, 1, 0, 0, 0, 0, 0, 0])
        self.assertEqual((before, after), (36, 35))
        self.assertEqual(tdc.period_codes([before, after], [1, 1]), [-1])

    def test_missing_or_garbled_counter_raises(self):
        taps = encode(5)[0]
        with self.assertRaises(tdc.DecodeError):
            tdc.unwrapped_phase(taps, None, [0] * 8)
        with self.assertRaises(tdc.DecodeError):
            tdc.unwrapped_phase(taps, [0] * 8, CASES["garbled_counts"][0])
        with self.assertRaises(tdc.DecodeError):
            tdc.unwrapped_phase(None, [0] * 8, [0] * 8)

    def test_forward_and_backward_turns_cancel(self):
        taps = encode(7)[0]
        three = [1, 1, 1, 0, 0, 0, 0, 0]
        self.assertEqual(tdc.unwrapped_phase(taps, three, three), 7)
        # 15 forward and 1 backward turn: F - B = 14
        self.assertEqual(tdc.unwrapped_phase(taps, [0] * 7 + [1], [1] + [0] * 7), 14 * 18 + 7)

    def test_modulus_wraps_into_range(self):
        self.assertEqual(tdc.period_codes([280, 10], [1, 1]), [18])
        self.assertEqual(tdc.period_codes([10, 280], [1, 1]), [-18])
        self.assertEqual(tdc.period_codes([0, 144], [1, 1]), [-144])

    def test_order_zero_negates(self):
        self.assertEqual(tdc.period_codes([0, 9, 5, 5], [1, 1, 0, 1]), [9, 4, 0])

    def test_bad_order_raises(self):
        with self.assertRaises(tdc.DecodeError):
            tdc.period_codes([0, 1], [1, 2])
        with self.assertRaises(tdc.DecodeError):
            tdc.period_codes([0, 1, 2], [1, 1])


class IdealIro(unittest.TestCase):
    """An ideal IRO at 1.25 GHz, forward from ref to mid and backward to the next ref."""

    def codes(self, tin_offset, periods=12, f_iro=1.25e9):
        phase = 5000.0
        phases = []
        for _ in range(periods):
            phase += 18 * f_iro * (tdc.TS / 2 + tin_offset)
            phase -= 18 * f_iro * (tdc.TS / 2 - tin_offset)
            # a forward-only encoder stands in for the two counters: F - B is all that matters
            taps, forward, backward = encode(int(np.floor(phase)))
            phases.append(tdc.unwrapped_phase(taps, forward, backward))
        return tdc.period_codes(phases, [1] * periods)

    def test_gain_is_36_f_tin(self):
        # 36 * 1.25 GHz * 200 ps = 9 LSB a period, so 11 periods sum to 99 exactly
        codes = self.codes(200e-12)
        self.assertEqual(sum(codes), 99)
        self.assertTrue(all(c in (9, 10, 8) for c in codes))

    def test_sign_follows_offset(self):
        self.assertEqual(sum(self.codes(-200e-12)), -99)
        self.assertEqual(sum(self.codes(0.0)), 0)


class ReadStates(unittest.TestCase):
    """Levels read from a wrdata file in the bench's own format."""

    def write(self, folder, level):
        names = [f"q{j}" for j in range(tdc.TAPS)] + [f"wf{j}" for j in range(8)] + [f"wb{j}" for j in range(8)]
        times = np.array([0.0, 10e-9, 30e-9])
        columns = []
        for name in names:
            columns += [times, np.full(3, level.get(name, 0.0))]
        np.savetxt(Path(folder) / "states.txt", np.column_stack(columns))
        return names

    def test_levels_become_bits(self):
        with tempfile.TemporaryDirectory() as folder:
            names = self.write(folder, {"q0": 1.8, "wf0": 1.8})
            states = tdc.read_states(folder, [0.0, 5e-9], names, 1.8)
        self.assertEqual(states, [([1] + [0] * 8, [1] + [0] * 7, [0] * 8)])

    def test_mid_rail_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            names = self.write(folder, {"q3": 0.9})
            with self.assertRaises(tdc.DecodeError):
                tdc.read_states(folder, [0.0, 5e-9], names, 1.8)

    def test_short_run_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            names = self.write(folder, {})
            with self.assertRaises(tdc.spice.SpiceError):
                tdc.read_states(folder, [0.0, 40e-9], names, 1.8)

    def test_missing_file_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(tdc.spice.SpiceError):
                tdc.read_states(folder, [0.0, 5e-9], ["q0"], 1.8)


class Crossings(unittest.TestCase):
    def test_sine_frequency(self):
        t = np.linspace(0, 10e-9, 20001)
        v = 0.9 + 0.9 * np.sin(2 * np.pi * 1.1e9 * t)
        edges = tdc.crossings(t, v, 0.9)
        self.assertAlmostEqual((len(edges) - 1) / (edges[-1] - edges[0]) / 1e9, 1.1, places=4)


if __name__ == "__main__":
    unittest.main()
