# ------------------------------------------------------------------------------------------
# test_spurs.py -- known answers for the spur bench's measurements
# ------------------------------------------------------------------------------------------
import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import spurs  # noqa: E402

# a loop near the project's at tt: K_d 4 uA/rad, K_vco 75 MHz/V, 8 kOhm, 80 pF, 4 pF
LOOP = dict(kd=4e-6, kvco=75e6, r=8e3, c1=80e-12, c2=4e-12, t_ps=0.5e-9, t_pw=1e-9)
T = 10e-9


def sampled_loop_gain(kd, kvco, r, c1, c2, t_ps, t_pw, cycles=1500, points=400):
    """The same loop stepped in time, exactly (matrix exponentials over the pulse and the gaps):
    charge K_d T (phi_ref - phi_out(kT)) a REF edge, phi_ref = (-1)^k; the peak of the output
    phase's f_ref/2 component over the last two cycles."""
    from scipy.linalg import expm
    # state: VCTRL, C1's top, output phase; input: the pump's current
    a = np.array([[-1 / (r * c2), 1 / (r * c2), 0.0],
                  [1 / (r * c1), -1 / (r * c1), 0.0],
                  [2 * math.pi * kvco, 0.0, 0.0]])
    b = np.array([1 / c2, 0.0, 0.0])

    def step(dt):
        m = np.zeros((4, 4))
        m[:3, :3], m[:3, 3] = a, b
        e = expm(m * dt)
        return e[:3, :3], e[:3, 3]

    seg = [step(t_ps), step(t_pw), step(T - t_ps - t_pw)]
    fine = step(T / points)
    x = np.zeros(3)
    trace = []
    for k in range(cycles):
        i = kd * T * ((-1.0) ** k - x[2]) / t_pw
        if k >= cycles - 2:
            # the last two cycles sampled finely: free, pulse, free, at T/points
            for j in range(points):
                tj = j * T / points
                trace.append(x[2])
                on = t_ps <= tj < t_ps + t_pw
                ea, eb = fine
                x = ea @ x + eb * (i if on else 0.0)
            continue
        for (ea, eb), cur in zip(seg, (0.0, i, 0.0)):
            x = ea @ x + eb * cur
    tr = np.array(trace)
    n = np.arange(len(tr))
    return 2 * abs(np.mean(tr * np.exp(-1j * math.pi * n / points)))


class SampledLoop(unittest.TestCase):
    def test_against_the_loop_stepped_in_time(self):
        for scale in (1.0, 2.5):
            p = dict(LOOP, kd=LOOP["kd"] * scale)
            want = sampled_loop_gain(**p)
            got = spurs.h_half_ref(**p)
            # the stepped loop's fine grid puts the pulse's edges to T/400
            self.assertAlmostEqual(got / want, 1.0, delta=0.002, msg="K_d x%g" % scale)

    def test_near_the_continuous_estimate(self):
        # well above the bandwidth the gain is about the open loop's, twice over (the
        # charges' images fall on f_ref/2): 2 K_d |Z| K_vco / f
        f = 50e6
        est = 2 * LOOP["kd"] * abs(spurs.filter_z(f, LOOP["r"], LOOP["c1"], LOOP["c2"])) * LOOP["kvco"] / f
        self.assertAlmostEqual(spurs.h_half_ref(**LOOP) / est, 1.0, delta=0.1)

    def test_garbled_loop_fails(self):
        for bad in (dict(LOOP, kd=float("nan")), dict(LOOP, c2=0.0), dict(LOOP, kvco=-1.0)):
            with self.assertRaises(spurs.MeasureError):
                spurs.h_half_ref(**bad)


class Spur50(unittest.TestCase):
    def test_known_answer(self):
        # 10 ps of T1 - T2: REF's edges +-2.5 ps, 2 pi 3.2 GHz 2.5 ps = 50.27 mrad; gain 0.01
        s, phi = spurs.spur50(10e-12, 0.01)
        self.assertAlmostEqual(phi, 2 * math.pi * 3.2e9 * 2.5e-12 * 0.01, places=12)
        self.assertAlmostEqual(s, 20 * math.log10(phi / 2), places=9)
        self.assertAlmostEqual(s, -72.0, delta=0.05)

    def test_sign_of_dt_alike(self):
        self.assertEqual(spurs.spur50(-6e-12, 0.02), spurs.spur50(6e-12, 0.02))

    def test_zero_error_gives_no_figure(self):
        with self.assertRaises(spurs.MeasureError):
            spurs.spur50(0.0, 0.01)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(spurs.worst_abs({0.45: -7.5e-12, 0.55: 3e-12}), (0.45, -7.5e-12))
        self.assertEqual(spurs.worst_abs({0.55: 3e-12, 0.45: -7.5e-12}), (0.45, -7.5e-12))
        self.assertEqual(spurs.worst_abs({0.45: 2e-12, 0.55: -6e-12}), (0.55, -6e-12))
        self.assertEqual(spurs.worst_abs({0.55: -6e-12, 0.45: 2e-12}), (0.55, -6e-12))

    def test_missing_or_nan_fails(self):
        for bad in ({}, {0.45: float("nan"), 0.55: 1e-12}, {0.45: None, 0.55: 1e-12}):
            with self.assertRaises(spurs.MeasureError):
                spurs.worst_abs(bad)


