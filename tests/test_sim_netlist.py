import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/sim_netlist.py"

# a resistor body (net_9) between VA and VSS, and a second body (net_8) beside it
NETLIST = """* descurve_core, extracted by Magic
.subckt descurve_core VDD VSS VA
X0 VA b VSS rppd l=8.87u w=1u b=0
X900 VA VA VSS VSS npn13g2 nx=1
X901 c2 c2 VSS VSS npn13G2 nx=1
X17 d VA VDD VDD sg13_hv_pmos w=10u l=5u
X950 VSS VSS VSS VSS npn13g2 nx=1
X951 VDD VDD VDD VDD sg13_hv_pmos w=1u l=5u
Cw0 VA VSS 5f
Cw1 net_9 VSS 3f
Cw2 net_9 VA 1f
Cw3 net_9 net_8 2e-15
Cw4 net_8 VSS 2f
Cw5 d VSS 1e-19
Rfloat0 net_9 0 1e15
Rfloat1 net_8 0 1e15
.ends descurve_core
"""


def run(text=None, source=None):
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "out.spice"
        if source is None:
            source = Path(folder) / "in.spice"
            source.write_bytes(text if isinstance(text, bytes) else text.encode())
        result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                                capture_output=True, text=True, timeout=30)
        output = target.read_text() if target.exists() else None
    return result, output


def capacitors(output):
    return {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in output.splitlines() if line.startswith("C")}


class SimNetlist(unittest.TestCase):
    def test_selft_on_the_npn_lines_only(self):
        result, output = run(NETLIST)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = output.splitlines()
        self.assertIn("X900 VA VA VSS VSS npn13g2 nx=1 selft=0", lines)
        self.assertIn("X901 c2 c2 VSS VSS npn13G2 nx=1 selft=0", lines)
        self.assertEqual(sum("selft" in line for line in lines), 2)
        self.assertIn("X0 VA b VSS rppd l=8.87u w=1u b=0", lines)
        self.assertIn("X17 d VA VDD VDD sg13_hv_pmos w=10u l=5u", lines)
        # the dummies, every terminal on one net, are left out
        self.assertNotIn("X950", output)
        self.assertNotIn("X951", output)
        self.assertIn("2 dummies", result.stdout)

    def test_bodies_removed_by_star_mesh(self):
        # net_8 first (two neighbours): net_9-VSS gains 2*2/4 = 1 fF; then net_9 with VSS 4, VA 1:
        # VA-VSS gains 4*1/5 = 0.8 fF
        result, output = run(NETLIST)
        found = capacitors(output)
        self.assertEqual(set(found), {("VA", "VSS")})
        self.assertAlmostEqual(found["VA", "VSS"], 5.8e-15, delta=1e-20)
        self.assertNotIn("net_9", output)
        self.assertNotIn("Rfloat", output)
        self.assertIn("2 capacitor-only nodes removed", result.stdout)
        self.assertIn("6 capacitors, 13.0 fF, became 1, 5.8 fF", result.stdout)

    def test_device_and_port_nodes_kept(self):
        # b touches a device and VDD is a port: neither is removed, though only capacitors touch VDD here
        text = NETLIST.replace("Cw5 d VSS 1e-19", "Cw5 b VSS 1f\nCw6 VDD VSS 2f")
        result, output = run(text)
        found = capacitors(output)
        self.assertAlmostEqual(found["VSS", "b"], 1e-15, delta=1e-21)
        self.assertAlmostEqual(found["VDD", "VSS"], 2e-15, delta=1e-21)

    def test_small_coupling_to_vss_at_both_ends(self):
        # 0.05 fF between the signal nets VA and d (in both orders of the names) goes to VSS from each
        # side; 0.2 fF between them and 0.05 fF to VDD stay as they are
        for pair in ("VA d", "d VA"):
            text = NETLIST.replace("Cw5 d VSS 1e-19", f"Cw5 {pair} 5e-17\nCw6 VA VDD 5e-17")
            result, output = run(text)
            self.assertEqual(result.returncode, 0, result.stderr)
            found = capacitors(output)
            self.assertEqual(set(found), {("VA", "VSS"), ("VSS", "d"), ("VA", "VDD")})
            self.assertAlmostEqual(found["VA", "VSS"], 5.85e-15, delta=1e-21)
            self.assertAlmostEqual(found["VSS", "d"], 5e-17, delta=1e-22)
            self.assertAlmostEqual(found["VA", "VDD"], 5e-17, delta=1e-22)
            self.assertIn("with 1 couplings under 0.1 fF moved to VSS", result.stdout)
        text = NETLIST.replace("Cw5 d VSS 1e-19", "Cw5 VA d 2e-16")
        found = capacitors(run(text)[1])
        self.assertEqual(set(found), {("VA", "VSS"), ("VA", "d")})
        self.assertAlmostEqual(found["VA", "d"], 2e-16, delta=1e-22)
        self.assertAlmostEqual(found["VA", "VSS"], 5.8e-15, delta=1e-21)

    def test_already_set_or_no_npn_fails(self):
        for text in (NETLIST.replace("npn13g2 nx=1", "npn13g2 nx=1 selft=1"),
                     "\n".join(line for line in NETLIST.splitlines() if "npn" not in line) + "\n"):
            result, output = run(text)
            self.assertNotEqual(result.returncode, 0)
            self.assertIsNone(output)

    def test_missing_and_garbled_fail(self):
        result, output = run(source=Path("/nonexistent/descurve_core.spice"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIsNone(output)
        for text in (bytes(range(256)) * 4, NETLIST.replace("Cw1 net_9 VSS 3f", "Cw1 net_9 VSS 3x")):
            result, output = run(text)
            self.assertNotEqual(result.returncode, 0)
            self.assertIsNone(output)


if __name__ == "__main__":
    unittest.main()
