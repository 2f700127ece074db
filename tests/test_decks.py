import cmath
import math
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
# the deck's own temperature sweep
SWEEP = range(-40, 126, 5)

TC = dict(vref_room=1.2, tilt=0, curve=0, sink_room=408e-9, sink_slope=4e-9)
ANALOG = dict(vref_room=1.2, pd_vref=3e-3, sleep_load=33e6, active_load=330e3, psrr_gain=0, psrr_pole=1e12,
              vbp_rail=5e-3, vbn_rail=3e-3, vcp_rail=8e-3, vcn_rail=2e-3, vg_rail=12e-3, start_vdd=2.5)
WAKE = dict(wake=5e-6, kick_start=0.5e-6, kick_end=1.5e-6, fc_start=1.5e-6, fc_end=4e-6, ready_falls=0,
            vref_final=1.21, settle=0.4e-6, vref_bump=0, bump_early=1e-3, bump_late=-3e-3, vbg_bump=40e-3, vbg_late=80e-3,
            load=300e3)
CLOCK = dict(kick_start=0.3e-6, kick_end=1.5e-6, fc_start=1.4e-6, fc_end=6.6e-6, wake=7.35e-6, ready_never=0)
LOOP = dict(vref_room=1.2, loop_gain=1000, pole1=1e3, pole2=1e6, source_r=10e3, load_r=90e3)


def known_loop(gain, frequency):
    """Loop gain of standin_loop: gain into the source/load divider, poles at 1 kHz and 1 MHz."""
    s = 1j * frequency
    return gain * 0.9 / ((1 + s / LOOP["pole1"]) * (1 + s / LOOP["pole2"]))


class Run:
    """One bench deck run on a stand-in: its printed figures (`name = number`) and meas results."""

    def __init__(self, bench, standin, params):
        lines = (ROOT / "bench" / f"{bench}.spice").read_text().splitlines()
        deck = [lines[0], ".param vdd=3.3 vddd=1.2", ".temp 27"]
        deck += [f".param {name}={value!r}" for name, value in params.items()]
        design = [line for line in lines[1:] if line.lower().startswith(".include ip/")]
        if not design:
            raise AssertionError(f"bench/{bench}.spice includes nothing from ip/")
        deck.append(f".include {CASES / standin}.spice")
        # the bench's own parts (its clock) from the project, wherever ngspice runs
        deck += [re.sub(r"^\.include bench/", f".include {ROOT}/bench/", line) for line in lines[1:]
                 if line not in design]
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
            (Path(folder) / "deck.spice").write_text("\n".join(deck) + "\n")
            run = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder,
                                 capture_output=True, text=True, timeout=120)
            self.files = {path.name: path.read_text() for path in Path(folder).iterdir()
                          if path.name not in ("deck.spice", ".spiceinit")}
        if run.returncode != 0:
            raise AssertionError(f"ngspice on {bench} failed:\n{run.stderr[-2000:]}")
        self.output = run.stdout
        self.errors = run.stderr
        # print writes `name = number`; meas pads its name and writes two spaces after `=`
        self.figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M)}
        self.measures = {name: float(value) for name, value in re.findall(r"^(\w+) {2,}= +(\S+)", run.stdout, re.M)}


def curve(run, name):
    """(header, rows) of a wrdata file written with wr_vecnames."""
    lines = run.files[name].splitlines()
    return lines[0].split(), [[float(word) for word in line.split()] for line in lines[1:]]


def box(vref):
    """(tc_ppm, bow_mv) of the box method over the deck's sweep."""
    values = [vref(temperature) for temperature in SWEEP]
    spread = max(values) - min(values)
    return 1e6 * spread / (vref(27) * 165), 1000 * spread


def known_vref(vref_room, tilt, curve):
    return lambda temperature: vref_room + tilt * (temperature - 27) + curve * ((temperature - 27) / 100) ** 2


class DeckTest(unittest.TestCase):
    def assertClose(self, found, expected, relative):
        self.assertAlmostEqual(found, expected, delta=abs(expected) * relative)

    def assertNothingPrinted(self, run, names):
        for name in names:
            self.assertNotIn(name, run.figures)


