# ------------------------------------------------------------------------------------------
# test_model_phaseloop.py -- the model deck's reference events, source file and rerun
# ------------------------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import phaseloop as loop  # noqa: E402
import spicerun  # noqa: E402

T_PS, T_PW = 1.1e-9, 1.0e-9


def times(ev, col, level):
    return [t for t, c, v in ev if c == col and v == level]


class ReferenceEvents(unittest.TestCase):
    def test_known_edges(self):
        xings = loop.crystal_crossings(45e-9)
        ev = loop.reference_events(xings, 45e-9, T_PS, T_PW)
        edges = [t for t, _ in xings]
        self.assertEqual(times(ev, "ref", 1), edges)
        self.assertEqual(times(ev, "clk", 1), edges[0::2])
        self.assertEqual(times(ev, "clk", 0), edges[1::2])
        g, r = loop.GATE_DELAY, loop.T_RAMP
        for t, up, down, pw in zip(edges, times(ev, "refe", 1), times(ev, "refe", 0),
                                   times(ev, "pwine", 1)):
            self.assertAlmostEqual(up, t - r - g, delta=1e-16)        # REF's ramp ends on t
            self.assertAlmostEqual(pw, t + T_PS - r / 2 - g, delta=1e-16)
            self.assertAlmostEqual(down, t + T_PS + T_PW - r / 2 - g, delta=1e-16)
        self.assertEqual(times(ev, "miss", 1), [])
        self.assertEqual(times(ev, "init", 1), [0.0])                 # the PFD reset from t = 0
        self.assertEqual(times(ev, "init", 0), [edges[0] - 1e-9])

    def test_loss_raises_miss(self):
        xings = loop.crystal_crossings(200e-9, loss=(30e-9, 100e-9, 0.25))
        ev = loop.reference_events(xings, 200e-9, T_PS, T_PW)
        last = max(t for t, _ in xings if t < 30e-9)
        back = min(t for t, _ in xings if t > 30e-9)
        self.assertAlmostEqual(back, 135e-9 + 0.25 * loop.T_REF, delta=1e-15)
        self.assertEqual(times(ev, "miss", 1), [last + loop.T_MISS])
        self.assertEqual(times(ev, "miss", 0), [back])

    def test_events_in_time_order(self):
        ev = loop.reference_events(loop.crystal_crossings(100e-9), 100e-9, T_PS, T_PW)
        self.assertEqual([e[0] for e in ev], sorted(e[0] for e in ev))


class DoublerReference(unittest.TestCase):
    """doubler_crossings(): the returning REF carries the doubler's hold and release pairs."""
    REL = {"hold_s": 100e-12, "pairs_s": [1000e-12, 800e-12, 600e-12, 400e-12],
           "bins_s": [900e-12, 700e-12, 640e-12, 320e-12, 160e-12, 80e-12, 40e-12, 20e-12],
           "bin_s": 50e-9}

    def setUp(self):
        self.x = loop.crystal_crossings(1.5e-6, loss=(200e-9, 300e-9, 0.0))
        self.t_ret = min(t for t, _ in self.x if t > 200e-9)
        self.t_rel = self.t_ret + 600e-9

    def pairs(self, out):
        """(start, T1 - T2) of each pair that starts at a rising crossing after the return."""
        got = []
        for i in range(len(out) - 2):
            if out[i][1] and out[i][0] >= self.t_ret:
                got.append((out[i][0], (out[i + 1][0] - out[i][0]) - (out[i + 2][0] - out[i + 1][0])))
        return got

    def test_known_pairs(self):
        out = loop.doubler_crossings(self.x, self.t_ret, self.t_rel, self.REL)
        self.assertEqual([r for _, r in out], [r for _, r in self.x])
        for (t, _), (u, _) in zip(self.x, out):
            if t < self.t_ret:
                self.assertEqual(t, u)                                  # before the return: as is
        got = self.pairs(out)
        hold = [d for t, d in got if t < self.t_rel]
        rel = [d for t, d in got if t >= self.t_rel]
        for d in hold:
            self.assertAlmostEqual(d, 100e-12, delta=1e-16)
        for d, want in zip(rel, [1000e-12, 800e-12, 600e-12, 400e-12]):
            self.assertAlmostEqual(d, want, delta=1e-16)
        self.assertAlmostEqual(rel[4], 700e-12, delta=1e-16)            # the 5th starts 80 ns in: bin 2

    def test_release_decays_past_the_bins_either_sign(self):
        for sign in (1, -1):
            rel = dict(self.REL, bins_s=[sign * b for b in self.REL["bins_s"]])
            # bins 4 to 8 halve every bin: from the last bin's middle, half a bin on, a half
            self.assertAlmostEqual(loop.release_pair(rel, 30, 375e-9), sign * 20e-12, delta=1e-18)
            self.assertAlmostEqual(loop.release_pair(rel, 31, 425e-9), sign * 10e-12, delta=1e-18)
            self.assertAlmostEqual(loop.release_pair(rel, 36, 525e-9), sign * 2.5e-12, delta=1e-18)

    def test_release_that_does_not_fall_holds(self):
        for bins in ([100e-12] * 8, [10e-12, 20e-12, 40e-12, 80e-12, 160e-12, 320e-12, 640e-12, 900e-12],
                     [100e-12, 80e-12, 60e-12, 40e-12, 20e-12, 0.0, -20e-12, -40e-12]):
            rel = dict(self.REL, bins_s=bins)
            self.assertEqual(loop.release_pair(rel, 40, 900e-9), bins[-1])

    def test_garbled_fails(self):
        for bad in (dict(self.REL, hold_s=float("nan")), dict(self.REL, bins_s=[]),
                    dict(self.REL, pairs_s=[1e-12, float("inf")]), dict(self.REL, bin_s=0.0)):
            with self.assertRaises(ValueError):
                loop.doubler_crossings(self.x, self.t_ret, self.t_rel, bad)
        with self.assertRaises(KeyError):
            loop.doubler_crossings(self.x, self.t_ret, self.t_rel, {"hold_s": 0.0})


