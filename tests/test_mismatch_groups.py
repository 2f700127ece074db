import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "long/mismatch_groups.py"
# the netlists of one design, frozen so that the counts below stay known
IP = ROOT / "tests/cases/mismatch_groups/ip"
sys.path.insert(0, str(ROOT / "long"))
import mismatch_groups  # noqa: E402

GROUPS = ["all", "array", "nl", "ota", "mp", "resistors", "bias", "rest"]
SIX = ("XMP1", "XMP2", "XMP3", "XMP4", "XMPT", "XMSN")


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def copy_ip(folder):
    shutil.copytree(IP, Path(folder) / "ip")
    return Path(folder) / "ip"


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))


class Rewrite(unittest.TestCase):
    def test_switch_off_known_lines(self):
        self.assertEqual(mismatch_groups.switch_off("XM1 d g s b sg13_hv_nmos w=1u l=1u\n"),
                         "XM1 d g s b sg13_hv_nmos w=1u l=1u mm_ok=0\n")
        self.assertEqual(mismatch_groups.switch_off("XR1 a b c rppd w=1u l=2u    $ note\n"),
                         "XR1 a b c rppd w=1u l=2u mm_ok=0    $ note\n")

    def test_group_mp_on_the_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            ip = copy_ip(folder)
            code, output = run("rewrite", folder, "mp")
            self.assertEqual(code, 0, output)
            self.assertIn("mp: 6 kit device lines keep their mismatch, 594 get mm_ok=0", output)
            changed = 0
            for path in sorted(IP.glob("*.spice")):
                before = path.read_text().splitlines()
                after = (ip / path.name).read_text().splitlines()
                self.assertEqual(len(before), len(after))
                for old, new in zip(before, after):
                    if old != new:
                        changed += 1
                        self.assertEqual(new.count("mm_ok=0"), 1)
                        self.assertEqual(new.replace(" mm_ok=0", "", 1), old)
                        if path.name == "kuijk.spice":
                            self.assertNotIn(new.split()[0], SIX)
            self.assertEqual(changed, 594)
            kuijk = (ip / "kuijk.spice").read_text()
            for name in SIX:
                line = next(line for line in kuijk.splitlines() if line.startswith(name + " "))
                self.assertIn("sg13_hv_pmos", line)
                self.assertNotIn("mm_ok", line)
            # the inline comment stays behind the new parameter
            self.assertIn("XMCS   PRESET CASCODE COLLECTOR VSS sg13_hv_nmos w=8u l=1u ng=1 mm_ok=0    $ twice",
                          (ip / "startup.spice").read_text())

    def test_all_none_and_tile(self):
        with tempfile.TemporaryDirectory() as folder:
            ip = copy_ip(folder)
            code, output = run("rewrite", folder, "all")
            self.assertEqual(code, 0, output)
            for path in IP.glob("*.spice"):
                self.assertEqual(path.read_text(), (ip / path.name).read_text())
            code, output = run("rewrite", folder, "none")
            self.assertIn("0 kit device lines keep their mismatch, 600 get mm_ok=0", output)
        with tempfile.TemporaryDirectory() as folder:
            ip = copy_ip(folder)
            code, output = run("rewrite", folder, "array")
            self.assertEqual(code, 0, output)
            tile = (ip / "kuijk.spice").read_text().split(".ends descurve_npn_tile")[0]
            self.assertEqual(tile.count("npn13G2 Nx=1 selft=0\n"), 16)
            self.assertNotIn("mm_ok", tile)
            self.assertIn("XQ1  vbe vbe VSS VSS npn13G2 Nx=1 selft=0 mm_ok=0", (ip / "nl.spice").read_text())

    def test_line_with_mm_ok_fails_and_nothing_is_written(self):
        with tempfile.TemporaryDirectory() as folder:
            ip = copy_ip(folder)
            edit(ip / "kuijk.spice", "XMP1  VBG  VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1",
                 "XMP1  VBG  VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1 mm_ok=1")
            before = (ip / "bias.spice").read_text()
            code, output = run("rewrite", folder, "array")
            self.assertNotEqual(code, 0)
            self.assertIn("already carries mm_ok", output)
            self.assertIn("kuijk.spice", output)
            self.assertEqual((ip / "bias.spice").read_text(), before)

    def test_garbled_or_missing_input_fails(self):
        cases = [
            ("kuijk.spice", "XMPT  IMP  VG VDD VDD sg13_hv_pmos w=4u l=2u ng=1\n", "", "no device XMPT"),
            ("kuijk.spice", "XMPT  IMP  VG", "XMPX  IMP  VG", "XMPX: 0 groups match"),
            ("bias.spice", "XMN1 SU SU VSS VSS sg13_hv_nmos", "XMN1 SU SU VSS VSS pnpMPA", "neither a checked kit device"),
            ("ota.spice", "XM1 tail VBP VDD VDD", "M1 tail VBP VDD VDD", "no kit subcircuit"),
            ("nl.spice", "XMI2 IMP IMP VSS VSS sg13_hv_nmos w=1u l=20u ng=1",
             "XMI2 IMP IMP VSS VSS sg13_hv_nmos w=1u\n+ l=20u ng=1", "continuation"),
        ]
        for name, old, new, message in cases:
            with self.subTest(message=message), tempfile.TemporaryDirectory() as folder:
                ip = copy_ip(folder)
                edit(ip / name, old, new)
                code, output = run("rewrite", folder, "ota")
                self.assertNotEqual(code, 0, output)
                self.assertIn(message, output)
        with tempfile.TemporaryDirectory() as folder:
            code, output = run("rewrite", folder, "ota")
            self.assertNotEqual(code, 0)
            self.assertIn("no ip/*.spice", output)
            ip = copy_ip(folder)
            (ip / "ctrl.spice").unlink()
            code, output = run("rewrite", folder, "ota")
            self.assertNotEqual(code, 0)
            self.assertIn("no ip/ctrl.spice", output)
            code, output = run("rewrite", folder, "emitters")
            self.assertNotEqual(code, 0)
            self.assertIn("no group emitters", output)


