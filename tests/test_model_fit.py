import math
import re
import subprocess
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

KNOWN = {"t0_c": 27.0, "v0": 1.2, "k1": 2e-6, "kc": -3e-6, "tc_c": 62.5, "g1": 8e-9, "g2": 2e-11,
         "r_inj": 2000.0, "r_inj_tc": 1.7e-4, "vdd_nom": 3.3, "s_vdd": 4e-4}
TEMPS = [-40.0 + 2.5 * k for k in range(67)]


def known_sweep(p=KNOWN):
    currents = [fit.inl(t, p["tc_c"], p["g1"], p["g2"]) for t in TEMPS]
    vrefs = [fit.vref_dc(p, t, 3.3) for t in TEMPS]
    return currents, vrefs


def known_nonl(p=KNOWN):
    """VREF with the curvature sink on VSS: the same core without I_NL."""
    return [fit.vref_dc(dict(p, g1=0.0, g2=0.0), t, 3.3) for t in TEMPS]


def resistor(p=KNOWN):
    return {"r_inj": p["r_inj"], "r_inj_tc": p["r_inj_tc"]}


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return str(path)


class StaticFit(unittest.TestCase):
    def test_known_curve(self):
        currents, vrefs = known_sweep()
        p = fit.fit_static(TEMPS, known_nonl(), currents, resistor(), 3.0, 3.6,
                           fit.vref_dc(KNOWN, 27, 3.0), fit.vref_dc(KNOWN, 27, 3.6))
        self.assertAlmostEqual(p["tc_c"], 62.5, delta=0.3)
        for name in ("v0", "k1", "kc", "g1", "r_inj", "s_vdd"):
            self.assertAlmostEqual(p[name] / KNOWN[name], 1.0, delta=0.02, msg=name)
        worst = max(abs(fit.vref_dc(p, t, 3.3) - v) for t, v in zip(TEMPS, vrefs))
        self.assertLess(worst, 1e-6)

    def test_signs_kept(self):
        swapped = dict(KNOWN, k1=-KNOWN["k1"], kc=-KNOWN["kc"], r_inj=-KNOWN["r_inj"])
        currents, vrefs = known_sweep(swapped)
        p = fit.fit_static(TEMPS, known_nonl(swapped), currents, resistor(swapped), 3.0, 3.6, 1.2, 1.2)
        self.assertLess(p["k1"], 0)
        self.assertGreater(p["kc"], 0)
        self.assertLess(p["r_inj"], 0)

    def test_supply_slope_sign_and_swapped_ends(self):
        currents, vrefs = known_sweep()
        p = fit.fit_static(TEMPS, known_nonl(), currents, resistor(), 3.0, 3.6, 1.2006, 1.2)
        self.assertAlmostEqual(p["s_vdd"], -1e-3, places=9)
        with self.assertRaises(fit.FitError):
            fit.fit_static(TEMPS, known_nonl(), currents, resistor(), 3.6, 3.0, 1.2, 1.2)

    def test_no_current_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_static(TEMPS, known_nonl(), [0.0] * len(TEMPS), resistor(), 3.0, 3.6, 1.2, 1.2)