class Tc(DeckTest):
    def run_tc(self, **params):
        return Run("tc", "standin_tc", dict(TC, **params))

    def test_bow_up(self):
        run = self.run_tc(curve=2e-3)
        vref = known_vref(1.2, 0, 2e-3)
        tc_ppm, bow_mv = box(vref)
        self.assertAlmostEqual(bow_mv, 1.92, delta=1e-3)
        self.assertClose(run.figures["tc_ppm"], tc_ppm, 1e-4)
        self.assertClose(run.figures["bow_mv"], bow_mv, 1e-4)
        self.assertAlmostEqual(run.figures["vref_cold_v"], vref(-40), delta=1e-6)
        self.assertAlmostEqual(run.figures["vref_hot_v"], vref(125), delta=1e-6)

    def test_sunk_current_reads_positive(self):
        # sink 408 nA + 4 nA/K from 27 C: 800 nA at 125 C, 400 nA at 25 C, 140 nA at -40 C
        run = self.run_tc(curve=2e-3)
        self.assertAlmostEqual(run.figures["inl_na"], 800, delta=0.1)
        self.assertAlmostEqual(run.figures["inl_room_na"], 400, delta=0.1)
        self.assertAlmostEqual(run.figures["inl_cold_na"], 140, delta=0.1)

    def test_extremes_in_either_place(self):
        # bow down puts the maximum inside the sweep and the minimum at 125 C; a tilt puts them at the ends
        for tilt, curve in ((0, -2e-3), (10e-6, 0), (-10e-6, 0)):
            with self.subTest(tilt=tilt, curve=curve):
                run = self.run_tc(tilt=tilt, curve=curve)
                vref = known_vref(1.2, tilt, curve)
                tc_ppm, bow_mv = box(vref)
                self.assertClose(run.figures["tc_ppm"], tc_ppm, 1e-4)
                self.assertClose(run.figures["bow_mv"], bow_mv, 1e-4)
                self.assertAlmostEqual(run.figures["vref_cold_v"], vref(-40), delta=1e-6)
                self.assertAlmostEqual(run.figures["vref_hot_v"], vref(125), delta=1e-6)
        # the known answer against a hand figure: 1.65 mV over 1.2 V and 165 K
        self.assertClose(box(known_vref(1.2, 10e-6, 0))[0], 8.3333, 1e-4)

    def test_curve_file(self):
        run = self.run_tc(tilt=10e-6, curve=2e-3)
        header, rows = curve(run, "tc_curve")
        self.assertEqual(header, ["temp-sweep", "v(VREF)"])
        self.assertEqual([row[0] for row in rows], list(SWEEP))
        vref = known_vref(1.2, 10e-6, 2e-3)
        for temperature, value in rows:
            self.assertAlmostEqual(value, vref(temperature), delta=1e-6)

    def test_dead_core_prints_nothing(self):
        run = self.run_tc(vref_room=0.5)
        self.assertAlmostEqual(run.measures["vmax"], 0.5, delta=1e-6)
        self.assertNothingPrinted(run, ["tc_ppm", "bow_mv", "vref_cold_v", "vref_hot_v", "inl_na",
                                        "inl_room_na", "inl_cold_na"])
        self.assertNotIn("tc_curve", run.files)

    def test_core_dead_only_when_cold_prints_nothing(self):
        # 1.2 V at 27 and 125 C, 0.95 V at -40 C
        run = self.run_tc(tilt=2.2162e-3, curve=-0.22614)
        self.assertAlmostEqual(run.measures["vcold"], 0.95, delta=1e-3)
        self.assertAlmostEqual(run.measures["vnom"], 1.2, delta=1e-3)
        self.assertNothingPrinted(run, ["tc_ppm", "bow_mv", "inl_na"])


class TcNonl(DeckTest):
    def test_known_curves(self):
        for tilt, curve in ((0, 2e-3), (0, -2e-3), (10e-6, 0), (-10e-6, 0)):
            with self.subTest(tilt=tilt, curve=curve):
                run = Run("tc_nonl", "standin_tc", dict(TC, tilt=tilt, curve=curve))
                tc_ppm, bow_mv = box(known_vref(1.2, tilt, curve))
                self.assertClose(run.figures["tc_ppm"], tc_ppm, 1e-4)
                self.assertClose(run.figures["bow_mv"], bow_mv, 1e-4)

    def test_curve_file(self):
        run = Run("tc_nonl", "standin_tc", dict(TC, tilt=-10e-6, curve=-2e-3))
        header, rows = curve(run, "tc_nonl_curve")
        self.assertEqual(header, ["temp-sweep", "v(VREF)"])
        self.assertEqual([row[0] for row in rows], list(SWEEP))
        vref = known_vref(1.2, -10e-6, -2e-3)
        for temperature, value in rows:
            self.assertAlmostEqual(value, vref(temperature), delta=1e-6)

    def test_dead_core_prints_nothing(self):
        run = Run("tc_nonl", "standin_tc", dict(TC, vref_room=0.5))
        self.assertAlmostEqual(run.measures["vmin"], 0.5, delta=1e-6)
        self.assertNothingPrinted(run, ["tc_ppm", "bow_mv"])
        self.assertNotIn("tc_nonl_curve", run.files)


