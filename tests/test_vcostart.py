# ------------------------------------------------------------------------------------------
# test_vcostart.py -- known answers for the start-from-rest bench's swing reading
# ------------------------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import spicerun  # noqa: E402
import vcostart  # noqa: E402


def write(path, amp, cm=0.95, f=3.2e9, t0=190e-9, n=2001):
    """A wrdata file of a differential sine of peak amp about cm, t0..T_STOP."""
    with open(path, "w") as out:
        out.write(" time v(vcop) v(vcon)\n")
        for k in range(n):
            t = t0 + (vcostart.T_STOP - t0) * k / (n - 1)
            v = 0.5 * amp * math.sin(2 * math.pi * f * t)
            out.write(" %.9e %.9e %.9e\n" % (t, cm + v, cm - v))


class Peak(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as d:
            write(os.path.join(d, "a.dat"), 0.8)
            self.assertAlmostEqual(vcostart.point_peak(os.path.join(d, "a.dat")), 0.8, places=3)

    def test_crossings_counted(self):
        t = [k * 1e-12 for k in range(5001)]
        v = [math.sin(2 * math.pi * 1e9 * x) for x in t]
        pk, rising = vcostart.peak(t, v, 0.0)
        self.assertAlmostEqual(pk, 1.0, places=3)
        self.assertEqual(rising, 4)

    def test_reads_only_the_window(self):
        t = [k * 1e-9 for k in range(201)]
        v = [5.0 if x < vcostart.T_READ else 0.1 * (-1) ** k for k, x in enumerate(t)]
        self.assertRaises(spicerun.SimError, vcostart.peak, t, v, vcostart.T_READ)
        t = [190e-9 + k * 0.01e-9 for k in range(1001)]
        v = [5.0 if x < vcostart.T_READ else 0.1 * (-1) ** k for k, x in enumerate(t)]
        self.assertAlmostEqual(vcostart.peak(t, v, vcostart.T_READ)[0], 0.1)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        a = {(3, 0.4): 0.9, (15, 0.4): 0.2}
        b = {(15, 0.4): 0.2, (3, 0.4): 0.9}
        self.assertEqual(vcostart.worst(a), (15, 0.4))
        self.assertEqual(vcostart.worst(b), (15, 0.4))

    def test_empty_fails(self):
        self.assertRaises(spicerun.SimError, vcostart.worst, {})


class Garbled(unittest.TestCase):
    def garbled(self, text, good_first=False):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "g.dat")
            if good_first:
                write(p, 0.8)
            with open(p, "a") as f:
                f.write(text)
            self.assertRaises(spicerun.SimError, vcostart.point_peak, p)

    def test_short_row_fails(self):
        self.garbled(" 2.0e-07 0.9\n", good_first=True)

    def test_missing_column_fails(self):
        self.garbled(" time v(vcop)\n 1.96e-07 0.9\n")

    def test_empty_file_fails(self):
        self.garbled("")

if __name__ == "__main__":
    unittest.main()
