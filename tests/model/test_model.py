"""Papavol model tests"""
import copy
import json
import math
import os
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "model"))
import papavol_model as pm  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def ideal():
    """668 units of 600 Ohm, taps 334 ... 40, no source resistance, A0 = 1e15, no noise, no curvature."""
    return pm.load_params(os.path.join(CASES, "model_params_ideal.json"))


class KnownAnswers(unittest.TestCase):
    def test_ideal_gains(self):
        # 20 log10(n / (668 - n)) for n = 334, 277, ..., 40
        want = [0.0, -2.99394, -6.001103, -8.996177, -12.008729, -14.985234, -17.959869, -20.941956, -23.917993]
        for k, (g, w) in enumerate(zip(pm.gains_db(ideal()), want)):
            self.assertAlmostEqual(g, w, delta=2e-6, msg=f"code {k}")

    def test_ideal_step_errors(self):
        want = [-0.00606, 0.007163, -0.004926, 0.012552, -0.023495, -0.025365, -0.017913, -0.023963]
        se = pm.step_errors(pm.gains_db(ideal()))
        for k, (e, w) in enumerate(zip(se, want)):
            self.assertAlmostEqual(e, w, delta=2e-6, msg=f"step {k}")
        self.assertAlmostEqual(pm.worst(se), 0.025365, delta=2e-6)

    def test_finite_loop_gain(self):
        # A0 = 1000, no pole; code 0000 has beta = 1/2: G = 1 / (1 + 1/500)
        m = ideal()
        m["amp"]["a0"] = 1000.0
        self.assertAlmostEqual(pm.gains_db(m)[0], 20 * math.log10(500 / 501), delta=1e-7)
        self.assertAlmostEqual(pm.gains_db(m)[0], -0.0173544, delta=1e-6)
        # one pole at 1 kHz: T = 500 / (1 + j) at 1 kHz
        m["amp"]["poles_hz"] = [1e3]
        t = 500 / (1 + 1j)
        self.assertAlmostEqual(pm.gains_db(m)[0], 20 * math.log10(abs(1 / (1 + 1 / t))), delta=1e-7)

    def test_source_resistance(self):
        # 100 Ohm in series with Rin = Rf = 200.4 kOhm
        m = ideal()
        m["rs_ohm"] = 100.0
        self.assertAlmostEqual(pm.gains_db(m)[0], -0.0043332, delta=1e-6)

    def test_offset(self):
        m = ideal()
        m["amp"]["vos_in_uv"] = -1000.0
        self.assertAlmostEqual(pm.offset_out_mv(m, 0), 2.0, delta=1e-9)
        self.assertAlmostEqual(pm.offset_out_mv(m, 8), 1.0636943, delta=1e-6)

    def test_noise(self):
        # strings alone at 27 C, code 0000: 2 sides x 4kT Rf (1 + Rf/Rin), Rf = Rin = 200.4 kOhm
        m = ideal()
        kt = pm.KB * 300.15
        want = 1e6 * math.sqrt(2 * 4 * kt * 200400 * 2 * 19980)
        self.assertAlmostEqual(pm.noise_uvrms(m, 0), want, delta=1e-4)
        self.assertAlmostEqual(want, 16.29, delta=0.01)
        # add a flat 50 nV/rtHz amplifier: times the noise gain 2
        m["amp"]["noise_en_v"] = [50e-9, 50e-9]
        self.assertAlmostEqual(pm.noise_uvrms(m, 0), math.sqrt(want ** 2 + (100e-9) ** 2 * 19980 * 1e12), delta=1e-4)

    def test_cos_power(self):
        self.assertAlmostEqual(pm.cos_power(2, 0), 0.5)
        self.assertAlmostEqual(pm.cos_power(2, 2), 0.5)
        self.assertAlmostEqual(pm.cos_power(3, 1), 0.75)
        self.assertAlmostEqual(pm.cos_power(3, 3), 0.25)
        self.assertAlmostEqual(pm.cos_power(5, 3), 5 / 16)
        self.assertEqual(pm.cos_power(4, 3), 0.0)

    def test_distortion_fit(self):
        # closed-loop record: 1 V at 1 kHz and -80 dB of third harmonic; A0 = 1000, no pole: T = 500
        m = ideal()
        m["amp"]["a0"] = 1000.0
        t = np.arange(4000) * 0.25e-6
        th = 2 * np.pi * 1e3 * t
        h = pm.record_harmonics(t, np.cos(th + 0.3) + 1e-4 * np.cos(3 * (th + 0.3)))
        self.assertAlmostEqual(abs(h[0]), 1.0, delta=1e-9)
        d = pm.fit_distortion(h, m)
        # open loop: 1e-4 x |1 + T| = 0.0501 of cos(3x) = b3 / 4
        self.assertAlmostEqual(d["b"][1], 4 * 1e-4 * 501, delta=1e-7)
        for i in (0, 2, 3, 4, 5):
            self.assertAlmostEqual(d["b"][i], 0.0, delta=1e-9)
        m["distortion"] = d
        self.assertAlmostEqual(pm.thd_db(m, 0, 1.0), -80.0, delta=1e-6)
        # code 1000: beta = 628/668, so more loop gain
        self.assertAlmostEqual(pm.thd_db(m, 8, 1.0), -85.476143, delta=1e-5)
        # a negative curvature keeps its sign
        h = pm.record_harmonics(t, np.cos(th) - 1e-4 * np.cos(3 * th))
        self.assertLess(pm.fit_distortion(h, m)["b"][1], 0)

    def test_open_loop_fit(self):
        f = np.logspace(0, 8, 161)
        want = {"a0": 1.2e4, "poles_hz": [300.0, 8e6]}
        got = pm.fit_open_loop(f, pm.open_loop(f, want))
        self.assertAlmostEqual(got["a0"] / want["a0"], 1.0, delta=1e-6)
        for p, w in zip(got["poles_hz"], want["poles_hz"]):
            self.assertAlmostEqual(p / w, 1.0, delta=1e-5)


