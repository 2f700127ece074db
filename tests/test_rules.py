import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/rules.py"

# LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# A substrate tie at the origin and a Metal1 stub, so every layout has the layers the script needs
TIE = (0, 0, 2, 2)
BASE = [(ACTIV, TIE), (PSD, (-0.5, -0.5, 2.5, 2.5)), (METAL1, (0, -10, 1, -9))]

# KNOWN WIDE-SPACING PAIRS
# line width, space, parallel run and partner width of the violation; the rule's limits; the least legal space
PAIRS = {
    "M1.e": dict(layer=METAL1, name="Metal1", width=0.5, space=0.2, run=2.0, partner=0.2,
                 width_limit=0.3, run_limit=1.0, legal=0.22),
    "M3.e": dict(layer=METAL3, name="Metal3", width=0.5, space=0.22, run=2.0, partner=0.2,
                 width_limit=0.39, run_limit=1.0, legal=0.24),
    "M2.f": dict(layer=METAL2, name="Metal2", width=12.0, space=0.5, run=12.0, partner=0.3,
                 width_limit=10.0, run_limit=10.0, legal=0.6),
    "TM2.bR": dict(layer=TOPMETAL2, name="TopMetal2", width=6.0, space=4.0, run=60.0, partner=2.0,
                   width_limit=5.0, run_limit=50.0, legal=5.0),
}
ORIGIN = (50, 50)
SIDES = ("left", "right", "below", "above")


def pair(rule, side="above", width=None, space=None, run=None, halves=False):
    """The rule's wide line and a partner beside it: (wide boxes, partner box), in um."""
    case = PAIRS[rule]
    width = case["width"] if width is None else width
    space = case["space"] if space is None else space
    run = case["run"] if run is None else run

    # Along and across the line, partner centred on the wide line
    length = case["run"] + 2
    start = (length - run) / 2
    cuts = [0, width / 2, width] if halves else [0, width]
    wide = [(0, low, length, high) for low, high in zip(cuts, cuts[1:])]
    if side in ("above", "right"):
        partner = (start, width + space, start + run, width + space + case["partner"])
    else:
        partner = (start, -space - case["partner"], start + run, -space)

    # Left and right run the line upwards
    def place(box):
        along1, across1, along2, across2 = box
        if side in ("left", "right"):
            along1, across1, along2, across2 = across1, along1, across2, along2
        return (ORIGIN[0] + along1, ORIGIN[1] + across1, ORIGIN[0] + along2, ORIGIN[1] + across2)

    return [(case["layer"], place(box)) for box in wide], (case["layer"], place(partner))


def draw(path, shapes, child_shapes=(), cell_name="TOP"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child_shapes:
        child = layout.create_cell("CHILD")
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))


def run(*arguments):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=300)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M)}
    return done, figures


def check(shapes, child_shapes=()):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "case.gds"
        draw(path, BASE + list(shapes), child_shapes)
        return run(path)


def nplus(x, y, width=1, height=1):
    return (ACTIV, (x, y, x + width, y + height))


class Clean(unittest.TestCase):
    def test_clean_layout_passes(self):
        shapes = [nplus(17, 0), (ACTIV, (40, 40, 41, 41)), (NWELL, (38, 38, 43, 43)), nplus(0, 40),
                  (NSD_BLOCK, (-1, 39, 2, 42))]
        for rule, case in PAIRS.items():
            wide, partner = pair(rule, space=case["legal"])
            shapes += wide + [partner]
        done, figures = check(shapes)
        self.assertEqual(figures, {"lu_b_violations": 0, "wide_space_violations": 0}, done.stdout + done.stderr)
        self.assertEqual(done.returncode, 0)