class Wake(DeckTest):
    def run_wake(self, **params):
        return Run("wake", "standin_descurve", dict(WAKE, **params))

    def test_known_wake(self):
        run = self.run_wake()
        figures = run.figures
        self.assertAlmostEqual(figures["wake_us"], 5.0, delta=0.005)
        self.assertAlmostEqual(figures["kick_start_us"], 0.5, delta=0.005)
        self.assertAlmostEqual(figures["kick_end_us"], 1.5, delta=0.005)
        self.assertAlmostEqual(figures["fc_start_us"], 1.5, delta=0.005)
        self.assertAlmostEqual(figures["fc_end_us"], 4.0, delta=0.005)
        self.assertAlmostEqual(figures["vref_v"], 1.21, delta=1e-6)
        self.assertAlmostEqual(figures["vref_final_v"], 1.21, delta=1e-6)
        self.assertAlmostEqual(figures["idd_active_ua"], 1e6 * 3.3 / (300e3 + 1), delta=1e-3)
        # VREF still settling (0.4 us) when fc ends 4 us after PD
        self.assertAlmostEqual(figures["fc_error_mv"], 1210 * math.exp(-4 / 0.4), delta=0.002)
        # the 40 mV VBG bump before READY counts, the 80 mV one after READY does not
        self.assertAlmostEqual(figures["vbg_peak_v"], 1.21 * (1 - math.exp(-4 / 0.4)) + 0.04, delta=2e-4)

    def test_vref_peak_before_ready_only(self):
        # a 50 mV bump at 5 us counts; the 100 mV one at 15 us comes after READY and does not
        run = self.run_wake(vref_bump=0.05, bump_late=0.1)
        vref_5us = 1.21 * (1 - math.exp(-3 / 0.4))
        self.assertAlmostEqual(run.figures["vref_peak_v"], vref_5us + 0.05, delta=2e-4)
        # with no bump the peak is VREF at READY, below the final value
        run = self.run_wake(bump_late=0.1)
        self.assertAlmostEqual(run.figures["vref_peak_v"], 1.21 * (1 - math.exp(-5 / 0.4)), delta=2e-4)

    def test_larger_excursion_after_ready_in_both_orders(self):
        for early, late in ((1e-3, -3e-3), (-3e-3, 1e-3)):
            with self.subTest(early=early, late=late):
                run = self.run_wake(bump_early=early, bump_late=late)
                self.assertAlmostEqual(run.figures["ready_error_mv"], 3.0, delta=0.005)

    def test_vref_off_at_ready_prints_nothing(self):
        # VREF settles at 9.38 us, so it is 0.5 V at READY
        run = self.run_wake(settle=9.379e-6)
        self.assertAlmostEqual(run.measures["vref_ready"], 0.5, delta=1e-3)
        self.assertNothingPrinted(run, ["wake_us", "ready_error_mv", "vref_v", "idd_active_ua"])

    def test_dead_part_prints_nothing(self):
        run = self.run_wake(vref_final=0.5)
        self.assertIn("t_ready", run.measures)
        self.assertNothingPrinted(run, ["wake_us", "ready_error_mv", "vref_v", "idd_active_ua"])

    def test_falling_ready_prints_nothing(self):
        # READY only falls: the rising-edge measures fail and the guard prints nothing
        run = self.run_wake(ready_falls=1)
        self.assertIn("t_pd", run.measures)
        self.assertNotIn("t_ready", run.measures)
        self.assertNothingPrinted(run, ["wake_us", "ready_error_mv", "vref_v", "idd_active_ua"])