class FitSplit(unittest.TestCase):
    def test_resistor_known_answer(self):
        temps = [27.0 + 7 * k for k in range(15)]
        p = fit.fit_resistor(temps, [2360.0 * (1 + 1.7e-4 * (t - 27)) for t in temps])
        self.assertAlmostEqual(p["r_inj"], 2360.0, delta=1e-6)
        self.assertAlmostEqual(p["r_inj_tc"], 1.7e-4, delta=1e-10)
        p = fit.fit_resistor(temps, [1180.0 * (1 - 3.4e-4 * (t - 27)) for t in temps])
        self.assertAlmostEqual(p["r_inj"], 1180.0, delta=1e-6)
        self.assertAlmostEqual(p["r_inj_tc"], -3.4e-4, delta=1e-10)

    def test_resistor_with_quadratic_tc(self):
        # the kit's rppd: tc1 170 ppm/K, tc2 0.4 ppm/K^2
        temps = [27.0 + 7 * k for k in range(15)]
        ohms = [2360.0 * (1 + 1.7e-4 * (t - 27) + 0.4e-6 * (t - 27) ** 2) for t in temps]
        p = fit.fit_resistor(temps, ohms)
        worst = max(abs(fit.r_inj_at(dict(p, t0_c=27.0), t) / r - 1) for t, r in zip(temps, ohms))
        self.assertLess(worst, 2e-3)

    def test_resistor_bad_sweeps_fail(self):
        with self.assertRaises(fit.FitError):
            fit.fit_resistor([27.0], [2360.0])
        with self.assertRaises(fit.FitError):
            fit.fit_resistor([27.0, 34.0, 41.0], [2360.0, 2363.0])
        with self.assertRaises(fit.FitError):
            fit.fit_resistor([27.0, 34.0], [2360.0, -2363.0])
        with self.assertRaises(fit.FitError):
            fit.fit_resistor([27.0, 27.0], [2360.0, 2363.0])

    def test_core_from_the_sweep_without_inl(self):
        p = fit.fit_core(TEMPS, known_nonl())
        for name in ("v0", "k1", "kc"):
            self.assertAlmostEqual(p[name] / KNOWN[name], 1.0, delta=1e-6, msg=name)
        swapped = dict(KNOWN, k1=-KNOWN["k1"], kc=-KNOWN["kc"])
        p = fit.fit_core(TEMPS, known_nonl(swapped))
        self.assertAlmostEqual(p["k1"] / -2e-6, 1.0, delta=1e-6)
        self.assertAlmostEqual(p["kc"] / 3e-6, 1.0, delta=1e-6)
        with self.assertRaises(fit.FitError):
            fit.fit_core(TEMPS, known_nonl()[:-1])

    def test_r_inj_is_taken_not_fitted(self):
        # half the true r_inj: the fit keeps it, and the model misses half of r_inj I_NL at 125 C
        currents, vrefs = known_sweep()
        half = dict(resistor(), r_inj=KNOWN["r_inj"] / 2)
        p = fit.fit_static(TEMPS, known_nonl(), currents, half, 3.0, 3.6, 1.2, 1.2)
        self.assertEqual(p["r_inj"], KNOWN["r_inj"] / 2)
        self.assertAlmostEqual(p["kc"] / KNOWN["kc"], 1.0, delta=1e-6)
        missing = fit.r_inj_at(KNOWN, 125.0) / 2 * fit.inl(125.0, KNOWN["tc_c"], KNOWN["g1"], KNOWN["g2"])
        self.assertAlmostEqual(vrefs[-1] - fit.vref_dc(p, 125.0, 3.3), missing, delta=missing * 0.01)

    def test_tc_of_r_inj_reaches_vref(self):
        flat = dict(KNOWN, r_inj_tc=0.0)
        step = fit.vref_dc(KNOWN, 125.0, 3.3) - fit.vref_dc(flat, 125.0, 3.3)
        expected = 2000.0 * 1.7e-4 * 98 * fit.inl(125.0, 62.5, 8e-9, 2e-11)
        self.assertAlmostEqual(step / expected, 1.0, delta=1e-9)
        self.assertEqual(fit.vref_dc(KNOWN, 27.0, 3.3), fit.vref_dc(flat, 27.0, 3.3))

    def test_injection_residual(self):
        currents, vrefs = known_sweep()
        self.assertLess(fit.injection_residual(TEMPS, vrefs, known_nonl(), currents, KNOWN), 1e-12)
        # without the TC the model falls short by 2000 ohm x 1.7e-4 x 98 K x I_NL(125 C)
        short = fit.injection_residual(TEMPS, vrefs, known_nonl(), currents, dict(KNOWN, r_inj_tc=0.0))
        expected = 2000.0 * 1.7e-4 * 98 * fit.inl(125.0, 62.5, 8e-9, 2e-11)
        self.assertAlmostEqual(short / expected, 1.0, delta=1e-6)
        # the on and off sweeps swapped: twice the step, not zero
        swapped = fit.injection_residual(TEMPS, known_nonl(), vrefs, currents, KNOWN)
        self.assertAlmostEqual(swapped / (2 * (vrefs[-1] - known_nonl()[-1])), 1.0, delta=1e-6)
        with self.assertRaises(fit.FitError):
            fit.injection_residual(TEMPS, vrefs, known_nonl()[:-1], currents, KNOWN)
        with self.assertRaises(fit.FitError):
            fit.injection_residual([], [], [], [], KNOWN)

    def test_split_inputs_missing_or_short(self):
        currents, _ = known_sweep()
        with self.assertRaises(fit.FitError):
            fit.fit_static(TEMPS, known_nonl(), currents[:-1], resistor(), 3.0, 3.6, 1.2, 1.2)
        with self.assertRaises(fit.FitError):
            fit.fit_static(TEMPS, known_nonl(), currents, {"r_inj": 2000.0}, 3.0, 3.6, 1.2, 1.2)