class SourceFile(unittest.TestCase):
    def write(self, events):
        with tempfile.TemporaryDirectory() as d:
            path = os.path.join(d, "ref.txt")
            loop.write_events(path, events)
            with open(path) as f:
                return [line.split() for line in f]

    def test_known_file(self):
        rows = self.write([(1e-9, "ref", 1), (1e-9, "clk", 1), (2e-9, "ref", 0)])
        self.assertEqual(len(rows), 2)                   # one line a distinct time
        self.assertEqual(float(rows[0][0]), 1e-9)
        self.assertEqual(rows[0][1:], ["1s", "1s", "0s", "0s", "0s", "0s"])
        self.assertEqual(rows[1][1:], ["0s", "1s", "0s", "0s", "0s", "0s"])   # levels carry

    def test_garbled_fails(self):
        for bad in ([(2e-9, "ref", 1), (1e-9, "ref", 0)], [(1e-9, "nope", 1)],
                    [(1e-9, "ref", 2)], [(float("nan"), "ref", 1)]):
            with self.assertRaises(ValueError):
                self.write(bad)


if __name__ == "__main__":
    unittest.main()


class Rerun(unittest.TestCase):
    """run(): a time reversal in the co-simulated logic reruns the deck once at half its step."""

    def setUp(self):
        self.d = tempfile.TemporaryDirectory()
        self.deck = os.path.join(self.d.name, "m.sp")
        with open(self.deck, "w") as f:
            f.write("* m\n.control\ntran 10p 1.250000e-04 0 2.000e-09 uic\n.endc\n.end\n")
        self.calls = []
        self.saved = spicerun.run, spicerun.read_raw

    def tearDown(self):
        spicerun.run, spicerun.read_raw = self.saved
        self.d.cleanup()

    def fake(self, logs):
        def run(path):
            with open(path) as f:
                self.calls.append(f.read())
            with open(path[:-3] + ".log", "w") as f:
                f.write(logs[len(self.calls) - 1])
            if "Error" in logs[len(self.calls) - 1]:
                raise spicerun.SimError("Error in the log")
            return ""
        spicerun.run, spicerun.read_raw = run, lambda path: {"time": [0.0, 1.0]}

    def test_reversal_reruns_at_half_step(self):
        rev = "Error: time reversal (2.9565e-05->2.956492464e-05) in Icarus Shim VPI!\n"
        self.fake([rev, "ok\n"])
        with contextlib.redirect_stdout(io.StringIO()) as out:
            loop.run(self.deck)
        self.assertIn("time reversal", out.getvalue())
        self.assertEqual(len(self.calls), 2)
        self.assertIn("tran 10p 1.250000e-04 0 1.000e-09 uic", self.calls[1])

    def test_other_error_fails(self):
        self.fake(["Error: no such vector\n"])
        self.assertRaises(spicerun.SimError, loop.run, self.deck)
        self.assertEqual(len(self.calls), 1)

    def test_reversal_in_the_last_retry_fails(self):
        rev = "Error: time reversal (1e-05->0.9e-05) in Icarus Shim VPI!\n"
        self.fake([rev] * 4)
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertRaises(spicerun.SimError, loop.run, self.deck)
        self.assertEqual(len(self.calls), 4)
        self.assertIn("tran 10p 1.250000e-04 0 2.500e-10 uic", self.calls[3])

    def test_third_try_succeeds(self):
        rev = "Error: time reversal (1e-05->0.9e-05) in Icarus Shim VPI!\n"
        self.fake([rev, rev, "ok\n"])
        with contextlib.redirect_stdout(io.StringIO()):
            loop.run(self.deck)
        self.assertEqual(len(self.calls), 3)
        self.assertIn("tran 10p 1.250000e-04 0 5.000e-10 uic", self.calls[2])
