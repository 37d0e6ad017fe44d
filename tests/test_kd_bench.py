# ------------------------------------------------------------------------------------------
# test_kd_bench.py -- the kd bench's netlist and K_d deck
# ------------------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402
import kd  # noqa: E402
import spicerun  # noqa: E402


def subckt_ports(path, name):
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == name:
                return w[2:]
    raise AssertionError("no .subckt %s in %s" % (name, path))


class CellsFile(unittest.TestCase):
    def tree(self, d, cells):
        os.makedirs(os.path.join(d, "blocks"))
        for c in cells:
            open(os.path.join(d, "blocks", c + ".spice"), "w").close()
        net = os.path.join(d, "cells.spice")          # signoff's own name in $SIGNOFF_DIR
        open(net, "w").close()
        return net

    def test_includes_in_order(self):
        with tempfile.TemporaryDirectory() as d:
            net = self.tree(d, ("vco", "coil"))
            path = kd.cells_file(net, d, root=d, cells=("vco", "coil"))
            with open(path) as f:
                inc = [l.split()[1] for l in f if l.startswith(".include")]
            self.assertEqual(inc, [net, os.path.join(d, "blocks", "vco.spice"),
                                   os.path.join(d, "blocks", "coil.spice")])

    def test_never_overwrites_the_netlist(self):
        with tempfile.TemporaryDirectory() as d:
            net = self.tree(d, ("vco",))
            self.assertNotEqual(kd.cells_file(net, d, root=d, cells=("vco",)), net)
            self.assertEqual(os.path.getsize(net), 0)

    def test_missing_cell_fails(self):
        with tempfile.TemporaryDirectory() as d:
            net = self.tree(d, ("vco",))
            with self.assertRaises(spicerun.SimError):
                kd.cells_file(net, d, root=d, cells=("vco", "coil"))
            with self.assertRaises(spicerun.SimError):
                kd.cells_file(os.path.join(d, "none.spice"), d, root=d, cells=("vco",))


class KdDeck(unittest.TestCase):
    def body(self):
        return fit._kd_body({"vcm": 0.95}, 1.8, [(3.25e9, 0.0, 3, "t")], 4.7e-3,
                            fit._g_pattern(1.8, 3, False), 20e-6)

    def instances(self, cell):
        return [l.split() for l in self.body().splitlines()
                if l[:1] in "xX" and l.split()[-1] == cell]

    def test_drawn_cell_with_its_ports(self):
        ports = subckt_ports(os.path.join(ROOT, "blocks", "sspd_cp.spice"), "sspd_cp")
        inst = self.instances("sspd_cp")
        self.assertEqual(len(inst), 1)
        nodes = dict(zip(ports, inst[0][1:-1]))
        self.assertEqual(len(inst[0]) - 2, len(ports))
        self.assertEqual((nodes["IB"], nodes["VCTRL"], nodes["PULSE"]), ("IB_CP", "VCP", "PULSE"))

    def test_filter_on_vctrl_through_the_reader(self):
        lines = self.body().splitlines()
        self.assertIn("Vm VCP VCTRL 0", lines)
        self.assertEqual([i[1] for i in self.instances("lpf")], ["VCTRL"])
        self.assertIn(".ic v(VCTRL)=%g" % fit.KD_VCTRL, lines)
        self.assertFalse([l for l in lines if l.startswith("Vct")])

    def test_no_old_cells(self):
        self.assertEqual(self.instances("sspd") + self.instances("sscp"), [])


if __name__ == "__main__":
    unittest.main()
