# ------------------------------------------------------------------------------------------
# kd.py -- the drawn cell's K_d, as the loop sees it
# ------------------------------------------------------------------------------------------
"""Bench kd of signoff/sspd_cp.toml: K_d of the extracted cell, as the loop sees it.

The measurement is the model's own, fit.kd() (R21); the model bench makes the same calls at the
same corner, so its kd_g1_ua_per_rad is this figure on its configuration's cells.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import spicerun  # noqa: E402

# Schematics beside the cell: none is drawn, and $SIGNOFF_NETLIST holds sspd_cp alone. The
# oscillator and coil give the swing; the bias block gives IB_CP at the corner (not an ideal
# 20 uA: its poly tracks the pump's degeneration, so K_d is the loop's, the model's figure);
# the filter loads VCTRL.
OTHER_CELLS = ("vco", "coil", "bias", "lpf")


def cells_file(netlist, workdir, root=ROOT, cells=OTHER_CELLS):
    """Write workdir/kd_cells.spice: the signed-off netlist, then each named block's schematic.
    Returns its path. A missing file raises SimError."""
    paths = [netlist] + [os.path.join(root, "blocks", c + ".spice") for c in cells]
    missing = [p for p in paths if not os.path.isfile(p)]
    if missing:
        raise spicerun.SimError("kd: no such file: %s" % ", ".join(missing))
    out = os.path.join(workdir, "kd_cells.spice")
    with open(out, "w") as f:
        f.write("* kd bench: the cell under sign-off and the schematics beside it\n")
        f.write("".join(".include %s\n" % p for p in paths))
    return out


def main():
    log = lambda s: print("# " + s, flush=True)
    c = spicerun.corner()
    os.environ["SIGNOFF_NETLIST"] = cells_file(c["netlist"], c["dir"])
    # the tank's swing and common mode: the band nearest 3.2 GHz at VHALF; IB_CP: the bias
    # block's at the corner; the charge a REF cycle against the oscillator's phase gives K_d
    osc = fit.oscillator(log)
    bias = fit.bias_currents(log, fll=False)
    k = fit.kd(log, osc, bias=bias)
    print("kd_ua_rad = %.3f" % (k["kd"][1] * 1e6))
    for g in range(4):
        print("kd_g%d_ua_rad = %.3f" % (g, k["kd"][g] * 1e6))
    print("kpd_v_per_rad = %.3f" % k["kpd_v_per_rad"])
    print("balance_v = %.4f" % k["balance_v"])
    print("swing_v = %.3f" % k["swing"])
    print("ib_cp_ua = %.3f" % (bias["ib_cp"] * 1e6))
    spicerun.print_runs()
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "kd bench")
