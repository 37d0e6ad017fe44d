# ------------------------------------------------------------------------------------------
# test_datasheet.py -- the datasheet's reading of a run: values, worsts, logs, states
# ------------------------------------------------------------------------------------------
import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "docs"))
import datasheet  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"]
VALUES = """row,where,value,unit,netlist
tuning_low,tt,2.88,GHz,schematic
tuning_low,ss_hot,2.7262,GHz,schematic
tuning_low,ff_cold,3.0457,GHz,schematic
adjacent_period,sf_hot duty=0.45,-7.49,ps,schematic
adjacent_period_mismatch,"tt duty=0.55, 3sigma of 20 samples",-20.56351112022782,ps,schematic
adjacent_period_mismatch,"tt duty=0.55, 3sigma of 20 samples",18.03851112022782,ps,schematic
logic_failures,tt,0.0,,configured
detector_gain,fs_cold,1.703,uA/rad,layout
"""


def write(folder, name, text):
    p = Path(folder) / name
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text(text)
    return p


class Values(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as d:
            return datasheet.read_values(write(d, "values.csv", text), CORNERS)

    def test_known_answer(self):
        v = self.read(VALUES)
        self.assertEqual(len(v), 8)
        self.assertEqual((v[1]["row"], v[1]["corner"], v[1]["cond"], v[1]["value"], v[1]["unit"]),
                         ("tuning_low", "ss_hot", "", 2.7262, "GHz"))
        self.assertEqual((v[3]["corner"], v[3]["cond"], v[3]["value"]),
                         ("sf_hot", "duty=0.45", -7.49))
        self.assertEqual((v[4]["corner"], v[4]["cond"]), ("tt", "duty=0.55, 3sigma of 20 samples"))
        self.assertAlmostEqual(v[4]["value"], -20.56351112022782)
        self.assertEqual((v[6]["value"], v[6]["unit"], v[6]["netlist"]), (0.0, "", "configured"))
        self.assertEqual(v[7]["netlist"], "layout")

    def test_garbled_fails(self):
        bad = [
            "",                                                      # empty file
            "row,where,value,unit\ntuning_low,tt,2.88,GHz\n",        # header short
            VALUES.replace("2.7262", "2.72.62"),                     # not a number
            VALUES.replace("2.7262", "nan"),                         # not finite
            VALUES.replace("ff_cold,3.0457", "ff_colt,3.0457"),      # not a corner
            VALUES.replace("tuning_low,tt,2.88,GHz,schematic", "tuning_low,tt,2.88,GHz"),
            VALUES.replace("tuning_low,tt,2.88,GHz,schematic", ",tt,2.88,GHz,schematic"),
            VALUES.replace("3.0457", ""),                            # blank figure
            "row,where,value,unit,netlist\n",                        # no values at all
        ]
        for text in bad:
            with self.subTest(text=text[:60]):
                with self.assertRaises(datasheet.InputError):
                    self.read(text)

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.InputError):
            datasheet.read_values("/nonexistent/values.csv", CORNERS)


class Merit(unittest.TestCase):
    def test_known_answer(self):
        # 0.4669 ps and 18.787 mW: 4.0955 ps^2 mW, -233.88 dB
        self.assertAlmostEqual(datasheet.fom_db(0.4669 ** 2 * 18.787), -233.877, places=3)

    def test_not_positive_fails(self):
        with self.assertRaises(ValueError):
            datasheet.fom_db(0.0)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        vs = [2.88, 2.7262, 3.0457, 2.8741, 2.8852]
        self.assertEqual(datasheet.span(vs), (2.7262, 3.0457))
        self.assertEqual(datasheet.span(reversed(vs)), (2.7262, 3.0457))
        self.assertEqual(datasheet.span(sorted(vs)), (2.7262, 3.0457))
        self.assertEqual(datasheet.span(sorted(vs, reverse=True)), (2.7262, 3.0457))

    def test_negative_and_single(self):
        self.assertEqual(datasheet.span([-75.78, -92.96]), (-92.96, -75.78))
        self.assertEqual(datasheet.span([-92.96, -75.78]), (-92.96, -75.78))
        self.assertEqual(datasheet.span([18.787]), (18.787, 18.787))

    def test_empty_fails(self):
        with self.assertRaises(ValueError):
            datasheet.span([])


