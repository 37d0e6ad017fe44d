"""Oscillator bench (cells vco and coil): the band table at VCTRL 0.4 V and 1.4 V, K_vco, swing, power.

Every band (code 0, the highest, to 15, the lowest) is run at VCTRL 0.4 V and 1.4 V, the pump's
output range, in one ngspice process: each point is a transient started by a short current kick
across the tank, and frequency and swing are read from its last cycles. A second process runs
the band nearest 3.2 GHz at VCTRL 0.85, 0.9 and 0.95 V for K_vco (central difference at 0.9 V)
and the swing and supply power there.

Loads per side of the tank: the 60 fF route that top/pll.spice adds, plus an estimate of 60 fF
for the detector with its dummy sampler, the divider's input and the output buffer's input.

Reading 5-10 ns after the kick leaves the varactor gates' and bias taps' DC still settling:
frequencies read ~2 MHz (0.06 %) below the value at 40 ns (tt, band 7, 0.9 V), about 6 % of a
band step, nearly the same for every band. The step is 5 ps (54 a cycle at the highest band,
3.70 GHz at ff_cold), the most the project's decks use: the varactors are kit BSIM4
transistors, which run clean there at every corner (failure note "vco: the kit varactor
replaced by kit transistors for a 5 ps step"; the kit varactor diverged above 2 ps).
Trapezoidal integration at 5 ps reads frequencies 0.06-0.09 % low (1.7-3.0 MHz at tt against a
2 ps run), the same for neighbouring bands, so overlap_pct and K_vco do not move; the 2 ps run
chose band 7 for K_vco (73.3 MHz/V) where the 5 ps one chose band 6 (76.3 MHz/V): both sit
within 20 MHz of 3.2 GHz.

Figures (name = number): f_low_ghz, f_high_ghz, overlap_pct, kvco_mhz_v, f0_lo_ghz .. f15_hi_ghz
(f<code>_lo_ghz at 0.4 V, f<code>_hi_ghz at 1.4 V), kvco_band (the band K_vco is read on) and
f_lock_ghz (its frequency at 0.9 V), swing_v (differential peak there), power_mw (all that the
supply gives, IB_VCO's 100 uA from the bench's ideal source included).

Other benches (loop, settle) import measure() to fit a behavioural oscillator to the corner.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402

LOAD_F = 60e-15 + 60e-15     # per side: route (top/pll.spice) + estimated sspd/div32/outbuf inputs
IB_VCO = 100e-6              # nominal IB_VCO from the bias block
F_TARGET = 3.2e9
BAND_LO, BAND_HI = 3.12e9, 3.28e9   # the specification's output range
T_STOP = 10e-9               # kick at 10-110 ps; amplitude settles in ~4 ns
T_MEAS = 5e-9                # frequency and swing from here to T_STOP (about 16 cycles)
STEP = 5e-12                 # 54-74 steps a cycle over 2.72-3.70 GHz; clean at all five corners


def _bits(code):
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]   # B3 B2 B1 B0


def _deck_body(points, load, tag, vdd):
    """One deck: each point (code, vctrl) is a transient written to tag_i.dat."""
    lines = [
        "V1 VDD 0 {vdd}",
        "IBV VDD IB %g" % IB_VCO,
        "VEN EN 0 {vdd}",
        "VCT VCTRL 0 0.9",
        "VB3 B3 0 0",
        "VB2 B2 0 0",
        "VB1 B1 0 0",
        "VB0 B0 0 0",
        "XV VCOP VCON VCTRL B3 B2 B1 B0 IB EN VDD 0 vco",
        "XL VCOP VCON 0 coil",
        "CLP VCOP 0 %g" % load,
        "CLN VCON 0 %g" % load,
        "* start-up kick: 3 mA across the tank for 100 ps",
        "IK VCON VCOP pwl(0 0 10p 3m 100p 3m 110p 0)",
        ".option method=trap itl1=1000",   # each op starts from the last transient's state
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for i, (code, vctrl) in enumerate(points):
        for name, b in zip(("VB3", "VB2", "VB1", "VB0"), _bits(code)):
            lines.append("alter %s dc = %s" % (name, "%g" % vdd if b else "0"))
        lines.append("alter VCT dc = %g" % vctrl)
        lines.append("tran %g %g %g %g" % (STEP, T_STOP, T_MEAS - 1e-9, STEP))
        lines.append("wrdata %s_%d.dat v(vcop) v(vcon) i(v1)" % (tag, i))
        lines.append("destroy all")
    lines += [".endc"]
    return "\n".join(lines)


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


def measure(bands, vctrls, loads=LOAD_F, tag="vco"):
    """Run every (band, vctrl) in one ngspice process.

    bands: codes 0..15; vctrls: volts; loads: capacitance per side of the tank (F).
    Returns {(band, vctrl): (freq_hz, swing_v_diff_peak, power_w)}.
    """
    c = spicerun.corner()
    points = [(b, v) for b in bands for v in vctrls]
    path = spicerun.write_deck(tag, _deck_body(points, loads, tag, c["vdd"]), title="vco bench: " + tag)
    spicerun.run(path)
    out = {}
    for i, p in enumerate(points):
        out[p] = _analyse(os.path.join(c["dir"], "%s_%d.dat" % (tag, i)), c["vdd"])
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
    print("power_mw = %.2f" % (kv[(best, 0.9)][2] * 1e3))


if __name__ == "__main__":
    main()