class Tones(unittest.TestCase):
    def test_dbc_known(self):
        self.assertAlmostEqual(spurs.dbc(0.02), -40.0, places=9)
        for bad in (0.0, -1e-3, float("nan"), float("inf")):
            with self.assertRaises(spurs.MeasureError):
                spurs.dbc(bad)

    def test_tone_on_a_trend(self):
        t = np.arange(0, 50e-9, 2e-12)
        y = 0.9 + 3e3 * t + 1.5e-3 * np.cos(2 * math.pi * 1e8 * t - 0.7) + 4e-3 * np.cos(2 * math.pi * 3e8 * t)
        x = spurs.tone(t, y, 1e8)
        self.assertAlmostEqual(abs(x), 1.5e-3, delta=1e-7)
        self.assertAlmostEqual(np.angle(x), -0.7, delta=1e-4)

    def test_tank_tone_known_modulation(self):
        # a 3.2 GHz tank, 0.4 MHz off, phase-modulated at 100 MHz with beta = 4 mrad
        beta, f0 = 4e-3, 3.2e9
        t = np.arange(0, 52e-9, 0.5e-12)
        v = np.sin(2 * math.pi * (f0 + 0.4e6) * t + 0.3 + beta * np.sin(2 * math.pi * 1e8 * t + 1.1))
        x = spurs.tank_tone(t, v, f0, 1e8, 1e-9, 51e-9)
        self.assertAlmostEqual(abs(x), beta, delta=0.01 * beta)
        self.assertAlmostEqual(spurs.dbc(abs(x)), 20 * math.log10(beta / 2), delta=0.1)

    def test_kick_and_ripple_apart(self):
        # the tank's tone is the kick plus VCTRL's FM; both come back, and they add in magnitude
        kvco, v = 75e6, 2e-3 * np.exp(0.4j)
        fm = kvco * v / (1j * 1e8)
        kick = 3e-3 * np.exp(-2.0j)
        s, a, b, sc = spurs.spur100(kick + fm, v, kvco)
        self.assertAlmostEqual(a, 1.5e-3, places=9)
        self.assertAlmostEqual(b, 3e-3, places=9)
        self.assertAlmostEqual(s, 20 * math.log10(4.5e-3 / 2), places=9)
        self.assertLessEqual(sc, s)

    def test_ripple_alone_gives_no_kick(self):
        # the tank frequency-modulated by VCTRL's ripple and nothing else: the tank's tone is
        # all FM, K_vco V / f_ref, and the kick that is left is nil
        kvco, f0, fr, amp = 75e6, 3.2e9, 1e8, 1e-3
        t = np.arange(0, 52e-9, 0.5e-12)
        vc = 1.07 + amp * np.cos(2 * math.pi * fr * t + 0.9)
        phase = 2 * math.pi * kvco * amp * np.sin(2 * math.pi * fr * t + 0.9) / (2 * math.pi * fr)
        vd = np.sin(2 * math.pi * f0 * t + phase)
        phi = spurs.tank_tone(t, vd, f0, fr, 1e-9, 51e-9)
        m = (t >= 1e-9) & (t < 51e-9)
        v100 = spurs.tone(t[m], vc[m], fr)
        s, fm, kick, sc = spurs.spur100(phi, v100, kvco)
        self.assertAlmostEqual(fm, kvco * amp / fr, delta=1e-3 * fm)
        self.assertLess(kick, 0.01 * fm)

    def test_garbled_fails(self):
        t = np.arange(0, 50e-9, 2e-12)
        y = np.cos(2 * math.pi * 1e8 * t)
        y[10] = float("nan")
        with self.assertRaises(spurs.MeasureError):
            spurs.tone(t, y, 1e8)
        with self.assertRaises(spurs.MeasureError):
            spurs.tone(t[:2500], np.cos(2 * math.pi * 1e8 * t[:2500]), 1e8)   # half a period
        with self.assertRaises(spurs.MeasureError):
            spurs.tank_tone(t, np.ones_like(t), 3.2e9, 1e8, 0, 50e-9)          # no oscillation


class DoublerLog(unittest.TestCase):
    def test_reads_values(self):
        dt, hi = spurs.doubler_values("pss trial 3: K 4\ndt_ps = -3.25\nref_high_ns = 3.104\n")
        self.assertAlmostEqual(dt, -3.25e-12)
        self.assertAlmostEqual(hi, 3.104e-9)

    def test_garbled_fails(self):
        for text in ("dt_ps = 1.0\n", "ref_high_ns = 3.1\n", "dt_ps = nan\nref_high_ns = 3.1\n", ""):
            with self.assertRaises(spurs.spicerun.SimError):
                spurs.doubler_values(text)


if __name__ == "__main__":
    unittest.main()
