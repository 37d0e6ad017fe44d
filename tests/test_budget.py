# ------------------------------------------------------------------------------------------
# test_budget.py -- the jitter budget's integration, loop shaping and input checks
# ------------------------------------------------------------------------------------------
import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import budget  # noqa: E402

F = np.logspace(3, 9, 61)            # samples 1 kHz-1 GHz, 10 a decade
BAND = (10e3, 50e6)
TT = dict(budget.TT_LOOP)


class Integration(unittest.TestCase):
    def test_flat(self):
        got = budget.integrate(F, np.full(F.size, 1e-13), BAND)
        self.assertAlmostEqual(got / (1e-13 * (50e6 - 10e3)), 1.0, places=9)

    def test_one_over_f2(self):
        got = budget.integrate(F, 1e-3 / F ** 2, BAND)
        self.assertAlmostEqual(got / (1e-3 * (1 / 10e3 - 1 / 50e6)), 1.0, places=9)

    def test_one_over_f(self):
        got = budget.integrate(F, 1e-9 / F, BAND)
        self.assertAlmostEqual(got / (1e-9 * math.log(50e6 / 10e3)), 1.0, places=9)

    def test_band_edge_matters(self):
        # 1/f^2 is set by the lower edge: 1 kHz instead of 10 kHz gives ten times the area
        lo = budget.integrate(F, 1e-3 / F ** 2, (1e3, 50e6))
        self.assertAlmostEqual(lo / budget.integrate(F, 1e-3 / F ** 2, BAND), 10.0, delta=0.01)

    def test_jitter_flat(self):
        # sigma_t = sqrt(2 L (f2 - f1)) / (2 pi f0)
        want = math.sqrt(2 * 1e-14 * (50e6 - 10e3)) / (2 * math.pi * 3.2e9)
        got = budget.jitter_s(F, np.full(F.size, 1e-14), 3.2e9, BAND)
        self.assertAlmostEqual(got / want, 1.0, places=9)

    def test_jitter_one_over_f2(self):
        # L = a / f^2: sigma_t^2 (2 pi f0)^2 = 2 a (1/f1 - 1/f2)
        a = 1e-2
        want = math.sqrt(2 * a * (1 / 10e3 - 1 / 50e6)) / (2 * math.pi * 3.2e9)
        self.assertAlmostEqual(budget.jitter_s(F, a / F ** 2, 3.2e9, BAND) / want, 1.0, places=9)


class Sampling(unittest.TestCase):
    RATE = 100e6

    def test_white_keeps_its_variance(self):
        # white N0 up to 2 GHz, sampled at 100 MHz: flat 2 N0 B / rate over 0..rate/2
        fs = np.logspace(3, math.log10(2e9), 200)
        n0 = 1e-16
        f = np.linspace(1e6, 49e6, 7)
        for alt in (False, True):
            got = budget.sampled(f, fs, np.full(fs.size, n0), self.RATE, alternate=alt)
            np.testing.assert_allclose(got, n0 * 2 * 2e9 / self.RATE, rtol=0.02)

    def test_alternation_moves_slow_noise_to_half_rate(self):
        # noise only below 1 MHz: plain sampling keeps it near 0 Hz, alternate signs put it
        # next to rate/2
        fs = np.array([1e3, 1e6, 1.001e6, 1e9])
        s = np.array([1e-12, 1e-12, 1e-40, 1e-40])
        f = np.array([0.5e6, 49.5e6])
        plain = budget.sampled(f, fs, s, self.RATE)
        alt = budget.sampled(f, fs, s, self.RATE, alternate=True)
        self.assertGreater(plain[0], 1e3 * plain[1])
        self.assertGreater(alt[1], 1e3 * alt[0])
        self.assertAlmostEqual(alt[1] / 1e-12, 1.0, places=6)

    def test_beyond_half_rate_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.sampled([60e6], F, np.ones(F.size), self.RATE)


class Loop(unittest.TestCase):
    def test_low_frequency_gain(self):
        # two integrators below the zero: |H| = K_d 2 pi K_vco / (w^2 (C1 + C2)), phase -180 deg
        f = 1e3
        w = 2 * math.pi * f
        want = TT["kd_a_per_rad"] * 2 * math.pi * TT["kvco_hz_per_v"] / (w * w * (TT["c1_f"] + TT["c2_f"]))
        h = budget.loop_gain([f], TT)[0]
        self.assertAlmostEqual(abs(h) / want, 1.0, places=2)
        self.assertLess(h.real, 0)
        self.assertLess(abs(h.imag), 0.1 * abs(h.real))

    def test_shaping_limits(self):
        h = budget.loop_gain([1e3, 1e9], TT)
        hp, lp = budget.high_pass(h), budget.low_pass(h)
        self.assertLess(abs(hp[0]), 1e-3)            # oscillator noise suppressed at low offsets
        self.assertAlmostEqual(abs(hp[1]), 1.0, places=3)
        self.assertAlmostEqual(abs(lp[0]), 1.0, places=3)
        self.assertLess(abs(lp[1]), 1e-3)
        np.testing.assert_allclose(hp + lp, 1.0)

    def test_bandwidth_between_one_and_ten_mhz(self):
        f = np.logspace(5, 8, 301)
        lp = np.abs(budget.low_pass(budget.loop_gain(f, TT)))
        f3 = f[np.nonzero(lp < 1 / math.sqrt(2))[0][0]]
        self.assertTrue(1e6 < f3 < 10e6, f3)

    def test_numpy_numbers_accepted(self):
        loop = dict(TT, band=np.int64(6), r_ohm=np.float64(8e3))
        self.assertEqual(budget.check_loop(loop)["band"], 6)

    def test_crystal_profile(self):
        got = 10 * np.log10(budget.crystal_ssb([1e4, 1e5, 1e8]))
        np.testing.assert_allclose(got, [-140, -150, -155], atol=0.01)