class LatchUp(unittest.TestCase):
    def assertLuB(self, shapes, count):
        done, figures = check(shapes)
        self.assertEqual(figures, {"lu_b_violations": count, "wide_space_violations": 0}, done.stdout + done.stderr)
        self.assertEqual(done.returncode, 1 if count else 0)
        self.assertEqual(done.stdout.count("LU.b N+Activ"), count)

    def test_25_um_from_tie_found(self):
        self.assertLuB([nplus(TIE[2] + 25, 0)], 1)

    def test_15_um_from_tie_passes(self):
        self.assertLuB([nplus(TIE[2] + 15, 0)], 0)

    def test_distance_is_euclidean(self):
        with self.subTest("21.2 um diagonal"):
            self.assertLuB([nplus(TIE[2] + 15, TIE[3] + 15)], 1)
        with self.subTest("17 um diagonal"):
            self.assertLuB([nplus(TIE[2] + 12, TIE[3] + 12)], 0)

    def test_far_end_of_near_area_found(self):
        self.assertLuB([nplus(TIE[2] + 15, 0, width=15)], 1)

    def test_each_far_area_counted(self):
        self.assertLuB([nplus(TIE[2] + 25, 0), nplus(TIE[2] + 25, 5), nplus(TIE[2] + 15, 10)], 2)

    def test_tie_inside_nwell_does_not_count(self):
        self.assertLuB([(NWELL, (-1, -1, 3, 3)), nplus(TIE[2] + 15, 0)], 1)


class WideSpacing(unittest.TestCase):
    def assertWide(self, shapes, found, child_shapes=()):
        """found: the rules expected, each once."""
        done, figures = check(shapes, child_shapes)
        output = done.stdout + done.stderr
        self.assertEqual(figures, {"lu_b_violations": 0, "wide_space_violations": len(found)}, output)
        self.assertEqual(done.returncode, 1 if found else 0)
        for rule in PAIRS:
            self.assertEqual(done.stdout.count(f"  {rule} {PAIRS[rule]['name']} "), found.count(rule), output)

    def test_known_violation_found_once(self):
        for rule in PAIRS:
            with self.subTest(rule):
                wide, partner = pair(rule)
                self.assertWide(wide + [partner], [rule])

    def test_two_wide_lines_one_violation(self):
        wide, _ = pair("M1.e")
        across = ORIGIN[1] + PAIRS["M1.e"]["width"] + PAIRS["M1.e"]["space"]
        self.assertWide(wide + [(METAL1, (ORIGIN[0] + 1, across, ORIGIN[0] + 3, across + 0.5))], ["M1.e"])

    def test_short_run_passes(self):
        for rule, case in PAIRS.items():
            for run_length in (0.8, case["run_limit"]):
                with self.subTest(rule, run=run_length):
                    wide, partner = pair(rule, run=run_length)
                    self.assertWide(wide + [partner], [])

    def test_narrow_line_passes(self):
        for rule, case in PAIRS.items():
            with self.subTest(rule):
                wide, partner = pair(rule, width=case["width_limit"])
                self.assertWide(wide + [partner], [])

    def test_any_side_and_order(self):
        for side in SIDES:
            for order in ("wide first", "partner first", "wide in halves", "partner in subcell"):
                with self.subTest(side=side, order=order):
                    shapes, child_shapes = [], []
                    for rule in PAIRS:
                        wide, partner = pair(rule, side, halves=order == "wide in halves")
                        if order == "partner first":
                            shapes += [partner] + wide
                        elif order == "partner in subcell":
                            shapes += wide
                            child_shapes.append(partner)
                        else:
                            shapes += wide + [partner]
                    self.assertWide(shapes, list(PAIRS), child_shapes)


class BadInput(unittest.TestCase):
    def assertFails(self, *arguments):
        done, figures = run(*arguments)
        self.assertEqual(done.returncode, 2, done.stdout + done.stderr)
        self.assertEqual(figures, {})
        self.assertIn("error:", done.stderr)

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertFails(Path(folder) / "none.gds")

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "garbled.gds"
            path.write_bytes(random.Random(1).randbytes(4096))
            self.assertFails(path)

    def test_truncated_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "truncated.gds"
            draw(path, BASE)
            path.write_bytes(path.read_bytes()[:-40])
            self.assertFails(path)

    def test_missing_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "case.gds"
            draw(path, BASE)
            self.assertFails(path, "descurve_core")

    def test_no_activ_or_metal1(self):
        with tempfile.TemporaryDirectory() as folder:
            for name, shapes in (("no Activ", [(METAL1, (0, 0, 1, 1))]), ("no Metal1", [(ACTIV, TIE)]),
                                 ("neither", [(METAL2, (0, 0, 1, 1))])):
                with self.subTest(name):
                    path = Path(folder) / "case.gds"
                    draw(path, shapes)
                    self.assertFails(path)


if __name__ == "__main__":
    unittest.main()
