import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DROP = ROOT / "long/drop_caps.py"
TABLE = ROOT / "long/psrr_table.py"

NETLIST = """* descurve_core, extracted by Magic
.subckt descurve_core VDD VSS VG
X17 d VG VDD VDD sg13_hv_pmos w=10u l=5u
Cw0 VDD va 1.5e-15
Cw1 vb VDD 2e-15
Cw2 va vb 8.4e-14
Cw3 VDD VG 5e-14
Cw4 va VSS 1e-15
Cw5 VDD va 5e-16
.ends descurve_core
"""
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hot", "fast_cold", "fast_hot_low", "slow_cold_high", "ss_bcs",
           "ff_wcs"]


def drop(text, *pairs):
    with tempfile.TemporaryDirectory() as folder:
        source, target = Path(folder) / "in.spice", Path(folder) / "out.spice"
        if text is not None:
            source.write_text(text)
        result = subprocess.run([sys.executable, str(DROP), str(source), str(target), *pairs],
                                capture_output=True, text=True, timeout=30)
        output = target.read_text() if target.exists() else None
    return result, output


def csv_text(values, extra=""):
    rows = ["row,where,value,unit,netlist"] + [f"psrr_db,{corner},{value},dB,schematic"
                                               for corner, value in values.items()]
    return "\n".join(rows) + "\n" + extra


def table(*texts):
    with tempfile.TemporaryDirectory() as folder:
        paths = []
        for index, text in enumerate(texts):
            path = Path(folder) / f"values{index}.csv"
            if text is not None:
                path.write_text(text)
            paths.append(str(path))
        return subprocess.run([sys.executable, str(TABLE), *paths], capture_output=True, text=True, timeout=30)


class DropCaps(unittest.TestCase):
    def test_removes_both_pairs_in_either_order_and_keeps_the_rest(self):
        result, output = drop(NETLIST, "VDD:va", "VDD:vb")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = output.splitlines()
        for name in ("Cw0", "Cw1", "Cw5"):
            self.assertFalse(any(line.startswith(name + " ") for line in lines), name)
        for name in ("Cw2", "Cw3", "Cw4", "X17", ".subckt", ".ends"):
            self.assertTrue(any(line.startswith(name) for line in lines), name)
        # 1.5 + 0.5 fF between VDD and va, 2 fF between VDD and vb
        self.assertIn("VDD-va 2.00 fF, VDD-vb 2.00 fF removed", result.stdout)

    def test_a_pair_with_no_capacitor_fails(self):
        result, output = drop(NETLIST, "VDD:va", "VDD:VA")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no capacitor between VDD-VA", result.stderr)
        self.assertIsNone(output)

    def test_missing_netlist_fails(self):
        result, output = drop(None, "VDD:va")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_garbled_netlist_fails(self):
        result, _ = drop("Cw0 VDD va 1.5e-15\n", "VDD:va")
        self.assertIn("no .subckt", result.stderr)
        result, _ = drop(NETLIST.replace("Cw0 VDD va 1.5e-15", "Cw0 VDD va 1.5f"), "VDD:va")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a plain number", result.stderr)
        result, _ = drop(NETLIST, "VDD")
        self.assertIn("not a pair of nets", result.stderr)


class PsrrTable(unittest.TestCase):
    def setUp(self):
        self.schematic = {corner: 70.0 + index for index, corner in enumerate(CORNERS)}
        self.extracted = {corner: 65.0 + index for index, corner in enumerate(CORNERS)}
        self.dropped = {corner: 64.5 + index for index, corner in enumerate(CORNERS)}

    def test_known_table(self):
        result = table(csv_text(self.schematic), csv_text(self.extracted, "vref_v,tt,1.2,V,schematic\n"),
                       csv_text(self.dropped))
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertIn("| tt | 70.0 | 65.0 | 64.5 | 5.0 |", lines)
        self.assertIn("| ff_wcs | 78.0 | 73.0 | 72.5 | 5.0 |", lines)
        self.assertEqual(lines[-1], "| least | 70.0 | 65.0 | 64.5 | 5.0 largest |")
        self.assertEqual(len(lines), 2 + len(CORNERS) + 1)

    def test_missing_corner_fails(self):
        del self.extracted["ss_bcs"]
        result = table(csv_text(self.schematic), csv_text(self.extracted), csv_text(self.dropped))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no psrr_db at ss_bcs", result.stderr)

    def test_garbled_value_fails(self):
        self.dropped["tt"] = "nan"
        result = table(csv_text(self.schematic), csv_text(self.extracted), csv_text(self.dropped))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("not a number", result.stderr)

    def test_missing_file_fails(self):
        result = table(csv_text(self.schematic), None, csv_text(self.dropped))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("cannot read", result.stderr)

    def test_repeated_corner_fails(self):
        text = csv_text(self.schematic, "psrr_db,tt,71.0,dB,schematic\n")
        result = table(text, csv_text(self.extracted), csv_text(self.dropped))
        self.assertIn("psrr_db at tt twice", result.stderr)


if __name__ == "__main__":
    unittest.main()
