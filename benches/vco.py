# ------------------------------------------------------------------------------------------
# vco.py -- oscillator bench: band table, K_vco, swing, power
# ------------------------------------------------------------------------------------------
"""Oscillator bench (cells vco and coil): band table, K_vco, swing, power.

Every band (code 0, the highest, to 15) at VCTRL 0.4 and 1.4 V, the pump's output range; the band
nearest 3.2 GHz at 0.85, 0.9 and 0.95 V for K_vco (central difference), swing and power. Each
point is a transient from its oscillating steady state (settled_states()), kicked across the
tank, read 5-10 ns after the kick. Other benches (loop, settle) import measure().
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

# LOAD_F: the 60 fF route that top/pll.spice adds, plus an estimate of 60 fF for the detector
# with its dummy sampler, the divider's input and the output buffer's input
LOAD_F = 60e-15 + 60e-15     # per side: route (top/pll.spice) + estimated sspd_cp/div32/outbuf inputs
IB_VCO = 100e-6              # nominal IB_VCO from the bias block
F_TARGET = 3.2e9
BAND_LO, BAND_HI = 3.12e9, 3.28e9   # the specification's output range
T_STOP = 10e-9               # kick at 10-110 ps; amplitude settles in ~4 ns
T_MEAS = 5e-9                # frequency and swing from here to T_STOP (about 16 cycles)
# STEP: the most the project's decks use; the varactors are kit BSIM4 transistors, clean there
# at every corner (failure note "vco: the kit varactor replaced by kit transistors for a 5 ps
# step"; the kit varactor diverged above 2 ps). Trapezoidal integration at 5 ps reads 0.06-0.09 %
# low (1.7-3.0 MHz at tt against a 2 ps run), alike for neighbouring bands, so overlap_pct and
# K_vco do not move; the 2 ps run chose band 7 for K_vco (73.3 MHz/V), the 5 ps one band 6
# (76.3 MHz/V): both within 20 MHz of 3.2 GHz
STEP = 5e-12                 # 54-74 steps a cycle over 2.72-3.70 GHz; clean at all five corners


def _bits(code):
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]   # B3 B2 B1 B0


# the oscillator's nodes that settle slowly after start-up, each behind an RC: the varactor
# taps and gates (10 kOhm, 2 pF taps), the NMOS gates and their tap (20 kOhm, 1.6 pF), the
# bank's switch nodes (20 kOhm) and the tail mirror's gate (40 kOhm, 1.8 pF). In steady
# oscillation none carries DC current through its resistor, so each sits at its operating
# point's level (gt at the diode's, gq); the tail and the tank's
# common mode sit at the oscillation's means, which a short run gives. A start from the
# operating point throws them off (tank CM +0.1 V, tail +0.2 V as the oscillation grows) for some
# 500 ns (failure note "Oscillator: frequency drifts for the first 500 ns after start-up"), and
# read 5-10 ns after it was 5-7 MHz low. Against 1.2 us runs from the operating point (tt, 120 fF
# a side, ideal 100 uA) the settled start reads +0.04 MHz on band 6 at 0.9 V (3.22530 against
# 3.22526 GHz) and +0.39 MHz on band 0 at 0.4 V (3.45106 against 3.45067 GHz), swing within 1 mV
DC_NODES = ["vb1", "vb2", "vb3", "vbn", "gn1", "gn2", "g1p", "g1n", "g2p", "g2n", "g3p", "g3n",
            "sp0", "sn0", "sp1", "sn1", "sp2", "sn2", "sp3", "sn3"]
T_PRE = 3e-9                 # the short run: the means of the tail and the tank over 2-3 ns
TAIL_GUESS = 0.37            # V: the tail's first guess in the short run (tt: 0.378-0.384 V)
CM_RISE = 0.10               # V: the tank's common mode in oscillation above its operating point


def core_lines(load):
    """The oscillator and coil with supply, enable, VCTRL and the bits on the deck's parameters
    vdd, vct and b3..b0, and load (F) on each side of the tank."""
    return [
        "V1 VDD 0 {vdd}",
        "VEN EN 0 {vdd}",
        "VCT VCTRL 0 {vct}",
        "VB3 B3 0 {b3}",
        "VB2 B2 0 {b2}",
        "VB1 B1 0 {b1}",
        "VB0 B0 0 {b0}",
        "XV VCOP VCON VCTRL B3 B2 B1 B0 IB EN VDD 0 vco",
        "XL VCOP VCON 0 coil",
        "CLP VCOP 0 %g" % load,
        "CLN VCON 0 %g" % load,
    ]


def _deck_body(points, load, tag, vdd, mode, ics=None, bias=False):
    """One deck over every point (code, vctrl). mode "op": the operating point at each point;
    "pre": the short run of each point from its .ic (ics[i]); "run": the measured run, written
    to tag_i.dat. Each point's codes, VCTRL and .ic are parameters (alterparam, reset)."""
    lines = [
        ".param vct=0.9 b3=0 b2=0 b1=0 b0=0 ic_cm=0.9 ic_tail=%g ic_gt=0.76" % TAIL_GUESS,
        ".param " + " ".join("ic_%s=0" % n for n in DC_NODES),
    ] + core_lines(load)
    if bias:
        lines += [
            "* IB from the bias block at this corner; its other outputs sink into 0.7 V stand-ins",
            "VPS1 PSEL1 0 0",
            "VPS0 PSEL0 0 0",
            "XB EN PSEL1 PSEL0 IB ibd ibi ibc ibf VHALF VPRE VDD 0 bias",
            "VIBD ibd 0 0.7",
            "VIBI ibi 0 0.7",
            "VIBC ibc 0 0.7",
            "VIBF ibf 0 0.7",
        ]
    else:
        lines.append("IBV VDD IB %g" % IB_VCO)
    if mode != "op":
        lines += [
            "* start-up kick: about 2.4 pC across the tank, near its full swing at once",
            "IK VCON VCOP pwl(0 0 20p 20m 120p 20m 140p 0)",
            ".ic v(VCOP)={ic_cm} v(VCON)={ic_cm} v(xv.tail)={ic_tail} v(xv.gt)={ic_gt}",
            ".ic " + " ".join("v(xv.%s)={ic_%s}" % (n, n) for n in DC_NODES),
        ]
    lines += [".option method=trap itl1=1000", ".control", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames"]
    for i, (code, vctrl) in enumerate(points):
        par = ["vct=%g" % vctrl] + ["%s=%g" % (n, vdd if b else 0.0)
                                    for n, b in zip(("b3", "b2", "b1", "b0"), _bits(code))]
        if mode != "op":
            par += ["ic_%s=%.6f" % (n, v) for n, v in sorted(ics[i].items())]
        lines += ["alterparam %s" % p for p in par] + ["reset"]
        if mode == "op":
            # to a file of its own: in the log, ngspice's notes on stderr can split a line
            lines.append("op")
            for n in DC_NODES + ["gq", "tail"]:
                lines.append("let o_%s = v(xv.%s)" % (n, n))
                lines.append('echo "p%d_%s = $&o_%s" %s %s_op.txt'
                             % (i, n, n, ">" if (i, n) == (0, DC_NODES[0]) else ">>", tag))
            lines.append("let o_cm = 0.5 * (v(vcop) + v(vcon))")
            lines.append('echo "p%d_cm = $&o_cm" >> %s_op.txt' % (i, tag))
        elif mode == "pre":
            lines.append("tran %g %g %g %g" % (STEP, T_PRE, T_PRE - 1e-9, STEP))
            lines.append("wrdata %s_%d.dat v(vcop) v(vcon) v(xv.tail) v(xv.gq)" % (tag, i))
        else:
            lines.append("tran %g %g %g %g" % (STEP, T_STOP, T_MEAS - 1e-9, STEP))
            lines.append("wrdata %s_%d.dat v(vcop) v(vcon) i(v1)" % (tag, i))
        lines.append("destroy all")
    lines += [".endc"]
    return "\n".join(lines)


def _columns(path):
    with open(path) as f:
        head = [n.lower() for n in f.readline().split()]
        rows = [list(map(float, l.split())) for l in f if l.strip()]
    if not rows or any(len(r) != len(head) for r in rows):
        raise spicerun.SimError("%s: no data or a short row" % path)
    return {n: [r[k] for r in rows] for k, n in enumerate(head)}


def settled_states(points, loads=LOAD_F, tag="vco", bias=False):
    """Each point's start near its oscillating steady state: the slow nodes (DC_NODES) at their
    operating point, the tail mirror's gate gt at the diode's level gq, the tail and the tank's
    common mode (key "cm") at their means over 2-3 ns of a short run started from those levels.
    Two ngspice processes (tag_op, tag_pre). Returns a list of {node: volts}, one a point."""
    c = spicerun.corner()
    vdd = c["vdd"]
    path = spicerun.write_deck(tag + "_op", _deck_body(points, loads, tag, vdd, "op", bias=bias),
                               title="vco bench: %s, operating points" % tag)
    spicerun.run(path)
    with open(os.path.join(c["dir"], tag + "_op.txt")) as f:
        vals = spicerun.values(f.read())
    ics = []
    for i in range(len(points)):
        need = ["p%d_%s" % (i, n) for n in DC_NODES + ["gq", "cm"]]
        missing = [k for k in need if k not in vals]
        if missing:
            raise spicerun.SimError("%s_op: no value for %s" % (tag, ", ".join(missing)))
        ic = {n: vals["p%d_%s" % (i, n)] for n in DC_NODES}
        ic.update(gt=vals["p%d_gq" % i], tail=TAIL_GUESS, cm=vals["p%d_cm" % i] + CM_RISE)
        ics.append(ic)
    path = spicerun.write_deck(tag + "_pre", _deck_body(points, loads, tag + "_pre", vdd, "pre",
                                                        ics, bias),
                               title="vco bench: %s, short runs for the means" % tag)
    spicerun.run(path)
    for i, ic in enumerate(ics):
        col = _columns(os.path.join(c["dir"], "%s_pre_%d.dat" % (tag, i)))
        sel = [k for k, t in enumerate(col["time"]) if t >= T_PRE - 1e-9]
        if len(sel) < 50:
            raise spicerun.SimError("%s_pre_%d: too few points" % (tag, i))
        mean = lambda v: sum(v[k] for k in sel) / len(sel)
        ic["cm"] = 0.5 * (mean(col["v(vcop)"]) + mean(col["v(vcon)"]))
        ic["tail"] = mean(col["v(xv.tail)"])
        ic["gt"] = mean(col["v(xv.gq)"])
    return ics


def _analyse(path, vdd):
    """Frequency (Hz), differential peak swing (V) and supply power (W) from one run's data."""
    with open(path) as f:
        head = f.readline().split()
        rows = [list(map(float, l.split())) for l in f if l.strip()]
    if not rows:
        raise spicerun.SimError("%s: no data" % path)
    col = {n.lower(): k for k, n in enumerate(head)}
    t = [r[0] for r in rows]
    vd = [r[col["v(vcop)"]] - r[col["v(vcon)"]] for r in rows]
    ivdd = [r[col["i(v1)"]] for r in rows]
    sel = [k for k in range(len(t)) if t[k] >= T_MEAS]
    if len(sel) < 100:
        raise spicerun.SimError("%s: too few points after %g s" % (path, T_MEAS))
    cross = []
    for a, b in zip(sel[:-1], sel[1:]):
        if vd[a] < 0 <= vd[b]:
            cross.append(t[a] + (t[b] - t[a]) * (-vd[a]) / (vd[b] - vd[a]))
    if len(cross) < 8:
        raise spicerun.SimError("%s: no oscillation (%d rising crossings)" % (path, len(cross)))
    freq = (len(cross) - 1) / (cross[-1] - cross[0])
    # swing and power over whole cycles between the first and last crossing
    win = [k for k in sel if cross[0] <= t[k] <= cross[-1]]
    swing = 0.5 * (max(vd[k] for k in win) - min(vd[k] for k in win))
    energy = 0.0
    for a, b in zip(win[:-1], win[1:]):
        energy += -0.5 * (ivdd[a] + ivdd[b]) * (t[b] - t[a]) * vdd
    power = energy / (t[win[-1]] - t[win[0]])
    if swing < 0.1:
        raise spicerun.SimError("%s: swing %.3f V, not an oscillation" % (path, swing))
    return freq, swing, power


def measure(bands, vctrls, loads=LOAD_F, tag="vco", bias=False, states=None):
    """Run every (band, vctrl), each started near its oscillating steady state
    (settled_states()), the measured runs in one ngspice process.

    bands: codes 0..15; vctrls: volts; loads: capacitance per side of the tank (F); bias: IB
    from the bias block at the corner instead of an ideal 100 uA; states: a dict that, if
    given, receives each point's start ({node: volts}, settled_states()).
    Returns {(band, vctrl): (freq_hz, swing_v_diff_peak, power_w)}.
    """
    c = spicerun.corner()
    points = [(b, v) for b in bands for v in vctrls]
    ics = settled_states(points, loads, tag, bias)
    path = spicerun.write_deck(tag, _deck_body(points, loads, tag, c["vdd"], "run", ics, bias),
                               title="vco bench: " + tag)
    spicerun.run(path)
    out = {}
    for i, p in enumerate(points):
        out[p] = _analyse(os.path.join(c["dir"], "%s_%d.dat" % (tag, i)), c["vdd"])
        if states is not None:
            states[p] = dict(ics[i])
    return out


def overlap_pct(table, lo=0.4, hi=1.4):
    """Least overlap of adjacent bands inside BAND_LO..BAND_HI, in % of their step.

    For codes k and k+1 (k+1 is the lower band): ranges [f(k,lo), f(k,hi)] and
    [f(k+1,lo), f(k+1,hi)]; overlap = f(k+1,hi) - f(k,lo) (negative for a gap); step = the
    distance between the two bands at the same VCTRL, the larger of the steps at lo and hi.
    A pair counts where its hand-over region, f(k,lo)..f(k+1,hi), touches BAND_LO..BAND_HI.
    """
    worst = None
    for k in range(15):
        a_lo, a_hi = table[(k, lo)][0], table[(k, hi)][0]
        b_lo, b_hi = table[(k + 1, lo)][0], table[(k + 1, hi)][0]
        if max(a_lo, b_hi) < BAND_LO or min(a_lo, b_hi) > BAND_HI:
            continue
        step = max(a_lo - b_lo, a_hi - b_hi)
        ov = 100.0 * (b_hi - a_lo) / step
        worst = ov if worst is None else min(worst, ov)
    if worst is None:
        raise spicerun.SimError("no adjacent bands inside the output range")
    return worst


def main():
    table = measure(range(16), (0.4, 1.4), tag="bands")
    for code in range(16):
        print("f%d_lo_ghz = %.4f" % (code, table[(code, 0.4)][0] / 1e9))
        print("f%d_hi_ghz = %.4f" % (code, table[(code, 1.4)][0] / 1e9))
    f_low = min(v[0] for v in table.values())
    f_high = max(v[0] for v in table.values())
    # the band whose 0.9 V frequency (estimated by the mean of its ends) is nearest 3.2 GHz
    best = min(range(16), key=lambda k: abs(0.5 * (table[(k, 0.4)][0] + table[(k, 1.4)][0]) - F_TARGET))
    kv = measure([best], (0.85, 0.9, 0.95), tag="kvco")
    kvco = (kv[(best, 0.95)][0] - kv[(best, 0.85)][0]) / 0.1
    print("f_low_ghz = %.4f" % (f_low / 1e9))
    print("f_high_ghz = %.4f" % (f_high / 1e9))
    print("overlap_pct = %.1f" % overlap_pct(table))
    print("kvco_band = %d" % best)
    print("f_lock_ghz = %.4f" % (kv[(best, 0.9)][0] / 1e9))
    print("kvco_mhz_v = %.1f" % (kvco / 1e6))
    print("swing_v = %.3f" % kv[(best, 0.9)][1])
    # all that the supply gives, IB_VCO's 100 uA from the ideal source included
    print("power_mw = %.2f" % (kv[(best, 0.9)][2] * 1e3))
    spicerun.print_runs()


if __name__ == "__main__":
    main()
