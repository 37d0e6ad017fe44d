# ------------------------------------------------------------------------------------------
# vcostart.py -- oscillator bench from rest: every band's swing after 200 ns
# ------------------------------------------------------------------------------------------
"""Oscillator start from rest (cells bias, vco, coil).

Each band starts from its operating point (no preset node voltage), with IB_VCO from the bias
block, and gets a differential kick of 11 aC across the tank; its swing is read over 195-200 ns.
A band whose oscillation dies, or grows too slowly, reads a small peak.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
import vco  # noqa: E402

# VCTRL 0.4 V, the bottom of the pump's range: each band's varactors at their largest
# capacitance and loss, its hardest start (a band on the edge of starting grows at 1.4 V and dies
# at 0.4 V)
VCTRLS = (0.4,)
T_STOP = 200e-9
T_READ = 195e-9              # the swing is read from here to T_STOP
STEP = vco.STEP


def deck_body(points, vdd, tag):
    """One deck over every (code, vctrl): a transient from the operating point, the kick of
    0.1 uA for 110 ps across the tank at 10 ps, written to tag_i.dat from T_READ."""
    lines = [
        ".param vct=0.9 b3=0 b2=0 b1=0 b0=0",
    ] + vco.core_lines(vco.LOAD_F) + [
        "* IB_VCO from the bias block; its other current outputs into 20 kOhm",
        "VPS1 PSEL1 0 0",
        "VPS0 PSEL0 0 0",
        "XB EN PSEL1 PSEL0 IB ibd ibi ibc ibf VHALF VPRE VDD 0 bias",
        "RIBD ibd 0 20k",
        "RIBI ibi 0 20k",
        "RIBC ibc 0 20k",
        "RIBF ibf 0 20k",
        "IK VCON VCOP pwl(0 0 10p 0 11p 0.1u 120p 0.1u 121p 0)",
        ".option method=trap itl1=1000",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]
    for i, (code, vctrl) in enumerate(points):
        par = ["vct=%g" % vctrl] + ["%s=%g" % (n, vdd if b else 0.0)
                                    for n, b in zip(("b3", "b2", "b1", "b0"), vco._bits(code))]
        lines += ["alterparam %s" % p for p in par] + ["reset"]
        lines.append("tran %g %g %g %g" % (STEP, T_STOP, T_READ, STEP))
        lines.append("wrdata %s_%d.dat v(vcop) v(vcon)" % (tag, i))
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def peak(t, vd, t_from):
    """Half the peak-to-peak of vd (V) from t_from on, and the number of rising zero
    crossings there. Fewer than 20 samples raise."""
    sel = [v for x, v in zip(t, vd) if x >= t_from]
    if len(sel) < 20:
        raise spicerun.SimError("%d samples after %g s" % (len(sel), t_from))
    rising = sum(1 for a, b in zip(sel[:-1], sel[1:]) if a < 0 <= b)
    return 0.5 * (max(sel) - min(sel)), rising


def point_peak(path):
    """The differential peak (V) over T_READ..T_STOP of one point's wrdata file."""
    col = vco._columns(path)
    if "v(vcop)" not in col or "v(vcon)" not in col:
        raise spicerun.SimError("%s: no v(vcop) or v(vcon) column" % path)
    vd = [p - n for p, n in zip(col["v(vcop)"], col["v(vcon)"])]
    return peak(col["time"], vd, T_READ)[0]


def worst(results):
    """The point with the smallest peak, from {(code, vctrl): peak_v}."""
    if not results:
        raise spicerun.SimError("no point was run")
    return min(sorted(results), key=lambda p: results[p])


def main():
    c = spicerun.corner()
    points = [(b, v) for b in range(16) for v in VCTRLS]
    path = spicerun.write_deck("start", deck_body(points, c["vdd"], "start"),
                               title="vcostart bench: every band from rest")
    spicerun.run(path)
    res = {}
    for i, (code, vctrl) in enumerate(points):
        pk = point_peak(os.path.join(c["dir"], "start_%d.dat" % i))
        res[(code, vctrl)] = pk
        print("peak%d_%s_v = %.4g" % (code, ("%.1f" % vctrl).replace(".", "p"), pk))
    code, vctrl = worst(res)
    print("worst_band = %d" % code)
    print("worst_vctrl_v = %.1f" % vctrl)
    print("min_peak_v = %.4f" % res[(code, vctrl)])
    spicerun.print_runs()
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "vcostart")
