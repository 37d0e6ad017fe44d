# ------------------------------------------------------------------------------------------
# test_flow.py -- the flow bench's readers: corner slacks, DRC count, power
# ------------------------------------------------------------------------------------------
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))
import flow  # noqa: E402

SLACK = """slow setup: worst slack max 1.2345
slow hold: worst slack min 0.3100
typ setup: worst slack max 6.5000
typ hold: worst slack min 0.2000
fast setup: worst slack max 9.0000
fast hold: worst slack min 0.1042
"""

POWER = """
==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.89e-04   9.74e-05   6.74e-06   8.93e-04  25.5%
Total                  1.91e-03   1.56e-03   1.91e-05   3.50e-03 100.0%
                          54.8%      44.7%       0.5%
Corner: typ
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             7.00e-04   9.00e-05   1.00e-07   7.90e-04  20.0%
Total                  2.42e-03   1.67e-03   6.38e-07   4.09e-03 100.0%
                          59.2%      40.8%       0.0%
Corner: fast
Total                  2.73e-03   1.96e-03   6.49e-07   4.69e-03 100.0%

==========================================================================
finish report_design_area
"""


class CornerSlack(unittest.TestCase):
    def test_known_answer(self):
        s = flow.corner_slacks(SLACK)
        corners = ["slow", "typ", "fast"]
        self.assertEqual(flow.worst(s, "setup", corners), (1.2345, "slow"))
        self.assertEqual(flow.worst(s, "hold", corners), (0.1042, "fast"))

    def test_both_orders(self):
        a = "slow setup: worst slack max -0.2000\nfast setup: worst slack max 0.5000\n"
        b = "fast setup: worst slack max 0.5000\nslow setup: worst slack max -0.2000\n"
        for text in (a, b):
            s = flow.corner_slacks(text)
            self.assertEqual(flow.worst(s, "setup", ["slow", "fast"]), (-0.2, "slow"))
            self.assertEqual(flow.worst(s, "setup", ["fast", "slow"]), (-0.2, "slow"))

    def test_garbled_fails(self):
        for text in ("", "slow setup: worst slack max INF\n",
                     "slow setup: [ERROR STA-0562] not a known keyword\n",
                     "slow hold: worst slack max 0.1\n",
                     "slow setup: worst slack max 0.1\nslow setup: worst slack max 0.2\n",
                     "slow setup: worst slack max 1e+30\n"):
            with self.assertRaises(ValueError):
                flow.corner_slacks(text)

    def test_missing_corner_fails(self):
        s = flow.corner_slacks("slow setup: worst slack max 1.0\n")
        with self.assertRaises(ValueError):
            flow.worst(s, "setup", ["slow", "fast"])
        with self.assertRaises(ValueError):
            flow.worst(s, "hold", ["slow"])


class Power(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(flow.total_power_w(POWER, "typ"), 4.09e-3)
        self.assertEqual(flow.total_power_w(POWER, "slow"), 3.50e-3)
        self.assertEqual(flow.total_power_w(POWER, "fast"), 4.69e-3)

    def test_garbled_fails(self):
        with self.assertRaises(ValueError):
            flow.total_power_w(POWER, "nokit")
        with self.assertRaises(ValueError):
            flow.total_power_w(POWER.replace("finish report_power", "cts report_power"), "typ")
        with self.assertRaises(ValueError):
            flow.total_power_w(POWER.replace("4.09e-03 100.0%", "nan"), "typ")
        with self.assertRaises(ValueError):
            flow.total_power_w(POWER.replace("4.09e-03", "0.00e+00"), "typ")


class Drc(unittest.TestCase):
    def test_known_answer(self):
        text = ('{"detailedroute__route__drc_errors__iter:0": 1337, '
                '"detailedroute__route__drc_errors__iter:6": 0, '
                '"detailedroute__route__drc_errors": 3}')
        self.assertEqual(flow.drc_count(text), 3)

    def test_garbled_fails(self):
        for text in ('{"detailedroute__route__drc_errors__iter:0": 1337}',
                     '{"detailedroute__route__drc_errors": "N/A"}',
                     '{"detailedroute__route__drc_errors": -1}',
                     '{"detailedroute__route__drc_errors": true}',
                     '{"detailedroute__route__drc_errors": 0', ""):
            with self.assertRaises(ValueError):
                flow.drc_count(text)


if __name__ == "__main__":
    unittest.main()
