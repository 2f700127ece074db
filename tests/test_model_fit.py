import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

KNOWN = {"t0_c": 27.0, "v0": 1.2, "k1": 2e-6, "kc": -3e-6, "tc_c": 62.5, "g1": 8e-9, "g2": 2e-11,
         "r_inj": 2000.0, "vdd_nom": 3.3, "s_vdd": 4e-4}
TEMPS = [-40.0 + 2.5 * k for k in range(67)]


def known_sweep(p=KNOWN):
    currents = [fit.inl(t, p["tc_c"], p["g1"], p["g2"]) for t in TEMPS]
    vrefs = [fit.vref_dc(p, t, 3.3) for t in TEMPS]
    return currents, vrefs


def write(folder, name, text):
    path = Path(folder) / name
    path.write_text(text)
    return str(path)


class StaticFit(unittest.TestCase):
    def test_known_curve(self):
        currents, vrefs = known_sweep()
        p = fit.fit_static(TEMPS, vrefs, currents, 3.0, 3.6,
                           fit.vref_dc(KNOWN, 27, 3.0), fit.vref_dc(KNOWN, 27, 3.6))
        self.assertAlmostEqual(p["tc_c"], 62.5, delta=0.3)
        for name in ("v0", "k1", "kc", "g1", "r_inj", "s_vdd"):
            self.assertAlmostEqual(p[name] / KNOWN[name], 1.0, delta=0.02, msg=name)
        worst = max(abs(fit.vref_dc(p, t, 3.3) - v) for t, v in zip(TEMPS, vrefs))
        self.assertLess(worst, 1e-6)

    def test_signs_kept(self):
        swapped = dict(KNOWN, k1=-KNOWN["k1"], kc=-KNOWN["kc"], r_inj=-KNOWN["r_inj"])
        currents, vrefs = known_sweep(swapped)
        p = fit.fit_static(TEMPS, vrefs, currents, 3.0, 3.6, 1.2, 1.2)
        self.assertLess(p["k1"], 0)
        self.assertGreater(p["kc"], 0)
        self.assertLess(p["r_inj"], 0)

    def test_supply_slope_sign_and_swapped_ends(self):
        currents, vrefs = known_sweep()
        p = fit.fit_static(TEMPS, vrefs, currents, 3.0, 3.6, 1.2006, 1.2)
        self.assertAlmostEqual(p["s_vdd"], -1e-3, places=9)
        with self.assertRaises(fit.FitError):
            fit.fit_static(TEMPS, vrefs, currents, 3.6, 3.0, 1.2, 1.2)

    def test_no_current_fails(self):
        _, vrefs = known_sweep()
        with self.assertRaises(fit.FitError):
            fit.fit_static(TEMPS, vrefs, [0.0] * len(TEMPS), 3.0, 3.6, 1.2, 1.2)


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


class Comparison(unittest.TestCase):
    def test_worst_in_both_orders(self):
        circuit = {-40.0: 1.2000, 125.0: 1.2000}
        self.assertEqual(fit.worst_error_mv({-40.0: 1.2003, 125.0: 1.1998}, circuit, [-40.0, 125.0])[1], -40.0)
        self.assertEqual(fit.worst_error_mv({-40.0: 1.1998, 125.0: 1.2003}, circuit, [-40.0, 125.0])[1], 125.0)
        error, _ = fit.worst_error_mv({-40.0: 1.1994, 125.0: 1.2}, circuit, [-40.0, 125.0])
        self.assertAlmostEqual(error, 0.6, places=6)

    def test_model_lines_and_missing_point(self):
        model = fit.read_model_points("point -40.0 1.200100000\nnoise\npoint 125.0 1.2003\n")
        self.assertEqual(model, {-40.0: 1.2001, 125.0: 1.2003})
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv(model, {-40.0: 1.2, 125.0: 1.2}, [-40.0, 15.0, 125.0])
        with self.assertRaises(fit.FitError):
            fit.worst_error_mv(model, {-40.0: 1.2}, [-40.0, 125.0])
        with self.assertRaises(fit.FitError):
            fit.read_model_points("point -40.0 1.2x\n")


if __name__ == "__main__":
    unittest.main()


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