class ClockInput(DeckTest):
    # one run of the known stand-in serves both known-answer tests
    @classmethod
    def setUpClass(cls):
        cls.known = Run("clk_in", "standin_clock", CLOCK)

    def test_known_cycles(self):
        figures = self.known.figures
        self.assertAlmostEqual(figures["clk_kick_cycles"], 12.0, delta=0.01)
        self.assertAlmostEqual(figures["clk_fc_cycles"], 52.0, delta=0.01)
        self.assertAlmostEqual(figures["clk_wake_cycles"], 73.5, delta=0.01)

    def test_cell_edges_not_swapped(self):
        # 3/4 of the 1 ns edge: the cell rises 0.25 ns late and falls 0.25 ns early, high 49.5 of 100 ns
        figures = self.known.figures
        self.assertAlmostEqual(figures["clk_rise_delay_ns"], 0.25, delta=0.02)
        self.assertAlmostEqual(figures["clk_fall_delay_ns"], -0.25, delta=0.02)
        self.assertAlmostEqual(figures["clk_duty_pct"], 49.5, delta=0.05)

    def test_no_ready_prints_nothing(self):
        run = Run("clk_in", "standin_clock", dict(CLOCK, ready_never=1))
        self.assertIn("t_kick_fall", run.measures)
        self.assertNotIn("t_ready", run.measures)
        self.assertNothingPrinted(run, ["clk_kick_cycles", "clk_wake_cycles", "clk_duty_pct"])


class WakeFinalValue(DeckTest):
    # run here, not in the expected failure, so that a run that fails is an error
    @classmethod
    def setUpClass(cls):
        cls.result = Run("wake", "standin_descurve", dict(WAKE, vref_final=1.2034567, settle=0.2e-6, bump_early=0,
                                                       bump_late=0))

    def test_printed(self):
        self.assertIn("vref_final_v", self.result.figures)
        self.assertIn("ready_error_mv", self.result.figures)

    # the final value must not pass through a six-digit string ($&), which is off by up to 5 uV
    def test_kept_to_the_microvolt(self):
        self.assertAlmostEqual(self.result.figures["vref_final_v"], 1.2034567, delta=1e-6)
        self.assertLess(self.result.figures["ready_error_mv"], 1e-3)


class Mismatch(DeckTest):
    def test_started_sample_printed(self):
        for vref_room, vref_mv in ((1.2, 1200.0), (1.35, 1350.0)):
            with self.subTest(vref_room=vref_room):
                run = Run("mismatch", "standin_analog", dict(ANALOG, vref_room=vref_room))
                self.assertEqual(run.figures["vref_mv"], vref_mv)

    def test_dead_sample_prints_nothing(self):
        run = Run("mismatch", "standin_analog", dict(ANALOG, vref_room=0.5))
        # the op ran and nothing failed
        self.assertIn("No. of Data Rows : 1", run.output)
        self.assertNotIn("Error", run.errors)
        self.assertNothingPrinted(run, ["vref_mv"])


class Psrr(DeckTest):
    def test_flat_gain(self):
        run = Run("psrr", "standin_analog", dict(ANALOG, psrr_gain=0.01))
        self.assertAlmostEqual(run.figures["psrr_db"], 40, delta=0.01)
        self.assertAlmostEqual(run.figures["psrr_1k_db"], 40, delta=0.01)

    def test_pole_tells_10k_from_1k(self):
        # -40 dB with a pole at 1 kHz: 3 dB more rejection at 1 kHz, 20 dB more at 10 kHz
        run = Run("psrr", "standin_analog", dict(ANALOG, psrr_gain=0.01, psrr_pole=1e3))
        self.assertAlmostEqual(run.figures["psrr_db"], 40 + 10 * math.log10(101), delta=0.01)
        self.assertAlmostEqual(run.figures["psrr_1k_db"], 40 + 10 * math.log10(2), delta=0.01)

    def test_curve_file(self):
        # -40 dB with a pole at 1 kHz and the stand-in's 1 Hz DC block, 20 points a decade from 10 Hz
        run = Run("psrr", "standin_analog", dict(ANALOG, psrr_gain=0.01, psrr_pole=1e3))
        header, rows = curve(run, "psrr_curve")
        self.assertEqual(header, ["frequency", "vdb(VREF)"])
        self.assertEqual(len(rows), 121)
        for frequency, gain_db in rows[::20]:
            expected = -40 - 10 * math.log10(1 + (frequency / 1e3) ** 2) - 10 * math.log10(1 + frequency ** -2)
            self.assertAlmostEqual(gain_db, expected, delta=0.01)

    def test_dead_core_prints_nothing(self):
        run = Run("psrr", "standin_analog", dict(ANALOG, vref_room=0.5, psrr_gain=0.01))
        self.assertIn("gain10k", run.measures)
        self.assertNothingPrinted(run, ["psrr_db", "psrr_1k_db"])
        self.assertNotIn("psrr_curve", run.files)