class TimeConstants(unittest.TestCase):
    def test_one_pole(self):
        tau = 4.2e-6
        freqs = [100 * 10 ** (k / 40) for k in range(200)]
        gains = [3e5 / math.sqrt(1 + (2 * math.pi * f * tau) ** 2) for f in freqs]
        self.assertAlmostEqual(fit.tau_filter(freqs, gains) / tau, 1.0, delta=0.01)
        # half the time constant, twice the pole
        gains = [3e5 / math.sqrt(1 + (2 * math.pi * f * tau / 2) ** 2) for f in freqs]
        self.assertAlmostEqual(fit.tau_filter(freqs, gains) / (tau / 2), 1.0, delta=0.01)

    def test_flat_response_fails(self):
        with self.assertRaises(fit.FitError):
            fit.tau_filter([1e2, 1e3, 1e4], [1.0, 1.0, 0.9])

    def wake(self, tau_wake=0.5e-6, e_fc=0.4e-3, tau_pd=0.3e-6, v_final=1.2):
        times, vref, pd, kick, fc = [], [], [], [], []
        t_pd, t_kick, t_fc, t_fc_end, t_off = 1e-6, 1.25e-6, 2.75e-6, 7.95e-6, 11.95e-6
        for k in range(13500):
            t = k * 1e-9
            times.append(t)
            pd.append(1.2 if t < t_pd or t >= t_off else 0.0)
            kick.append(1.2 if t_kick <= t < t_kick + 1.6e-6 else 0.0)
            fc.append(1.2 if t_fc <= t < t_fc_end else 0.0)
            if t < t_kick:
                v = 0.0
            elif t < t_fc_end:
                v = v_final * (1 - math.exp(-(t - t_kick) / tau_wake))
            elif t < t_off:
                v = v_final + e_fc * math.exp(-(t - t_fc_end) / 4e-6)
            else:
                v_off = v_final + e_fc * math.exp(-(t_off - t_fc_end) / 4e-6)
                v = v_off * math.exp(-(t - t_off) / tau_pd)
            vref.append(v)
        return fit.fit_wake(times, vref, pd, kick, fc, v_final, 1.2)

    def test_known_wake(self):
        p = self.wake()
        self.assertAlmostEqual(p["tau_wake"] / 0.5e-6, 1.0, delta=0.01)
        self.assertAlmostEqual(p["tau_pd"] / 0.3e-6, 1.0, delta=0.02)
        self.assertAlmostEqual(p["e_fc"] / (0.4e-3 * math.exp(-0.05)), 1.0, delta=0.02)

    def test_wake_factor_and_sign(self):
        p = self.wake(tau_wake=1e-6, e_fc=-0.4e-3, tau_pd=0.6e-6)
        self.assertAlmostEqual(p["tau_wake"] / 1e-6, 1.0, delta=0.01)
        self.assertAlmostEqual(p["tau_pd"] / 0.6e-6, 1.0, delta=0.02)
        self.assertLess(p["e_fc"], 0)

    def test_missing_edge_fails(self):
        with self.assertRaises(fit.FitError):
            fit.fit_wake([0, 1e-6, 2e-6], [0, 0, 0], [1.2, 1.2, 1.2], [0, 0, 0], [0, 0, 0], 1.2, 1.2)


