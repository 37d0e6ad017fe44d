# ------------------------------------------------------------------------------------------
# test_outtank.py -- known answers for the gate-on-tank bench's readings
# ------------------------------------------------------------------------------------------
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import outtank  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402

VDD = 1.8
T = 312.5e-12
DT = 1e-12


def square(n, high, offset=0.0):
    """A clock of period T, high for high*T, 0..VDD with 20 ps linear edges, n samples of DT."""
    out = []
    for k in range(n):
        ph = ((k * DT + offset) % T) / T
        edge = 20e-12 / T
        if ph < edge:
            v = ph / edge
        elif ph < high:
            v = 1.0
        elif ph < high + edge:
            v = 1.0 - (ph - high) / edge
        else:
            v = 0.0
        out.append(VDD * v)
    return out


class SearchBand(unittest.TestCase):
    def test_known_answer(self):
        mid = {0: 3.45e9, 5: 3.26e9, 6: 3.21e9, 7: 3.17e9, 15: 2.8e9}
        self.assertEqual(outtank.search_band(mid), 6)

    def test_both_orders(self):
        a = {6: 3.215e9, 7: 3.19e9}
        b = dict(reversed(list(a.items())))
        self.assertEqual(outtank.search_band(a), 7)
        self.assertEqual(outtank.search_band(b), 7)

    def test_empty_fails(self):
        self.assertRaises(spicerun.SimError, outtank.search_band, {})


class LockVctrl(unittest.TestCase):
    def test_known_answer(self):
        self.assertAlmostEqual(outtank.lock_vctrl(3.15e9, 3.25e9), 0.9)
        self.assertAlmostEqual(outtank.lock_vctrl(3.10e9, 3.20e9), 1.4)

    def test_band_short_of_f_fails(self):
        self.assertRaises(spicerun.SimError, outtank.lock_vctrl, 3.25e9, 3.35e9)
        self.assertRaises(spicerun.SimError, outtank.lock_vctrl, 3.2e9, 3.2e9)


class Period(unittest.TestCase):
    def test_known_answer(self):
        t = [k * DT for k in range(5000)]
        vd = [math.sin(2 * math.pi * t_ / T) for t_ in t]
        self.assertAlmostEqual(outtank.period(t, vd, 0.0) / T, 1.0, places=4)

    def test_no_oscillation_fails(self):
        t = [k * DT for k in range(5000)]
        self.assertRaises(spicerun.SimError, outtank.period, t, [0.01] * 5000, 0.0)


class Pulses(unittest.TestCase):
    def test_known_answer(self):
        t = [k * DT for k in range(3000)]
        w, r = outtank.pulses(t, square(3000, 0.4), VDD)
        self.assertEqual(r, 0)
        self.assertAlmostEqual(min(w) / T, 0.4, places=2)
        self.assertAlmostEqual(max(w) / T, 0.6, places=2)

    def test_runt_counted(self):
        t = [k * DT for k in range(2000)]
        v = [0.0] * 2000
        for k in range(500, 600):
            v[k] = 0.45 * VDD * math.sin(math.pi * (k - 500) / 100)
        self.assertEqual(outtank.pulses(t, v, VDD), ([], 1))

    def test_runt_high_side(self):
        t = [k * DT for k in range(2000)]
        v = [VDD] * 2000
        for k in range(500, 600):
            v[k] = VDD - 0.45 * VDD * math.sin(math.pi * (k - 500) / 100)
        self.assertEqual(outtank.pulses(t, v, VDD)[1], 1)


class Windows(unittest.TestCase):
    def gate(self, pairs, n=4000):
        v = [0.0] * n
        for a, b in pairs:
            for k in range(a, b):
                v[k] = VDD
        return [k * DT for k in range(n)], v

    def test_known_answer(self):
        t, g = self.gate([(100, 1700), (2000, 3600)])
        w = outtank.windows(t, g, VDD)
        self.assertEqual(len(w), 2)
        self.assertAlmostEqual(w[0][0], 99.5e-12)

    def test_open_at_end_fails(self):
        t, g = self.gate([(100, 1700), (2000, 4000)])
        self.assertRaises(spicerun.SimError, outtank.windows, t, g, VDD)

    def test_high_at_start_fails(self):
        t, g = self.gate([(0, 1700)])
        self.assertRaises(spicerun.SimError, outtank.windows, t, g, VDD)

    def test_missed_window(self):
        t, g = self.gate([(100, 1700), (2500, 4100)], n=6000)
        clk = square(6000, 0.5)
        v = [c if k < 2400 else 0.0 for k, c in enumerate(clk)]
        wins = outtank.windows(t, g, VDD)
        self.assertEqual(outtank.missed(t, clk, VDD, wins, T), 0)
        self.assertEqual(outtank.missed(t, v, VDD, wins, T), 1)


class Garbled(unittest.TestCase):
    def test_short_row_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = os.path.join(d, "g.dat")
            with open(p, "w") as f:
                f.write(" time v(vcop) v(vcon) v(gate) v(clkoutp) v(clkoutn)\n 1e-9 0.9 0.9\n")
            self.assertRaises(spicerun.SimError, vco._columns, p)

    def test_no_gate_column_fails(self):
        t = [k * DT for k in range(5000)]
        vd = [0.9 + 0.4 * math.sin(2 * math.pi * t_ / T) for t_ in t]
        col = {"time": t, "v(vcop)": vd, "v(vcon)": [1.8 - v for v in vd]}
        self.assertRaises(spicerun.SimError, outtank.judge, col, VDD)


if __name__ == "__main__":
    unittest.main()
