import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/datasheet"
SCRIPT = ROOT / "doc/plot_datasheet.py"
# the Makefile's PLOT_PYTHON, Debian's Python with python3-matplotlib
PLOT_PYTHON = "/usr/bin/python3"
sys.path.insert(0, str(ROOT / "doc"))
import plot_datasheet  # noqa: E402

PNGS = ("vref_temperature.png", "wake.png", "psrr.png", "loop.png")
CASE_CORNERS = ["--corners", "tt", "slow_cold"]


def draw(*arguments):
    """The script's exit code and stderr, and the PNGs it left in a fresh folder."""
    with tempfile.TemporaryDirectory() as out:
        run = subprocess.run([PLOT_PYTHON, str(SCRIPT), *map(str, arguments), "--out", out],
                             capture_output=True, text=True, timeout=120)
        sizes = {path.name: path.stat().st_size for path in Path(out).iterdir()}
        heads = {path.name: path.read_bytes()[:8] for path in Path(out).iterdir()}
    return run, sizes, heads


class Drawn(unittest.TestCase):
    def test_typed_in_set(self):
        run, sizes, heads = draw(CASES, *CASE_CORNERS)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(sorted(sizes), sorted(PNGS))
        for name, size in sizes.items():
            self.assertEqual(heads[name], b"\x89PNG\r\n\x1a\n")
            self.assertGreater(size, 5000, name)
            self.assertLess(size, 80000, name)

    def test_one_figure(self):
        run, sizes, _ = draw(CASES, "--corners", "tt", "--figures", "psrr")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertEqual(list(sizes), ["psrr.png"])


class Refused(unittest.TestCase):
    def assertRefused(self, run, sizes, message):
        self.assertNotEqual(run.returncode, 0)
        self.assertIn(message, run.stderr)
        self.assertEqual(sizes, {}, "a figure was drawn from a partial set")

    def test_missing_folder(self):
        run, sizes, _ = draw(ROOT / "tests/cases/no_such_run", *CASE_CORNERS)
        self.assertRefused(run, sizes, "no such folder")

    def test_missing_corner(self):
        # the typed-in set has no fast_hot runs, and the default asks for all three corners
        run, sizes, _ = draw(CASES)
        self.assertRefused(run, sizes, "tc/fast_hot_vdd_3.3/tc_curve is in none of")

    def test_wake_without_its_corners(self):
        run, sizes, _ = draw(CASES, "--corners", "fast_hot", "--figures", "wake")
        self.assertRefused(run, sizes, "the wake figure needs one of tt, slow_cold")

    def test_garbled_files(self):
        garbles = {
            "a word in a row": ("psrr/tt/psrr_curve", " 1.0000000000e+04 -6.9000000000e+01 \n",
                                " 1.0000000000e+04 -6.9O00000000e+01 \n", "psrr_curve:3: not a row of numbers"),
            "a short row": ("loop/slow_cold/loop_fc_high", "-8.0000000000e+01", "",
                            "loop_fc_high:3: expected 3 columns, found 2"),
            "a column renamed": ("loop/tt/loop_fc_low", "loop_phase_deg", "loop_phase_rad",
                                 "loop_fc_low: columns frequency loop_gain_db loop_phase_rad, expected"),
            "no header": ("tc/tt_vdd_3.3/tc_curve", " temp-sweep        v(VREF)          \n", "",
                          "tc_curve: no header line"),
            "not a number": ("tc_nonl/slow_cold_vdd_3.3/tc_nonl_curve", "1.1955000000e+00", "nan",
                             "tc_nonl_curve:2: a value is not finite"),
            "a wake row cut short": ("wake/slow_cold/wake_waveforms", "0.0000000000e+00 1.0800000000e+00 \n",
                                     "1.0800000000e+00 \n", "wake_waveforms:7: expected 7 columns, found 6"),
            "temperatures out of order": ("tc/slow_cold_vdd_3.3/tc_curve", "-4.0000000000e+01", " 3.0000000000e+01",
                                          "tc_curve: temp-sweep does not rise"),
            "one row": ("psrr/slow_cold/psrr_curve", " 1.0000000000e+04 -6.1000000000e+01 \n 1.0000000000e+07 "
                        "-1.5000000000e+01 \n", "", "psrr_curve: fewer than two rows"),
        }
        for case, (name, old, new, message) in garbles.items():
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                spec = Path(folder) / "spec"
                shutil.copytree(CASES, spec)
                path = spec / name
                text = path.read_text()
                self.assertIn(old, text)
                path.write_text(text.replace(old, new, 1))
                run, sizes, _ = draw(spec, *CASE_CORNERS)
                self.assertRefused(run, sizes, message)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder) / "spec"
            shutil.copytree(CASES, spec)
            (spec / "loop/tt/loop_fc_high").unlink()
            run, sizes, _ = draw(spec, *CASE_CORNERS)
            self.assertRefused(run, sizes, "loop/tt/loop_fc_high is in none of")


class Read(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.data, _ = plot_datasheet.load([str(CASES)], plot_datasheet.FIGURES, ["tt", "slow_cold"])

    def test_psrr_is_positive_rejection(self):
        frequency, rejection = self.data[("psrr", "tt")]
        self.assertEqual(frequency, [10, 1e4, 1e7])
        self.assertEqual(rejection, [83, 69, 20])
        self.assertEqual(self.data[("psrr", "slow_cold")][1], [75, 61, 15])

    def test_loop_states_and_columns(self):
        frequency, gain_db, phase_deg = self.data[("loop_fc_low", "tt")]
        self.assertEqual(gain_db, [60, 40, -10, -60])
        self.assertEqual(phase_deg, [0, -90, -115, -175])
        _, gain_db, phase_deg = self.data[("loop_fc_high", "slow_cold")]
        self.assertEqual(gain_db, [51, 31, -19, -69])
        self.assertEqual(phase_deg, [0, -80, -105, -170])

    def test_tc_with_and_without_the_sink(self):
        temperature, vref = self.data[("tc", "tt")]
        self.assertEqual(temperature, [-40, 27, 125])
        self.assertAlmostEqual(vref[2], 1.2010, delta=1e-9)
        self.assertAlmostEqual(self.data[("tc_nonl", "tt")][1][2], 1.1999, delta=1e-9)
        self.assertAlmostEqual(self.data[("tc", "slow_cold")][1][1], 1.1970, delta=1e-9)

    def test_wake_columns_and_time_in_us(self):
        traces = self.data[("wake", "slow_cold")]
        self.assertAlmostEqual(traces["time"][4], 3.8, delta=1e-9)
        self.assertEqual(traces["VBG"][4], 1.22)
        self.assertEqual(traces["VREF"][4], 1.1)
        self.assertEqual(traces["KICK"][3], 1.08)
        self.assertEqual(traces["FC"][4], 1.08)
        self.assertEqual(traces["READY"][6], 1.08)
        self.assertEqual(traces["PD"][0], 1.08)


if __name__ == "__main__":
    unittest.main()
