import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import float_mv  # noqa: E402

SCRIPT = str(ROOT / "bench/float_mv.py")
VDD = 3.3
# ten nodes with a DC path: the same voltage against VSS in both runs
HELD = [(f"xdut.held{number}", 0.3 * number) for number in range(10)]


def runs(moving=(), at_node_zero=(), missing=None):
    """Vectors (name, type, value) of the VSS run and the VDD run: each (name, mV) in moving moves
    by mV against VSS, and each name in at_node_zero stays at node 0, as a floating node does."""
    result = []
    for vss in (0.0, -VDD):
        vectors = [("v(vss)", "voltage", vss)]
        vectors += [(f"v({name})", "voltage", vss + volts) for name, volts in HELD]
        vectors += [(f"v({name})", "voltage", vss + 1 + (millivolts / 1000 if vss else 0))
                    for name, millivolts in moving]
        vectors += [(f"v({name})", "voltage", 0.0) for name in at_node_zero]
        vectors += [("idd", "notype", 10.0), ("i(vdd)", "current", -1e-11)]
        result.append(vectors)
    if missing:
        result[1] = [vector for vector in result[1] if vector[0] != f"v({missing})"]
    return result


def raw(vectors):
    """An ngspice ASCII raw file of one operating point, as `write` gives it."""
    lines = ["Title: * case", "Date: today", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    lines += [f"{' 0' if index == 0 else ''}\t{value:.15e}" for index, (_, _, value) in enumerate(vectors)]
    return "\n".join(lines) + "\n\n"


class Cases(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def shifts(self, pair):
        low, high = (float_mv.read(self.write(raw(vectors))) for vectors in pair)
        return float_mv.shifts(low, high)


class KnownAnswers(Cases):
    def test_floating_node_reads_vdd(self):
        result = self.shifts(runs(at_node_zero=["xdut.island"]))
        self.assertAlmostEqual(result["xdut.island"], 3300, delta=0.01)
        self.assertLess(max(value for name, value in result.items() if name != "xdut.island"), 1e-6)
        files = [self.write(raw(vectors)) for vectors in runs(at_node_zero=["xdut.island"])]
        printed = subprocess.run([sys.executable, SCRIPT, *files], check=True, capture_output=True,
                                 text=True).stdout
        self.assertIn("float_mv = 3300\n", printed)
        self.assertIn("worst node: xdut.island: 3300.000 mV", printed)

    def test_larger_of_unequal_shifts_in_both_orders(self):
        moving = [("xdut.small", 40.0), ("xdut.large", -250.0)]
        for order in (moving, moving[::-1]):
            name, shift = float_mv.ranked(self.shifts(runs(order)))[0]
            self.assertEqual(name, "xdut.large")
            self.assertAlmostEqual(shift, 250, delta=1e-6)

    def test_thermal_and_model_unknowns_excluded(self):
        unknowns = ["xdut.xq1.xq7.t", "xdut.xr1.dt", "n.xdut.xm1.nsg13_hv_nmos#noi",
                    "n.xdut.xr1.nr1#flow(b_re1)"]
        result = self.shifts(runs([("xdut.out", 12.0)], at_node_zero=unknowns))
        self.assertEqual(float_mv.ranked(result)[0][0], "xdut.out")
        self.assertAlmostEqual(float_mv.ranked(result)[0][1], 12, delta=1e-6)
        self.assertEqual(len(result), len(HELD) + 1)

    def test_node_zero_not_moved_fails(self):
        low, _ = runs()
        with self.assertRaises(SystemExit):
            self.shifts([low, low])

    def test_fewer_than_ten_nodes_fails(self):
        few = [[vector for vector in vectors if vector[0] != "v(xdut.held9)"] for vectors in runs()]
        with self.assertRaises(SystemExit):
            self.shifts(few)


class Files(Cases):
    def test_missing_file_fails(self):
        with self.assertRaises(SystemExit):
            float_mv.read("/nonexistent/float_vss")
        run = subprocess.run([sys.executable, SCRIPT, "/nonexistent/float_vss", "/nonexistent/float_vdd"],
                             capture_output=True, text=True)
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("float_mv =", run.stdout)

    def test_garbled_value_fails(self):
        for word in ("3.0000x0e-01", "nan"):
            text = raw(runs()[0]).replace(f"{0.3:.15e}", word)
            with self.assertRaises(SystemExit):
                float_mv.read(self.write(text))

    def test_garbled_variable_line_fails(self):
        text = raw(runs()[0]).replace("\t1\tv(xdut.held0)\tvoltage", "\t1 v(xdut.held0)")
        with self.assertRaises(SystemExit):
            float_mv.read(self.write(text))

    def test_truncated_file_fails(self):
        text = raw(runs()[0])
        for cut in (len(text) - 30, text.index("Variables:") + 30, 40):
            with self.assertRaises(SystemExit):
                float_mv.read(self.write(text[:cut]))

    def test_node_missing_from_one_run_fails(self):
        with self.assertRaises(SystemExit):
            self.shifts(runs([("xdut.gone", 3.0)], missing="xdut.gone"))


class Simulated(unittest.TestCase):
    def test_ngspice_capacitor_only_node_reads_vdd(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "deck.spice").write_text((ROOT / "tests/cases/float_known.spice").read_text())
            subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, check=True, capture_output=True)
            result = float_mv.shifts(float_mv.read(Path(folder) / "float_vss"),
                                     float_mv.read(Path(folder) / "float_vdd"))
        self.assertEqual(len(result), 12)
        self.assertAlmostEqual(result["island"], 1000 * VDD, delta=10)
        self.assertLess(max(value for name, value in result.items() if name != "island"), 1)


if __name__ == "__main__":
    unittest.main()
