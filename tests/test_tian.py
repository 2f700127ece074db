import cmath
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import tian  # noqa: E402


def two_pole(gain, pole1, pole2, source, load, frequencies):
    """Probe readings (f, v_a, i_a) for a driver -gain*H(s) behind `source` ohms into `load` ohms."""
    rows = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        amplifier = gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
        loaded = amplifier + source / load
        voltage = -loaded / (1 + loaded)
        node = 1 / (1 / load + (1 + amplifier) / source)
        rows.append((frequency, voltage, (1 + amplifier) * node / source))
    return rows


def exact_margin(gain, pole1, pole2, source, load):
    frequency = 1.0
    while True:
        s = 2j * math.pi * frequency
        loop = gain * load / (load + source) / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
        if abs(loop) <= 1:
            return frequency, 180 + math.degrees(cmath.phase(loop))
        frequency *= 1.0005


def grid(start, stop, per_decade=40):
    count = int(per_decade * math.log10(stop / start))
    return [start * 10 ** (index / per_decade) for index in range(count + 1)]


class KnownLoops(unittest.TestCase):
    def test_wide_margin(self):
        frequencies = grid(1, 1e8)
        found = tian.margin(two_pole(2000, 100, 1e6, 1e3, 3e3, frequencies))
        expected = exact_margin(2000, 100, 1e6, 1e3, 3e3)
        self.assertAlmostEqual(found[1], expected[1], delta=0.5)
        self.assertAlmostEqual(found[0] / expected[0], 1, delta=0.02)

    def test_narrow_margin(self):
        frequencies = grid(1, 1e8)
        found = tian.margin(two_pole(2000, 100, 2e4, 1e3, 3e3, frequencies))
        expected = exact_margin(2000, 100, 2e4, 1e3, 3e3)
        self.assertLess(expected[1], 30)
        self.assertAlmostEqual(found[1], expected[1], delta=0.5)

    def test_loading_counts(self):
        # The same amplifier into a lighter load has more loop gain, so less margin.
        frequencies = grid(1, 1e8)
        heavy = tian.margin(two_pole(2000, 100, 2e4, 1e3, 1e3, frequencies))
        light = tian.margin(two_pole(2000, 100, 2e4, 1e3, 1e6, frequencies))
        self.assertGreater(heavy[1], light[1] + 3)
        self.assertLess(heavy[0], light[0])

    def test_gain_below_one_fails(self):
        with self.assertRaises(SystemExit):
            tian.margin(two_pole(0.5, 100, 2e4, 1e3, 3e3, grid(1, 1e8)))


class Files(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            tian.read("/nonexistent/tian_fc_0")

    def test_garbled_row_fails(self):
        path = self.write(" 1.0e1 -1.0 0.0 1.0 0.0\n 2.0e1 -1.0 x 1.0 0.0\n")
        with self.assertRaises(SystemExit):
            tian.read(path)

    def test_short_row_fails(self):
        path = self.write(" 1.0e1 -1.0 0.0 1.0 0.0\n 2.0e1 -1.0 0.0 1.0\n")
        with self.assertRaises(SystemExit):
            tian.read(path)

    def test_empty_file_fails(self):
        with self.assertRaises(SystemExit):
            tian.read(self.write(""))


class Simulated(unittest.TestCase):
    def test_ngspice_probe_matches_known_loop(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder) / "tian_known"
            deck = (ROOT / "tests/cases/tian_known.spice").read_text().replace("$tian_output", str(output))
            (Path(folder) / "deck.spice").write_text(deck)
            subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, check=True, capture_output=True)
            frequency, degrees = tian.margin(tian.read(output))
        expected = exact_margin(2000, 100, 2e4, 1e3, 3e3)
        self.assertAlmostEqual(degrees, expected[1], delta=0.5)
        self.assertAlmostEqual(frequency / expected[0], 1, delta=0.02)


if __name__ == "__main__":
    unittest.main()