class WorstCase(unittest.TestCase):
    def test_worst_both_orders(self):
        self.assertEqual(pm.worst([0.01, -0.05]), 0.05)
        self.assertEqual(pm.worst([-0.05, 0.01]), 0.05)
        self.assertEqual(pm.worst([0.03, 0.02]), 0.03)
        self.assertEqual(pm.worst([0.02, 0.03]), 0.03)

    def test_agreement_both_orders(self):
        self.assertAlmostEqual(pm.step_agreement([0.01, 0.02], [0.0, -0.03]), 0.05)
        self.assertAlmostEqual(pm.step_agreement([0.02, 0.01], [-0.03, 0.0]), 0.05)
        # signed: the same magnitude with the other sign is a disagreement
        self.assertAlmostEqual(pm.step_agreement([0.02], [-0.02]), 0.04)

    def test_worst_step_picks_largest(self):
        m = ideal()
        # move code 0100's tap 9 units (134 -> 143): its two steps grow, the worst is one of them
        m["string"]["zf_ohm"][4] = [143 * 600.0, 0.0]
        m["string"]["zin_ohm"][4] = [525 * 600.0, 0.0]
        se = pm.step_errors(pm.gains_db(m))
        g = 20 * math.log10(143 / 525)
        self.assertAlmostEqual(se[3], -8.996177 - g - 3, delta=2e-6)
        self.assertAlmostEqual(se[4], g + 14.985234 - 3, delta=2e-6)
        self.assertAlmostEqual(pm.worst(se), max(abs(se[3]), abs(se[4])), delta=1e-12)
        self.assertGreater(pm.worst(se), 0.1)


class BadInputs(unittest.TestCase):
    def test_missing_figure(self):
        with open(os.path.join(CASES, "model_string_missing.txt")) as fh:
            figs = pm.parse_figures(fh.read())
        with self.assertRaisesRegex(pm.ModelInputError, "'rin3' is missing"):
            pm.fit_string(figs)

    def test_garbled_figure(self):
        with open(os.path.join(CASES, "model_string_garbled.txt")) as fh:
            figs = pm.parse_figures(fh.read())
        with self.assertRaisesRegex(pm.ModelInputError, "'rf5' is not finite"):
            pm.fit_string(figs)
        figs["rf5"] = "6.06e4x"
        with self.assertRaisesRegex(pm.ModelInputError, "'rf5' is not a number"):
            pm.fit_string(figs)

    def test_non_positive_resistance(self):
        with open(os.path.join(CASES, "model_string_garbled.txt")) as fh:
            figs = pm.parse_figures(fh.read())
        figs["rf5"] = "-6.06e4"
        with self.assertRaisesRegex(pm.ModelInputError, "code 5"):
            pm.fit_string(figs)

    def test_partial_record(self):
        t = np.arange(3000) * 0.25e-6
        with self.assertRaisesRegex(pm.ModelInputError, "whole number"):
            pm.record_harmonics(t, np.cos(2 * np.pi * 1e3 * t))

    def test_params_in_memory(self):
        m = ideal()
        bad = copy.deepcopy(m)
        bad["string"]["rf_ohm"] = bad["string"]["rf_ohm"][:8]
        with self.assertRaisesRegex(pm.ModelInputError, "'rf_ohm' has 8 codes"):
            pm.check_params(bad)
        bad = copy.deepcopy(m)
        bad["amp"]["poles_hz"] = [-5.0]
        with self.assertRaisesRegex(pm.ModelInputError, "positive"):
            pm.check_params(bad)

    def run_cli(self, *args, env=None):
        return subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True, env=env)

    def test_cli_table(self):
        r = self.run_cli("model/papavol_model.py", "table", os.path.join(CASES, "model_params_ideal.json"))
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("| 0100 | -12.0087 |", r.stdout)

    def test_cli_garbled(self):
        r = self.run_cli("model/papavol_model.py", "table", os.path.join(CASES, "model_params_garbled.json"))
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("papavol_model: parameters", r.stderr)

    def test_cli_missing_key(self):
        r = self.run_cli("model/papavol_model.py", "table", os.path.join(CASES, "model_params_missing.json"))
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("zf_ohm", r.stderr)

    def test_cli_missing_file(self):
        r = self.run_cli("model/papavol_model.py", "table", os.path.join(CASES, "model_params_nowhere.json"))
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("cannot read", r.stderr)

    def test_cli_not_json(self):
        r = self.run_cli("model/papavol_model.py", "table", os.path.join(CASES, "model_string_missing.txt"))
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("not valid JSON", r.stderr)

    def test_bench_outside_signoff(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        r = self.run_cli("model/model_bench.py", env=env)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("$SIGNOFF_HEADER is not set", r.stderr)


if __name__ == "__main__":
    unittest.main(verbosity=2)