def write_run(folder, name, figures):
    run_folder = Path(folder) / name
    run_folder.mkdir(parents=True)
    lines = ["Circuit: * run"] + [f"{key} = {value!r}" if isinstance(value, float) else f"{key} = {value}"
                                  for key, value in figures.items()]
    (run_folder / "run.log").write_text("\n".join(lines) + "\n")


def write_group(top, group, corner, vref, tc, hot, cold, nominal_tc=5.0):
    spec = Path(top) / group / "build/sim/spec"
    for number, value in enumerate(vref, 1):
        write_run(spec / "mismatch", f"{corner}_temp_27.0_vdd_3.3_sample_{number}",
                  {} if value is None else {"vref_mv": value})
    for number, (t, h, c) in enumerate(zip(tc, hot, cold), 1):
        write_run(spec / "tc", f"{corner}_temp_27.0_vdd_3.3_sample_{number}",
                  {"tc_ppm": t, "vref_hot_v": h, "vref_cold_v": c})
    write_run(spec / "tc", f"{corner}_temp_27.0_vdd_3.3",
              {"tc_ppm": nominal_tc, "vref_hot_v": 1.2, "vref_cold_v": 1.2})


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((x - mean) ** 2 for x in values) / (len(values) - 1))


class Reduce(unittest.TestCase):
    def tree(self, top, corners=("tt",)):
        for corner in corners:
            for index, group in enumerate(GROUPS):
                # "all": spread 2 in VREF; each group a spread of its own
                step = 2.0 if group == "all" else 0.5 * index
                write_group(top, group, corner, [1200 - step, 1200, 1200 + step],
                            [10.0, 20.0 + index, 70.0 if group == "all" else 30.0],
                            [1.2010, 1.2020, 1.2030], [1.2000, 1.2000, 1.2000])

    def test_known_table(self):
        with tempfile.TemporaryDirectory() as top:
            self.tree(top)
            code, output = run("reduce", top, 3, "--corners", "tt")
            self.assertEqual(code, 0, output)
            table = (Path(top) / "table.md").read_text()
            self.assertEqual(table, output)
            # all: VREF sigma 2, TC 10, 20, 70 -> mean 33.3, sigma 32.15, max 70 (sample 3), one above 60
            self.assertIn(f"| all | tt | 3 | 1200.0 | 2.00 | 33.3 | {sigma([10, 20, 70]):.1f} | 70.0 (3) | 1 of 3 | 1.00 |", table)
            # array (index 1): VREF sigma 0.5 -> 6 % of 4; slope 1, 2, 3 mV -> sigma 1
            self.assertIn("| array | tt | 3 | 1200.0 | 0.50 |", table)
            self.assertIn("| array | tt | 6 % |", table)
            # sum of VREF variances: 0.25 * (1 + 4 + 9 + 16 + 25 + 36 + 49) = 35 against 4
            self.assertIn("| sum of groups | tt | 875 % |", table)
            self.assertIn(f"| root of the sum against all (sigma) | tt | {math.sqrt(35):.2f} against 2.00 |", table)

    def test_missing_sample_fails_and_is_named(self):
        with tempfile.TemporaryDirectory() as top:
            self.tree(top)
            shutil.rmtree(Path(top) / "ota/build/sim/spec/mismatch/tt_temp_27.0_vdd_3.3_sample_2")
            code, output = run("reduce", top, 3, "--corners", "tt")
            self.assertNotEqual(code, 0)
            self.assertIn("ota tt vref_mv: no figure from samples [2]", output)
            self.assertIn("| ota | tt | 2 |", output)

    def test_garbled_value_missing_group_and_moved_nominal_fail(self):
        with tempfile.TemporaryDirectory() as top:
            self.tree(top)
            log = Path(top) / "nl/build/sim/spec/tc/tt_temp_27.0_vdd_3.3_sample_1/run.log"
            log.write_text(log.read_text().replace("tc_ppm = 10.0", "tc_ppm = 1.0.0"))
            code, output = run("reduce", top, 3, "--corners", "tt")
            self.assertNotEqual(code, 0)
            self.assertIn("not a number", output)
        with tempfile.TemporaryDirectory() as top:
            self.tree(top)
            shutil.rmtree(Path(top) / "bias")
            code, output = run("reduce", top, 3, "--corners", "tt")
            self.assertNotEqual(code, 0)
            self.assertIn("no folder", output)
        with tempfile.TemporaryDirectory() as top:
            self.tree(top)
            log = Path(top) / "mp/build/sim/spec/tc/tt_temp_27.0_vdd_3.3/run.log"
            log.write_text(log.read_text().replace("tc_ppm = 5.0", "tc_ppm = 5.1"))
            code, output = run("reduce", top, 3, "--corners", "tt")
            self.assertNotEqual(code, 0)
            self.assertIn("mp tt: the nominal tc run differs from all's in tc_ppm", output)

    def test_two_folders_for_one_sample_fail(self):
        with tempfile.TemporaryDirectory() as top:
            self.tree(top)
            write_run(Path(top) / "all/build/sim/spec/mismatch", "tt_sample_1", {"vref_mv": 1.0})
            code, output = run("reduce", top, 3, "--corners", "tt")
            self.assertNotEqual(code, 0)
            self.assertIn("two folders for tt sample 1", output)