class Files(unittest.TestCase):
    def test_table_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            good = write(folder, "a.txt", " temp-sweep v(VREF)\n-40 1.201\n-37.5 1.2012\n")
            self.assertEqual(fit.read_table(good, ["v(VREF)"])["v(VREF)"], [1.201, 1.2012])
            with self.assertRaises(fit.FitError):
                fit.read_table(good, ["i(Vinl)"])
            bad = write(folder, "b.txt", " temp-sweep v(VREF)\n-40 1.201\n-37.5 nan\n")
            with self.assertRaises(fit.FitError):
                fit.read_table(bad, ["v(VREF)"])
            short = write(folder, "c.txt", " temp-sweep v(VREF)\n-40\n")
            with self.assertRaises(fit.FitError):
                fit.read_table(short, ["v(VREF)"])
            with self.assertRaises(fit.FitError):
                fit.read_table(str(Path(folder) / "none.txt"), ["v(VREF)"])

    def test_params_round_trip_and_missing(self):
        p = dict(KNOWN, tau_wake=5e-7, e_fc=1e-4, tau_rf=4e-6, tau_pd=3e-7)
        with tempfile.TemporaryDirectory() as folder:
            path = str(Path(folder) / "p.txt")
            fit.write_params(path, p, "tt")
            back = fit.read_params(path)
            for name in fit.ORDER:
                self.assertAlmostEqual(back[name], p[name], delta=abs(p[name]) * 1e-8)
            del p["tau_rf"]
            with self.assertRaises(fit.FitError):
                fit.write_params(path, p, "tt")
            write(folder, "q.txt", "v0 1.2\nk1 oops\n")
            with self.assertRaises(fit.FitError):
                fit.read_params(str(Path(folder) / "q.txt"))

    def test_params_without_r_inj_tc_refused(self):
        p = dict(KNOWN, tau_wake=5e-7, e_fc=1e-4, tau_rf=4e-6, tau_pd=3e-7)
        with tempfile.TemporaryDirectory() as folder:
            path = str(Path(folder) / "p.txt")
            fit.write_params(path, p, "tt")
            text = Path(path).read_text()
            self.assertIn("r_inj_tc 1.700000000e-04", text)
            kept = [line + "\n" for line in text.splitlines() if not line.startswith("r_inj_tc")]
            write(folder, "old.txt", "".join(kept))
            with self.assertRaises(fit.FitError):
                fit.read_params(str(Path(folder) / "old.txt"))


