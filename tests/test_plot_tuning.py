import tempfile
import unittest
from pathlib import Path

from benches import plot_tuning


def sweep_text(rows):
    return "band,f_code0_hz,f_code1023_hz\n" + "".join(f"{b},{lo},{hi}\n" for b, lo, hi in rows)


def ladder(first=4.0e8, step=1.05, span=1.3):
    return [(band, first * step ** band, first * step ** band * span) for band in range(32)]


class ReadSweepTest(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder) / "ring_sweep.csv"
        path.write_text(text)
        return path

    def test_known_coverage(self):
        with tempfile.TemporaryDirectory() as folder:
            sweep = plot_tuning.read_sweep(self.write(folder, sweep_text(ladder())))
            low, high = plot_tuning.coverage(sweep)
            self.assertAlmostEqual(low, 4.0e8)
            self.assertAlmostEqual(high, 4.0e8 * 1.05 ** 31 * 1.3, delta=1)

    def test_coverage_ignores_row_order(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = ladder()
            forward = plot_tuning.coverage(plot_tuning.read_sweep(self.write(folder, sweep_text(rows))))
            backward = plot_tuning.coverage(plot_tuning.read_sweep(self.write(folder, sweep_text(rows[::-1]))))
            self.assertEqual(forward, backward)

    def test_swapped_ends_fail(self):
        rows = ladder()
        rows[5] = (5, rows[5][2], rows[5][1])
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(plot_tuning.TuningError):
            plot_tuning.read_sweep(self.write(folder, sweep_text(rows)))

    def test_garbled_and_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            for text in (sweep_text(ladder()[:31]), sweep_text(ladder()).replace("400000000.0", "fast", 1),
                         "band,f_low\n0,1\n", sweep_text(ladder() + [(3, 5e8, 6e8)])):
                with self.subTest(text=text[:40]), self.assertRaises(plot_tuning.TuningError):
                    plot_tuning.read_sweep(self.write(folder, text))
            with self.assertRaises(plot_tuning.TuningError):
                plot_tuning.read_sweep(Path(folder) / "absent.csv")

    def test_main_fails_without_label(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, sweep_text(ladder()))
            self.assertEqual(plot_tuning.main([str(Path(folder) / "out.png"), str(path)]), 1)


if __name__ == "__main__":
    unittest.main()