class Printed(unittest.TestCase):
    LOG = ("# lock run: edge 0 at 0.01 us: error -99.0 ps\nlock_point_ps = 125.60\n"
           "lock_us = 3.185\nwall_s = 2000\nwall_s = 2129\n  power_mw = 1.618\n")

    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as d:
            p = write(d, "command.log", self.LOG)
            self.assertEqual(datasheet.printed(p, "lock_us"), 3.185)
            self.assertEqual(datasheet.printed(p, "wall_s"), 2129.0)     # the last one
            self.assertEqual(datasheet.printed(p, "power_mw"), 1.618)    # a deck's indent
            self.assertIsNone(datasheet.printed(p, "model_error_pct"))

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as d:
            p = write(d, "command.log", self.LOG.replace("3.185", "3.1.85"))
            with self.assertRaises(datasheet.InputError):
                datasheet.printed(p, "lock_us")


class States(unittest.TestCase):
    TABLE = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
             "|---|---|---|---|---|---|---|---|\n"
             "| Cold start | at most 20 |  | us |  |  |  | not measured (stretch) |\n")

    def test_states(self):
        items = {
            "a": {"name": "a", "status": "pass", "text": "3 GHz"},
            "b": {"name": "b", "status": "fail", "text": "x",
                  "pending": "missed at every corner: no re-base (note)"},
            "c": {"name": "c", "status": "error",
                  "text": "1 of 5 runs gave no value: at fs_cold, exited with 1",
                  "pending": "missed at fs_cold; see the note"},
            "d": {"name": "d", "status": "fail", "text": "2197 ps (at most 10)"},
        }
        with tempfile.TemporaryDirectory() as d:
            table = datasheet.read_table(write(d, "table.md", self.TABLE))
        state = lambda name, **kw: datasheet.row_state(dict(name=name, **kw), items, table)
        self.assertEqual(state("a"), "met")
        self.assertEqual(state("b"), "open — missed at every corner")
        self.assertEqual(state("c"),
                         "open — missed at fs_cold (signoff: 1 of 5 runs gave no value)")
        self.assertEqual(state("d"), "fail: 2197 ps (at most 10)")
        self.assertEqual(state("e", stretch=True, about="Cold start"), "not measured (stretch)")
        with self.assertRaises(datasheet.InputError):
            state("f")                                       # no item in the report

    def test_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(datasheet.InputError):
                datasheet.read_table(write(d, "table.md", self.TABLE.replace("| Status |", "|")))


class Bounds(unittest.TestCase):
    def test_bounded_state(self):
        items = {"relock": {"status": "pass"}, "power": {"status": "pass"},
                 "detector_gain": {"status": "fail", "pending": "missed at fs_cold; note"}}
        state = lambda name: datasheet.bounded_state({"name": name}, items, {})
        self.assertEqual(state("relock"), "met, " + datasheet.BOUNDS["relock"])
        self.assertEqual(state("power"), "met")
        self.assertEqual(state("detector_gain"),
                         "open — missed at fs_cold, " + datasheet.BOUNDS["detector_gain"])
        with self.assertRaises(datasheet.InputError):
            state("adjacent_period")                         # no item in the report

    def test_rows_of_the_limits_files(self):
        root = Path(datasheet.PROJECT) / "signoff"
        names = set()
        for f in ("pll.limits.toml", "sspd_cp.limits.toml"):
            names |= {s["name"] for s in datasheet.read_toml(root / f)["spec"]}
        self.assertEqual(set(datasheet.BOUNDS) - names, set())

    def test_value_range(self):
        cfg = lambda vs: type("Cfg", (), {"values": [
            {"row": "r", "value": v, "cond": "", "unit": "ps"} for v in vs]})
        self.assertEqual(datasheet.value_range(cfg([2199.0, 1727.0, 1954.0]), "r"),
                         "1727 to 2199 ps")
        self.assertEqual(datasheet.value_range(cfg([1727.0, 2199.0]), "r"), "1727 to 2199 ps")
        self.assertEqual(datasheet.value_range(cfg([-3.0]), "r"), "-3 ps")
        self.assertEqual(datasheet.value_range(cfg([]), "r"), "no value in this run")