class Comparison(unittest.TestCase):
    def test_worst_in_both_orders(self):
        circuit = {-40.0: 1.2000, 125.0: 1.2000}
        self.assertEqual(fit.worst_error_mv({-40.0: 1.2003, 125.0: 1.1998}, circuit, [-40.0, 125.0])[1], -40.0)
        self.assertEqual(fit.worst_error_mv({-40.0: 1.1998, 125.0: 1.2003}, circuit, [-40.0, 125.0])[1], 125.0)
        error, _ = fit.worst_error_mv({-40.0: 1.1994, 125.0: 1.2}, circuit, [-40.0, 125.0])
        self.assertAlmostEqual(error, 0.6, places=6)

    def test_model_lines_and_missing_point(self):
        model = fit.read_model_points("point -40.0 3.0 1.200100000\nnoise\npoint 125.0 3.6 1.2003\n")
        self.assertEqual(model, {(-40.0, 3.0): 1.2001, (125.0, 3.6): 1.2003})
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv(model, {(-40.0, 3.0): 1.2, (125.0, 3.6): 1.2}, [(-40.0, 3.0), (15.0, 3.3), (125.0, 3.6)])
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv(model, {(-40.0, 3.0): 1.2}, [(-40.0, 3.0), (125.0, 3.6)])
        with self.assertRaises(fit.FitError):
            fit.read_model_points("point -40.0 3.0 1.2x\n")

    def test_worst_over_supply_points_in_both_orders(self):
        circuit = {(-40.0, 3.0): 1.2, (-40.0, 3.6): 1.2, (58.0, 3.3): 1.2}
        points = list(circuit)
        model = {(-40.0, 3.0): 1.2002, (-40.0, 3.6): 1.1995, (58.0, 3.3): 1.2001}
        self.assertEqual(fit.worst_error_mv(model, circuit, points), (unittest.mock.ANY, (-40.0, 3.6)))
        self.assertAlmostEqual(fit.worst_error_mv(model, circuit, points)[0], 0.5, places=6)
        model = {(-40.0, 3.0): 1.1995, (-40.0, 3.6): 1.2002, (58.0, 3.3): 1.2001}
        self.assertEqual(fit.worst_error_mv(model, circuit, points)[1], (-40.0, 3.0))
        self.assertEqual(fit.worst_error_mv(model, circuit, points[::-1])[1], (-40.0, 3.0))
        # the same temperature at another supply is another point
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv({(-40.0, 3.3): 1.2}, {(-40.0, 3.3): 1.2}, [(-40.0, 3.0)])
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv(model, circuit, [])

    def test_old_two_field_lines_are_not_points(self):
        self.assertEqual(fit.read_model_points("point -40.0 1.2001\n"), {})

    def test_points_of_the_comparison(self):
        points = fit.comparison_points([-37.0, 58.0], [-40.0, 125.0], 3.3, 3.0, 3.6)
        self.assertEqual(points, [(-37.0, 3.3), (58.0, 3.3), (-40.0, 3.0), (-40.0, 3.6), (125.0, 3.0), (125.0, 3.6)])
        with self.assertRaises(fit.FitError):
            fit.comparison_points([-37.0], [-40.0, -40.0], 3.3, 3.0, 3.6)
        with self.assertRaises(fit.FitError):
            fit.comparison_points([-40.0], [-40.0], 3.3, 3.3, 3.6)

    def test_temperature_on_the_grid_refused(self):
        grid = [-40.0 + 5 * k for k in range(34)]
        fit.off_grid([-37.0, 118.0], grid)
        with self.assertRaises(fit.FitError):
            fit.off_grid([-37.0, 35.0], grid)
        with self.assertRaises(fit.FitError):
            fit.off_grid([125.0], grid)
        fit.off_grid([-37.5], grid)
        with self.assertRaises(fit.FitError):
            fit.off_grid([-37.5], [-40.0 + 2.5 * k for k in range(67)])