class Zero(unittest.TestCase):
    def test_one_value_passes_a_spread_fails(self):
        with tempfile.TemporaryDirectory() as top:
            write_group(top, "none", "tt", [1201.9044576, 1201.9044603, 1201.9044629],
                        [5.25, 5.25, 5.25], [1.2017] * 3, [1.2009] * 3, nominal_tc=5.46)
            code, output = run("zero", Path(top) / "none", 3, "--corners", "tt")
            self.assertEqual(code, 0, output)
            self.assertIn("none tt tc_ppm: 5.25 in 3 samples, spread 0; nominal run 5.46, difference -0.21", output)
        with tempfile.TemporaryDirectory() as top:
            write_group(top, "none", "tt", [1201.9, 1202.0, 1201.9], [5.25] * 3, [1.2017] * 3, [1.2009] * 3)
            code, output = run("zero", Path(top) / "none", 3, "--corners", "tt")
            self.assertNotEqual(code, 0)
            self.assertIn("not one value", output)
        with tempfile.TemporaryDirectory() as top:
            write_group(top, "none", "tt", [1201.9, None, 1201.9], [5.25] * 3, [1.2017] * 3, [1.2009] * 3)
            code, output = run("zero", Path(top) / "none", 3, "--corners", "tt")
            self.assertNotEqual(code, 0)
            self.assertIn("no figure from samples [2]", output)


if __name__ == "__main__":
    unittest.main()