def quiet_parts(**over):
    """Measured parts of the budget, all silent but those given."""
    fs = np.logspace(2, 11, 91)
    zero = np.zeros(fs.size)
    parts = {"oscillator": lambda f: np.zeros(np.size(f)), "slicer": (fs, zero, zero),
             "corrector": (fs, zero), "detector": 0.0, "pump": (fs, zero), "filter": (fs, zero),
             "outbuf": (fs, zero, 1e10)}
    parts.update(over)
    return fs, parts


class Assembly(unittest.TestCase):
    F0 = 1e4                                        # deep inside the loop: |T| = 1

    def test_crystal_times_64(self):
        _, parts = quiet_parts()
        out = budget.budget_from(TT, parts, [self.F0])
        self.assertAlmostEqual(10 * math.log10(out["crystal"][0]), -140 + 20 * math.log10(64), delta=0.05)

    def test_slicer_pair_on_the_crystal_slope(self):
        # white N0 up to 1 GHz ahead of the chopper: sigma_v^2 = N0 B an edge, white at f_ref;
        # L = (2 pi f_out)^2 sigma_t^2 / f_ref with sigma_t = sigma_v / (pi f_xtal 1 V)
        fs = np.logspace(2, 9, 71)
        n0 = 1e-16
        _, parts = quiet_parts(slicer=(fs, np.full(fs.size, n0), np.zeros(fs.size)))
        out = budget.budget_from(TT, parts, [self.F0])
        sig_t = math.sqrt(n0 * 1e9) / (math.pi * 50e6 * 1.0)
        want = (2 * math.pi * 3.2e9) ** 2 * sig_t ** 2 / 100e6
        self.assertAlmostEqual(out["slicer"][0] / want, 1.0, delta=0.01)
        self.assertLess(out["slicer2"][0], 1e-100)

    def test_slow_threshold_noise_is_taken_out_by_the_dcc_loop(self):
        # corrector noise below 100 kHz: the alternation puts it near 50 MHz, nothing near 0 Hz
        fs = np.array([1e2, 1e5, 1.001e5, 1e11])
        s = np.array([1e-10, 1e-10, 1e-40, 1e-40])
        _, parts = quiet_parts(corrector=(fs, s))
        out = budget.budget_from(TT, parts, [self.F0, 49.99e6])
        self.assertLess(out["corrector"][0], 1e-30)
        self.assertGreater(out["corrector"][1], 1e-20)

    def test_oscillator_through_the_high_pass(self):
        _, parts = quiet_parts(oscillator=lambda f: np.full(np.size(f), 1e-10))
        out = budget.budget_from(TT, parts, [1e4, 49e6])
        self.assertLess(out["oscillator"][0], 1e-16)
        self.assertAlmostEqual(out["oscillator"][1] / 1e-10, 1.0, delta=0.05)


class Isf(unittest.TestCase):
    def test_fourier_known(self):
        th = np.linspace(0, 2 * np.pi, 24, endpoint=False) + 0.1
        y = 0.3 + 2.0 * np.cos(th) - 0.5 * np.sin(2 * th)
        c = budget.fourier_fit(th, y)
        np.testing.assert_allclose(c[:5], [0.3, 2.0, 0.0, 0.0, -0.5], atol=1e-12)
        np.testing.assert_allclose(budget.fourier_eval(c, th), y, atol=1e-12)

    def test_fourier_too_few_points(self):
        with self.assertRaises(budget.BudgetError):
            budget.fourier_fit(np.arange(8.0), np.ones(8))


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(budget.largest({"a": 1.0, "b": 2.0}), "b")
        self.assertEqual(budget.largest({"b": 2.0, "a": 1.0}), "b")
        self.assertEqual(budget.largest({"a": 2.0, "b": 1.0}), "a")
        self.assertEqual(budget.largest({"b": 1.0, "a": 2.0}), "a")

    def test_summary_is_rss(self):
        f = budget.GRID
        spectra = {"x": np.full(f.size, 1e-14), "y": np.full(f.size, 4e-14)}
        res = budget.summarise(TT, spectra)
        sx = budget.jitter_s(f, spectra["x"], 3.2e9)
        sy = budget.jitter_s(f, spectra["y"], 3.2e9)
        self.assertAlmostEqual(res["jitter_ps"] / (1e12 * math.hypot(sx, sy)), 1.0, places=9)
        self.assertAlmostEqual(res["y_fs"] / res["x_fs"], 2.0, places=9)
        self.assertAlmostEqual(res["x_share_pct"] + res["y_share_pct"], 100.0, places=9)
        self.assertEqual(res["largest"], "y")