class BenchScript(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, str(ROOT / "bench"))
        import model
        self.model = model

    def test_counts_from_the_rtl(self):
        self.assertEqual(self.model.rtl_counts(str(ROOT / "rtl/descurve_seq.sv"))["N_FC"], 52)
        with tempfile.TemporaryDirectory() as folder:
            path = write(folder, "seq.sv", "module m #(parameter int N_KICK = 16) ();\nendmodule\n")
            with self.assertRaises(SystemExit):
                self.model.rtl_counts(path)

    def test_deck_swaps_its_include_and_counts(self):
        with tempfile.TemporaryDirectory() as folder:
            template = write(folder, "t.spice", "* title\n.include ip/analog.spice\n.param n_fc = 1\nR1 a 0 1\n")
            deck = self.model.compose(template, "h.spice", "c.spice", "* wrapper\n", -40.0, {"n_fc": 52})
            lines = deck.splitlines()
            self.assertEqual(lines[:4], ["* title", ".include h.spice", ".temp -40.0", ".include c.spice"])
            self.assertIn(".param n_fc = 52", lines)
            self.assertNotIn(".include ip/analog.spice", lines)
            bare = write(folder, "u.spice", "* title\nR1 a 0 1\n")
            with self.assertRaises(SystemExit):
                self.model.compose(bare, "h.spice", "c.spice", "", 27.0)

    def test_no_environment_fails(self):
        import subprocess
        result = subprocess.run([sys.executable, str(ROOT / "bench/model.py")], cwd=ROOT, capture_output=True,
                                text=True, env={"PATH": "/usr/bin:/bin"}, timeout=30)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_comparison_points_off_the_sweeps_grid(self):
        grids = []
        for deck in ("bench/model_sweep.spice", "bench/model_nonl.spice"):
            found = re.findall(r"^\s*dc temp (\S+) (\S+) (\S+)\s*$", (ROOT / deck).read_text(), re.M)
            # the one-point sweeps of the supply ends are not the grid
            sweeps = [tuple(float(value) for value in line) for line in found if line[0] != line[1]]
            self.assertEqual(len(sweeps), 1, deck)
            grids.append(sweeps[0])
        self.assertEqual(grids[0], grids[1])
        low, high, step = grids[0]
        grid = [low + step * k for k in range(int(round((high - low) / step)) + 1)]
        fit.off_grid(self.model.TEMPS, grid)
        self.assertEqual(len(self.model.TEMPS), 7)
        self.assertLess(min(self.model.TEMPS), -30)
        self.assertGreater(max(self.model.TEMPS), 110)
        points = fit.comparison_points(self.model.TEMPS, self.model.ENDS, self.model.VDD_NOM, self.model.VDD_LOW,
                                       self.model.VDD_HIGH)
        for end in ((-40.0, 3.0), (-40.0, 3.6), (125.0, 3.0), (125.0, 3.6)):
            self.assertIn(end, points)


class RinjDeck(unittest.TestCase):
    """bench/model_rinj.spice on a stand-in chain of known resistance and TC."""

    def run_deck(self, ohms, tc1):
        sys.path.insert(0, str(ROOT / "bench"))
        import model
        with tempfile.TemporaryDirectory() as folder:
            header = write(folder, "header.spice", "* header\n")
            units = write(folder, "units.spice", f".subckt descurve_rinj A B SUB\nR1 A B {ohms} tc1={tc1}\n.ends\n")
            write(folder, ".spiceinit", "set num_threads=1\n")
            write(folder, "deck.sp", model.compose(str(ROOT / "bench/model_rinj.spice"), header, units, "", 27.0))
            run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
            self.assertEqual(run.returncode, 0, run.stderr[-2000:])
            table = fit.read_table(str(Path(folder) / "model_rinj.txt"), ["temp-sweep", "rinj"])
        return fit.fit_resistor(table["temp-sweep"], table["rinj"]), table

    def test_known_resistor(self):
        p, table = self.run_deck(2360, 1.7e-4)
        self.assertEqual(table["temp-sweep"][0], 27.0)
        self.assertEqual(table["temp-sweep"][-1], 125.0)
        self.assertAlmostEqual(p["r_inj"] / 2360, 1.0, delta=1e-6)
        self.assertAlmostEqual(p["r_inj_tc"] / 1.7e-4, 1.0, delta=1e-3)

    def test_half_resistor_negative_tc(self):
        p, _ = self.run_deck(1180, -3.4e-4)
        self.assertAlmostEqual(p["r_inj"] / 1180, 1.0, delta=1e-6)
        self.assertAlmostEqual(p["r_inj_tc"] / -3.4e-4, 1.0, delta=1e-3)