class Words(unittest.TestCase):
    def test_limits(self):
        self.assertEqual(datasheet.limit_text({"max": 3.12, "unit": "GHz"}), "≤ 3.12 GHz")
        self.assertEqual(datasheet.limit_text({"min": 2, "max": 5, "unit": "MHz"}), "2 to 5 MHz")
        self.assertEqual(datasheet.limit_text({"min": 1}), "≥ 1")
        self.assertEqual(datasheet.limit_text({"min": -10, "max": 10, "unit": "ps",
                                               "statistic": "3sigma", "samples": 20}),
                         "-10 to 10 ps, 3sigma of 20 samples")
        with self.assertRaises(datasheet.InputError):
            datasheet.limit_text({"name": "x", "unit": "ps"})

    def test_short_reasons(self):
        self.assertEqual(datasheet.short_reason("not built yet: the flow issue"), "not built yet")
        self.assertEqual(datasheet.short_reason("missed at fs_cold: no LOCK (4.1 us)"),
                         "missed at fs_cold")
        self.assertEqual(datasheet.short_reason("missed: the CI run took 83 minutes; next: more"),
                         "missed: the CI run took 83 minutes")
        self.assertEqual(datasheet.short_reason("open: " + "word " * 40).split()[-1], "…")
        self.assertEqual(datasheet.short_reason("listed"), "listed")

    def test_numbers(self):
        self.assertEqual(datasheet.fmt(2197.0), "2197")
        self.assertEqual(datasheet.fmt(0.0), "0")
        self.assertEqual(datasheet.fmt(-20.56351112022782), "-20.564")
        self.assertEqual(datasheet.fmt(0.17251722222), "0.17252")


class Cells(unittest.TestCase):
    def test_values_then_log(self):
        with tempfile.TemporaryDirectory() as d:
            values = datasheet.read_values(write(d, "values.csv", VALUES), CORNERS)
            write(d, "spec/settle/tt/command.log", "lock_us = 3.185\n")
            write(d, "spec/settle/ss_hot/command.log", "model_error_pct = 12.28\n")
            row = {"name": "tuning_low", "figure": "vco.f_low_ghz"}
            (cond, cells), = datasheet.cells_of(row, values, CORNERS, Path(d) / "spec")
            self.assertEqual((cond, cells["tt"], cells["ff_cold"], cells["fs_cold"]),
                             ("", "2.88", "3.0457", "no value"))
            row = {"name": "lock", "figure": "settle.lock_us"}
            (cond, cells), = datasheet.cells_of(row, values, CORNERS, Path(d) / "spec")
            self.assertEqual((cells["tt"], cells["ss_hot"]), ("3.185 (log)", "no value"))
            row = {"name": "adjacent_period_mismatch", "figure": "doubler.dt_ps", "samples": 20}
            (cond, cells), = datasheet.cells_of(row, values, CORNERS, Path(d) / "spec")
            self.assertEqual((cells["tt"], cells["ss_hot"]), ("-20.564 / 18.039", "–"))


class Main(unittest.TestCase):
    def test_missing_build_exits_1_and_writes_nothing(self):
        with tempfile.TemporaryDirectory() as d:
            out = Path(d) / "datasheet.md"
            with contextlib.redirect_stderr(io.StringIO()) as err:
                rc = datasheet.main(["--build", str(Path(d) / "build" / "signoff"),
                                     "--out", str(out)])
            self.assertEqual(rc, 1)
            self.assertFalse(out.exists())
            self.assertIn("datasheet:", err.getvalue())

    def test_garbled_report_fails(self):
        with tempfile.TemporaryDirectory() as d:
            for text in ("{", '{"verdict": "MAYBE", "figures": {}, "checks": {}}',
                         '{"verdict": "OPEN", "figures": {}, "checks": {"spec": {}}}'):
                with self.subTest(text=text):
                    with self.assertRaises(datasheet.InputError):
                        datasheet.read_report(write(d, "report.json", text))


if __name__ == "__main__":
    unittest.main()
