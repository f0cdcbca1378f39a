import tempfile
import unittest
from pathlib import Path

from benches import cpu_table


def write(folder, run, text):
    path = Path(folder) / "spec" / run / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


class CpuSecondsTest(unittest.TestCase):
    def test_last_line_counts(self):
        self.assertEqual(cpu_table.cpu_seconds("x = 1\ncold_lock_cpu_s = 0.01\ncpu_s = 12.5\ncpu_s = 240\n"), 240.0)

    def test_other_figures_ignored(self):
        with self.assertRaises(cpu_table.CpuTableError):
            cpu_table.cpu_seconds("cold_lock_cpu_s = 0.011\nloop_cpu_seconds = 5\n")

    def test_garbled(self):
        for text in ("cpu_s = fast\n", "cpu_s = nan\n", "cpu_s = -3\n"):
            with self.subTest(text=text), self.assertRaises(cpu_table.CpuTableError):
                cpu_table.cpu_seconds(text)


class CollectTest(unittest.TestCase):
    def test_known_answer_and_longest_in_both_orders(self):
        for first, second in ((120, 600), (600, 120)):
            with self.subTest(first=first), tempfile.TemporaryDirectory() as folder:
                write(folder, "loop/slow", f"cpu_s = {first}\n")
                write(folder, "loop/typical", f"cpu_s = {second}\n")
                rows = cpu_table.collect(folder)
                self.assertEqual([row[0] for row in rows], ["loop/slow", "loop/typical"])
                text = cpu_table.table(rows)
                self.assertIn("12.0", text.splitlines()[-2])
                self.assertIn("(10.0 min)", text.splitlines()[-1])
                self.assertIn("loop/slow" if first > second else "loop/typical", text.splitlines()[-1])

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "ring/fast", "cpu_s = 60\n")
            write(folder, "ring/slow", "f_low_mhz = 500\n")
            self.assertEqual(cpu_table.main(["cpu_table.py", folder]), 1)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(cpu_table.main(["cpu_table.py", folder]), 1)
            self.assertEqual(cpu_table.main(["cpu_table.py", str(Path(folder) / "nothing")]), 1)


if __name__ == "__main__":
    unittest.main()
