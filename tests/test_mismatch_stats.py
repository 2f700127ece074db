import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "long/mismatch_stats.py"


def write(folder, corner, values):
    """One sample folder a value, as signoff sim leaves them; None writes a log without the figure."""
    for number, value in enumerate(values, 1):
        run = Path(folder) / f"{corner}_sample_{number}"
        run.mkdir()
        lines = ["Circuit: * run", "vref_end = 1.2"]
        if value is not None:
            lines.append(f"vref_mv = {value!r}")
        (run / "run.log").write_text("\n".join(lines) + "\n")


def run(folder, *arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder), *arguments],
                            capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout + result.stderr


class MismatchStats(unittest.TestCase):
    def test_known_sigma_in_each_range(self):
        # 1..4 then 10, 20: sigma of 1..4 with n - 1 is 1.290994
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tt", [1.0, 2.0, 3.0, 4.0, 10.0, 20.0])
            code, output = run(folder, "tt", "vref_mv", "6", "1-4", "5-6", "1-6")
        self.assertEqual(code, 0, output)
        self.assertIn("samples 1-4: n = 4, mean = 2.5, largest = 4 (sample 4), sigma = 1.291", output)
        self.assertIn("samples 5-6: n = 2, mean = 15, largest = 20 (sample 6), sigma = 7.071", output)
        spread = math.sqrt(sum((x - 40 / 6) ** 2 for x in (1, 2, 3, 4, 10, 20)) / 5)
        self.assertIn(f"sigma = {spread:.4g}", output)

    def test_largest_in_both_orders(self):
        for values, where in (([70.0, 5.0, 61.0], 1), ([5.0, 61.0, 70.0], 3)):
            with self.subTest(values=values), tempfile.TemporaryDirectory() as folder:
                write(folder, "slow_cold_vdd_3.3", values)
                code, output = run(folder, "slow_cold", "vref_mv", "3", "1-3", "--above", "60")
                self.assertEqual(code, 0, output)
                self.assertIn(f"largest = 70 (sample {where})", output)
                self.assertIn("above 60: 2", output)

    def test_each_sample_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "slow_cold", [1.25, 0.5, None])
            code, output = run(folder, "slow_cold", "vref_mv", "3", "1-3", "--each")
        self.assertEqual(code, 1, output)
        lines = [line for line in output.splitlines() if " sample " in line and ":" in line]
        self.assertEqual(lines, ["slow_cold vref_mv sample 1: 1.25", "slow_cold vref_mv sample 2: 0.5",
                                 "slow_cold vref_mv sample 3: none"])

    def test_other_corner_not_read(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tt", [1.0, 2.0])
            write(folder, "fast_hot", [100.0, 200.0])
            write(folder, "tt_high", [300.0, 400.0])
            code, output = run(folder, "tt", "vref_mv", "2", "1-2")
        self.assertEqual(code, 0, output)
        self.assertIn("mean = 1.5", output)

    def test_missing_sample_fails_and_is_named(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tt", [1.0, None, 3.0])
            code, output = run(folder, "tt", "vref_mv", "4", "1-4")
        self.assertNotEqual(code, 0)
        self.assertIn("n = 2", output)
        self.assertIn("no figure from samples [2, 4]", output)

    def test_garbled_and_absent_input_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tt", [1.0])
            (Path(folder) / "tt_sample_1" / "run.log").write_text("vref_mv = 1.2.3\n")
            code, output = run(folder, "tt", "vref_mv", "1", "1-1")
        self.assertNotEqual(code, 0)
        self.assertIn("not a number", output)
        code, output = run("/nonexistent/mismatch", "tt", "vref_mv", "1", "1-1")
        self.assertNotEqual(code, 0)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "tt", [1.0])
            code, output = run(folder, "tt", "vref_mv", "1", "1-2")
        self.assertNotEqual(code, 0)
        self.assertIn("bad range", output)


if __name__ == "__main__":
    unittest.main()