class Loop(DeckTest):
    def run_loop(self, **params):
        return Run("loop", "standin_loop", dict(LOOP, **params))

    def test_curves_in_both_states(self):
        run = self.run_loop()
        # FC high doubles the stand-in's gain
        for name, gain in (("loop_fc_low", 1000), ("loop_fc_high", 2000)):
            with self.subTest(name=name):
                header, rows = curve(run, name)
                self.assertEqual(header, ["frequency", "loop_gain_db", "loop_phase_deg"])
                self.assertEqual(len(rows), 281)
                for frequency, gain_db, phase_deg in rows[:241:20]:
                    loop = known_loop(gain, frequency)
                    self.assertAlmostEqual(gain_db, 20 * math.log10(abs(loop)), delta=0.01)
                    self.assertAlmostEqual(phase_deg, math.degrees(cmath.phase(loop)), delta=0.05)

    def test_probe_files_stay_bare_rows(self):
        run = self.run_loop()
        for name in ("tian_fc_0", "tian_fc_1"):
            first = run.files[name].splitlines()[0].split()
            self.assertEqual(len(first), 5)
            self.assertAlmostEqual(float(first[0]), 10, delta=1e-9)

    def test_dead_core_writes_nothing(self):
        run = self.run_loop(vref_room=0.5)
        for name in ("tian_fc_0", "tian_fc_1", "loop_fc_low", "loop_fc_high"):
            self.assertNotIn(name, run.files)


class Pd(DeckTest):
    def test_known_power_down(self):
        # 33 Mohm on VDD in PD (100 nA), 330 kohm while active (10 uA)
        for pd_vref in (3e-3, -3e-3):
            with self.subTest(pd_vref=pd_vref):
                run = Run("pd", "standin_analog", dict(ANALOG, pd_vref=pd_vref))
                self.assertAlmostEqual(run.figures["idd_pd_na"], 100, delta=0.01)
                self.assertAlmostEqual(run.figures["vref_mv"], 3, delta=1e-4)
                self.assertAlmostEqual(run.figures["vg_rail_mv"], 12, delta=1e-4)

    def test_never_active_prints_nothing(self):
        run = Run("pd", "standin_analog", dict(ANALOG, vref_room=0.5))
        self.assertAlmostEqual(run.measures["vref_active"], 0.5, delta=1e-6)
        self.assertNothingPrinted(run, ["idd_pd_na", "vref_mv", "bias_rail_mv", "vg_rail_mv"])


class PdBiasRail(DeckTest):
    # run here, not in the expected failure, so that a run that fails is an error
    @classmethod
    def setUpClass(cls):
        # VBP, VBN, VCP, VCN from their rails: the worst first, then last
        cls.runs = [Run("pd", "standin_analog", dict(ANALOG, vbp_rail=vbp, vbn_rail=vbn, vcp_rail=vcp, vcn_rail=vcn))
                    for vbp, vbn, vcp, vcn in ((9e-3, 3e-3, 1e-3, 2e-3), (2e-3, 3e-3, 1e-3, 9e-3))]

    def test_printed(self):
        for run in self.runs:
            self.assertIn("bias_rail_mv", run.figures)

    # `&` in a nutmeg expression is a logical and, not a join, so the worst is taken from a vector
    def test_worst_in_both_orders(self):
        for run in self.runs:
            self.assertAlmostEqual(run.figures["bias_rail_mv"], 9, delta=1e-4)


class Startup(DeckTest):
    def test_value_at_the_end(self):
        # VREF in proportion to VDD up to 3 V, reached 45 us into the 50 us ramp
        for vref_room in (1.2, 0.3):
            with self.subTest(vref_room=vref_room):
                run = Run("startup", "standin_analog", dict(ANALOG, vref_room=vref_room, start_vdd=3.0))
                self.assertAlmostEqual(run.figures["vref_v"], vref_room, delta=1e-5)


if __name__ == "__main__":
    unittest.main()
