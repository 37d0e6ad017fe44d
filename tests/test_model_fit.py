# ------------------------------------------------------------------------------------------
# test_model_fit.py -- the model's fit helpers: filter, phase table, trim
# ------------------------------------------------------------------------------------------
import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402
import spicerun  # noqa: E402


def admittance(w, r, c1, c2):
    return 1j * w * c2 + 1 / (r + 1 / (1j * w * c1))


class FilterValues(unittest.TestCase):
    W1, W2 = 2 * math.pi * 1e3, 2 * math.pi * 1e8

    def test_known_filter(self):
        for r, c1, c2 in ((8e3, 80e-12, 4e-12), (6.7e3, 71e-12, 3.6e-12), (9.5e3, 90e-12, 4.5e-12)):
            got = fit.rc_from_admittance(admittance(self.W1, r, c1, c2), admittance(self.W2, r, c1, c2),
                                         self.W1, self.W2)
            for g, x in zip(got, (r, c1, c2)):
                self.assertAlmostEqual(g / x, 1.0, delta=0.005)

    def test_c1_c2_not_swapped(self):
        r, c1, c2 = fit.rc_from_admittance(admittance(self.W1, 8e3, 80e-12, 4e-12),
                                           admittance(self.W2, 8e3, 80e-12, 4e-12), self.W1, self.W2)
        self.assertGreater(c1, 10 * c2)

    def test_garbled_fails(self):
        with self.assertRaises(spicerun.SimError):
            fit.rc_from_admittance(complex(0, -1e-7), complex(1e-4, 2e-3), self.W1, self.W2)
        with self.assertRaises(spicerun.SimError):
            fit.rc_from_admittance(complex(0, 5e-7), complex(-1e-4, 2e-3), self.W1, self.W2)


class PhaseTable(unittest.TestCase):
    def test_wraps(self):
        tab = fit._periodic_table([(0.9, 1.0), (0.1, -1.0), (0.5, 0.0)])
        self.assertEqual(tab[0][0], 0.0)
        self.assertEqual(tab[-1][0], 1.0)
        self.assertAlmostEqual(tab[0][1], 0.0)          # halfway from 0.9 to 1.1
        self.assertAlmostEqual(fit.table_eval(tab, 0.95), 0.5)
        self.assertAlmostEqual(fit.table_eval(tab, 1.05), -0.5)
        self.assertAlmostEqual(fit.table_eval(tab, -0.05), 0.5)
        self.assertAlmostEqual(fit.table_eval(tab, 0.3), -0.5)
        self.assertAlmostEqual(fit.table_eval(tab, 0.95, deriv=True), -10.0)

    def test_order_of_samples(self):
        a = fit._periodic_table([(0.1, 1.0), (0.6, 2.0), (0.3, 0.0)])
        b = fit._periodic_table([(0.6, 2.0), (0.3, 0.0), (0.1, 1.0)])
        self.assertEqual(a, b)


class TrimCode(unittest.TestCase):
    def fits(self, kvco):
        # a band whose frequency rises kvco per volt about 0.9 V
        osc = {"code": 0, "ftop": 3.2e9, "rstep": 0.0, "k1": kvco / 3.2e9, "k2": 0.0, "k3": 0.0}
        return {"osc": osc, "lpf": {"vhalf": 0.9, "dvpre_lo": 0.15, "dvpre_hi": 0.15}}

    def test_thresholds(self):
        for kv, g in ((95e6, 0), (88e6, 0), (87e6, 1), (76e6, 1), (70e6, 2), (59e6, 2), (58e6, 3), (40e6, 3)):
            self.assertEqual(fit.trim_code(self.fits(kv)), g, msg="K_vco %g" % kv)



class ReleaseFigures(unittest.TestCase):
    """release_figures(): the loss bench's printed pairs into the model's release."""
    V = dict({"dt_hold_ps": -3.7, "dt_worst_ps": -1919.0, "pair1_ps": -826.0, "pair2_ps": -1356.0, "pair3_ps": -1718.0,
              "pair4_ps": -1919.0}, **{"bin%d_ps" % k: -100.0 * k for k in range(1, 9)})

    def test_known_figures(self):
        r = fit.release_figures(self.V)
        self.assertAlmostEqual(r["hold_s"], -3.7e-12, delta=1e-20)
        self.assertEqual([round(x * 1e12, 6) for x in r["pairs_s"]], [-826.0, -1356.0, -1718.0, -1919.0])
        self.assertEqual([round(x * 1e12, 6) for x in r["bins_s"]], [-100.0 * k for k in range(1, 9)])
        self.assertEqual(r["bin_s"], 50e-9)
        self.assertAlmostEqual(r["worst_s"], -1919e-12, delta=1e-20)

    def test_garbled_fails(self):
        for name in ("dt_hold_ps", "dt_worst_ps", "pair3_ps", "bin8_ps"):
            v = dict(self.V)
            del v[name]
            self.assertRaises(spicerun.SimError, fit.release_figures, v)
            v[name] = float("nan")
            self.assertRaises(spicerun.SimError, fit.release_figures, v)


if __name__ == "__main__":
    unittest.main()