class Garbled(unittest.TestCase):
    def test_bad_spectra(self):
        good = np.full(F.size, 1e-14)
        for f, s in ((F, np.where(F > 1e6, np.nan, good)),       # NaN
                     (F, np.where(F > 1e6, -1e-14, good)),       # negative density
                     (np.array([]), np.array([])),               # empty
                     (F, good[:-1]),                             # unequal lengths
                     (F[::-1], good),                            # decreasing frequency
                     (F - 2e3, good)):                           # zero and negative frequency
            with self.assertRaises(budget.BudgetError):
                budget.integrate(f, s, BAND)

    def test_bad_band(self):
        s = np.full(F.size, 1e-14)
        for band in ((50e6, 10e3), (10e3, 10e3), (-1.0, 50e6), (float("nan"), 50e6),
                     (10e3, 2e9), (100.0, 50e6)):
            with self.assertRaises(budget.BudgetError):
                budget.integrate(F, s, band)

    def test_bad_carrier(self):
        with self.assertRaises(budget.BudgetError):
            budget.jitter_s(F, np.full(F.size, 1e-14), 0.0)

    def test_bad_loop(self):
        for key, val in (("r_ohm", None), ("r_ohm", float("nan")), ("c1_f", -80e-12),
                         ("band", 16), ("band", 2.5), ("kd_a_per_rad", "3.9u"), ("g_code", 4)):
            loop = dict(TT)
            if val is None:
                del loop[key]
            else:
                loop[key] = val
            with self.assertRaises(budget.BudgetError):
                budget.check_loop(loop)
        with self.assertRaises(budget.BudgetError):
            budget.check_loop([1, 2, 3])

    def test_bad_shares(self):
        for shares in ({}, {"a": float("nan")}, {"a": -1.0}):
            with self.assertRaises(budget.BudgetError):
                budget.largest(shares)


class Spectra(unittest.TestCase):
    def test_device_grouping(self):
        one = np.ones(3)
        raw = {"frequency": one, "onoise_spectrum": one,
               "onoise.m.xv.xmn1.msky130_fd_pr__nfet_01v8_lvt": 2 * one,
               "onoise.m.xv.xmn1.msky130_fd_pr__nfet_01v8_lvt.1overf": one,
               "onoise.m.xv.xmn1.msky130_fd_pr__nfet_01v8_lvt.id": one,
               "onoise_r.xv.xr0a.rbody": 3 * one, "onoise_r.xv.xr0a.rbody_1overf": 0 * one,
               "onoise_r.xv.xr0a.rhead": 4 * one, "onoise_r.xv.xr0a.rhead_1overf": 0 * one,
               "onoise_rx": 5 * one, "onoise_rx_1overf": 0 * one}
        d = budget.device_spectra(raw)
        self.assertEqual(sorted(d), ["rx", "xv.xmn1", "xv.xr0a"])
        np.testing.assert_allclose(d["xv.xmn1"][0], 4.0)       # V/rtHz squared
        np.testing.assert_allclose(d["xv.xmn1"][1], 1.0)
        np.testing.assert_allclose(d["xv.xr0a"][0], 25.0)      # body and head add as powers
        np.testing.assert_allclose(d["rx"][0], 25.0)

    def test_flicker_without_total_fails(self):
        one = np.ones(3)
        raw = {"frequency": one, "onoise_spectrum": one, "onoise_r.xl.r1_1overf": one}
        with self.assertRaises(budget.spicerun.SimError):
            budget.device_spectra(raw)


class CorrectorOpen(unittest.TestCase):
    CELL = (".subckt other A\nR1 A 0 1\n.ends other\n"
            ".subckt dbl_corrector EP EN T HOLD RST RUN VHALF VC VDD VSS\n"
            "XWK wc T VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1\n"
            "XQ3 ph T VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1\n"
            ".ends dbl_corrector\n")

    def test_window_held_open(self):
        out = budget.corrector_open(self.CELL)
        self.assertTrue(out.startswith(".subckt dbl_corrector_open EP EN T HOLD"))
        self.assertIn("XWK wc VDD VSS VSS", out)
        self.assertIn("XQ3 ph T VSS VSS", out)
        self.assertTrue(out.rstrip().endswith(".ends dbl_corrector_open"))
        self.assertNotIn("other", out)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            budget.corrector_open(".subckt other A\n.ends other\n")
        with self.assertRaises(ValueError):
            budget.corrector_open(self.CELL.replace("XWK wc T", "XWK wc X"))


if __name__ == "__main__":
    unittest.main()