class ModelInIcarus(unittest.TestCase):
    """The SystemVerilog model at the comparison points against fit.vref_dc, and its parameter reader."""

    PARAMS = dict(KNOWN, tau_wake=5e-7, e_fc=1e-4, tau_rf=2e-6, tau_pd=3e-7)
    POINTS = [(-37.0, 3.3), (118.0, 3.3), (-40.0, 3.0), (125.0, 3.6)]

    def run_model(self, params_text, points_text):
        with tempfile.TemporaryDirectory() as folder:
            params = write(folder, "params.txt", params_text)
            points = write(folder, "points.txt", points_text)
            vvp = str(Path(folder) / "tb.vvp")
            sources = [str(ROOT / name) for name in
                       ("bench/model_points_tb.sv", "model/descurve_model.sv", "rtl/descurve_seq.sv")]
            compiled = subprocess.run(["iverilog", "-g2012", "-o", vvp] + sources, capture_output=True, text=True)
            self.assertEqual(compiled.returncode, 0, compiled.stderr)
            ran = subprocess.run(["vvp", "-n", vvp, f"+descurve_params={params}", f"+descurve_points={points}"],
                                 capture_output=True, text=True, timeout=120)
        return ran.returncode, ran.stdout + ran.stderr

    def params_text(self, p=None, extra=""):
        with tempfile.TemporaryDirectory() as folder:
            path = str(Path(folder) / "p.txt")
            fit.write_params(path, p or self.PARAMS, "tt")
            return Path(path).read_text() + extra

    def points_text(self):
        return "".join(f"{t:.6f} {v:.6f}\n" for t, v in self.POINTS)

    def test_model_matches_the_fit_equations(self):
        status, output = self.run_model(self.params_text(), self.points_text())
        self.assertEqual(status, 0, output)
        model = fit.read_model_points(output)
        self.assertEqual(sorted(model), sorted(self.POINTS))
        for point in self.POINTS:
            self.assertAlmostEqual(model[point], fit.vref_dc(self.PARAMS, *point), delta=1e-7, msg=point)
        # r_inj_tc's share at 125 C, 2000 ohm x 1.7e-4 x 98 K x 0.58 uA, is 190 times the tolerance above
        flat = dict(self.PARAMS, r_inj_tc=0)
        self.assertGreater(fit.vref_dc(self.PARAMS, 125.0, 3.6) - fit.vref_dc(flat, 125.0, 3.6), 1.9e-5)

    def test_reader_refuses_missing_repeated_unknown(self):
        text = self.params_text()
        cases = {
            "lacks parameters": "".join(line + "\n" for line in text.splitlines() if not line.startswith("r_inj_tc")),
            "twice": text + "r_inj_tc 1e-4\n",
            "unknown parameter": text + "r_inj_tc2 1e-4\n",
        }
        for message, broken in cases.items():
            status, output = self.run_model(broken, self.points_text())
            self.assertIn(message, output, message)
            self.assertEqual(fit.read_model_points(output), {}, message)

    def test_points_file_garbled_or_empty(self):
        for broken in ("-37.0 3.3\n118.0 oops\n", "", "-37.0\n"):
            status, output = self.run_model(self.params_text(), broken)
            self.assertIn("model_points_tb", output, repr(broken))
            self.assertEqual(fit.read_model_points(output), {}, repr(broken))


class SettledPoint(unittest.TestCase):
    CLEAN = "Using SPARSE 1.3 as Direct Linear Solver\nNo. of Data Rows : 1\n"
    FALLBACK = ("Warning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")

    def test_clean_point_passes(self):
        fit.check_settled(self.CLEAN, "point")

    def test_fallback_fails(self):
        with self.assertRaises(fit.FitError):
            fit.check_settled(self.FALLBACK, "point")


if __name__ == "__main__":
    unittest.main()
