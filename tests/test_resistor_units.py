import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "ip"))
import resistor_units  # noqa: E402


class ResistorUnits(unittest.TestCase):
    def test_committed_netlist_is_the_generated_one(self):
        self.assertEqual((ROOT / "ip/resistor_units.spice").read_text(), resistor_units.text())

    def test_each_chain_has_its_units_in_series(self):
        text = resistor_units.text()
        for name, (units, _) in resistor_units.CHAINS.items():
            body = re.search(rf"^\.subckt {name} A B SUB\n(.*?)^\.ends {name}$", text, re.M | re.S).group(1)
            lines = [line.split() for line in body.splitlines()]
            self.assertEqual(len(lines), units)
            # A to B through each unit once, every unit the same size
            self.assertEqual(lines[0][1], "A")
            self.assertEqual(lines[-1][2], "B")
            for first, second in zip(lines, lines[1:]):
                self.assertEqual(first[2], second[1])
            self.assertEqual({tuple(line[4:]) for line in lines}, {("rppd", "w=1u", "l=8.87u", "b=0")})


if __name__ == "__main__":
    unittest.main()
