import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = "bench/seq.sh"
FAULT = ROOT / "tests/faults/logic_ready_reset.patch"
CASES = ROOT / "tests/cases"
# wakes the bench judges: 15 settling, 12 PD or RST_N, 6 clock stops, 15 illegal codes
WAKES = 48


class Run:
    """bench/seq.sh in a folder: exit status, output and the two figures (None when not printed)."""

    def __init__(self, root, path=None):
        environment = dict(os.environ)
        if path is not None:
            environment["PATH"] = path
        with tempfile.TemporaryDirectory() as folder:
            environment["SIGNOFF_DIR"] = folder
            run = subprocess.run(["/bin/bash", str(Path(root) / SCRIPT)], cwd=root, env=environment,
                                 capture_output=True, text=True, timeout=120)
        self.status = run.returncode
        self.output = run.stdout + run.stderr
        self.figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", run.stdout, re.M)}


class Copy:
    """The sequencer, the model and the benches in a temporary folder, optionally patched."""

    def __init__(self, test, patch=None):
        self.folder = tempfile.mkdtemp()
        test.addCleanup(shutil.rmtree, self.folder)
        for part in ("bench", "rtl", "model"):
            shutil.copytree(ROOT / part, Path(self.folder) / part)
        if patch is not None:
            applied = subprocess.run(["patch", "-s", "-p1", "-d", self.folder, "-i", str(patch)],
                                     capture_output=True, text=True)
            test.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)

    def path(self, name):
        return Path(self.folder) / name


class KnownCounts(unittest.TestCase):
    def test_real_rtl_passes(self):
        run = Run(ROOT)
        self.assertEqual(run.status, 0, run.output)
        self.assertEqual(run.figures, {"failures": 0, "unknown_outputs": 0}, run.output)

    def test_fc_one_cycle_short_fails_once_a_wake(self):
        run = Run(Copy(self, CASES / "seq_fc_short.patch").folder)
        self.assertEqual(run.status, 0, run.output)
        self.assertEqual(run.figures, {"failures": WAKES, "unknown_outputs": 0}, run.output)
        self.assertEqual(run.output.count("cycles after KICK, N_FC"), WAKES)

    def test_illegal_code_to_done_is_caught(self):
        run = Run(Copy(self, CASES / "seq_illegal_done.patch").folder)
        self.assertEqual(run.status, 0, run.output)
        self.assertEqual(run.figures, {"failures": 126, "unknown_outputs": 0}, run.output)
        self.assertIn("code 5 in KICKING: outputs 001", run.output)

    def test_planted_fault_fails_both(self):
        run = Run(Copy(self, FAULT).folder)
        self.assertEqual(run.status, 0, run.output)
        self.assertEqual(run.figures, {"failures": 104, "unknown_outputs": 366}, run.output)
        self.assertIn("PD in DONE: outputs 001 1 ns after", run.output)


class BrokenRuns(unittest.TestCase):
    def assertBroken(self, run, message):
        self.assertNotEqual(run.status, 0, run.output)
        self.assertIn(message, run.output)

    def test_missing_simulator(self):
        tools = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, tools)
        for tool in ("bash", "dirname", "mktemp", "mkdir", "grep", "head", "tail", "vvp"):
            found = shutil.which(tool)
            self.assertIsNotNone(found, tool)
            (tools / tool).symlink_to(found)
        run = Run(ROOT, path=str(tools))
        self.assertBroken(run, "iverilog is missing")
        self.assertEqual(run.figures, {})

    def test_compile_error(self):
        copy = Copy(self)
        rtl = copy.path("rtl/descurve_seq.sv")
        rtl.write_text(rtl.read_text().replace("endmodule", "endmodul"))
        run = Run(copy.folder)
        self.assertBroken(run, "does not compile")
        self.assertNotIn("failures", run.figures)
        self.assertNotIn("unknown_outputs", run.figures)

    def test_bench_that_stops_early_prints_no_count(self):
        copy = Copy(self)
        copy.path("model/params/tt.txt").unlink()
        run = Run(copy.folder)
        self.assertBroken(run, "seq_tb stopped with an error")
        self.assertNotIn("failures", run.figures)
        self.assertEqual(run.figures, {"unknown_outputs": 0})

    def test_missing_figure_line(self):
        copy = Copy(self)
        bench = copy.path("bench/seq_reset_tb.sv")
        bench.write_text(bench.read_text().replace('"unknown_outputs = %0d"', '"unknown outputs: %0d"'))
        run = Run(copy.folder)
        self.assertBroken(run, "printed 0 lines of unknown_outputs")


if __name__ == "__main__":
    unittest.main()
