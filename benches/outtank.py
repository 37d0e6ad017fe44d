# ------------------------------------------------------------------------------------------
# outtank.py -- output buffer on the oscillator's own tank: gate pulses
# ------------------------------------------------------------------------------------------
"""Output buffer on the oscillator's own tank (cells bias, vco, coil, div32, sspd_cp, outbuf).

The band that the logic's search keeps (frequency at VCTRL = VDD/2 nearest 3.2 GHz) runs at the
VCTRL that gives 3.2 GHz (interpolated between 0.4 and 1.4 V), the tank loaded as top/pll.spice
loads it: div32, the detector (REF at 100 MHz), outbuf with 200 fF on each output and 60 fF
routes, IB_VCO and IB_CP from the bias block. GATE is high for 4 ns of
steady running, then opens and closes 20 times each at phases stepping 0.05 of a period.
Every output pulse from 5 ns on is judged: the narrowest in % of the tank's period, runts
(a return to the rail it left without crossing mid-supply), and open windows that miss pulses.
"""
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spicerun  # noqa: E402
import vco  # noqa: E402

F_LOCK = 3.2e9
ROUTE_F = 60e-15             # a side: the tank's routes (top/pll.spice)
OUT_F = 200e-15              # the specification's output load
STEP = 2e-12                 # 156 steps a period; edges read by interpolation
T_PRE = (3e-9, 6e-9)         # the short run: the period under the whole load, over 3-6 ns
T_JUDGE = 5e-9               # the tank has settled from its kick; pulses judged from here
T_STEADY = (5e-9, 9e-9)      # GATE high: steady running
T_EVENTS = 10e-9             # first of the 20 gate windows
N_EVENTS = 20
STRIDE = 6 + 1.0 / N_EVENTS  # periods from one window to the next: the phase steps 0.05
OPEN = 3                     # periods a window is open
LATENCY = 4                  # periods from GATE to the outputs, at most (two flip-flops, the latch, drivers)


def search_band(freq_at_mid, f=F_LOCK):
    """The band the logic's band search keeps at VCTRL = VDD/2: the code (0 the highest, 15 the
    lowest frequency) whose frequency there is nearest f, from {code: freq}."""
    if not freq_at_mid:
        raise spicerun.SimError("no band was run")
    return min(sorted(freq_at_mid), key=lambda b: abs(freq_at_mid[b] - f))


def lock_vctrl(f_lo, f_hi, f=F_LOCK, lo=0.4, hi=1.4):
    """VCTRL giving f, interpolated between the band's frequencies at lo and hi; a band that
    does not hold f inside lo..hi raises (the search would stop with CAL_FAIL)."""
    if f_hi == f_lo or not min(f_lo, f_hi) <= f <= max(f_lo, f_hi):
        raise spicerun.SimError("the band does not hold %.3f GHz in %g-%g V (%.4f-%.4f GHz)"
                                % (f / 1e9, lo, hi, f_lo / 1e9, f_hi / 1e9))
    return round(lo + (hi - lo) * (f - f_lo) / (f_hi - f_lo), 3)


def period(t, vd, t_from):
    """Mean period (s) of the rising zero crossings of vd from t_from on; fewer than 8 raise."""
    cross = []
    for k in range(1, len(t)):
        if t[k - 1] >= t_from and vd[k - 1] < 0 <= vd[k]:
            cross.append(t[k - 1] + (t[k] - t[k - 1]) * (-vd[k - 1]) / (vd[k] - vd[k - 1]))
    if len(cross) < 8:
        raise spicerun.SimError("%d tank crossings after %g s: no oscillation" % (len(cross), t_from))
    return (cross[-1] - cross[0]) / (len(cross) - 1)


def edges(t, v, level):
    """[(time, +1 rising / -1 falling)] of v through level, interpolated."""
    out = []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if (a < 0 <= b) or (a >= 0 > b):
            out.append((t[k - 1] + (t[k] - t[k - 1]) * (-a) / (b - a), 1 if b >= 0 else -1))
    return out


def pulses(t, v, vdd):
    """Widths (s) of the whole pulses between mid-supply crossings, and the runts: segments
    between those crossings (or the record's ends) that cross their rail's 10 % band more
    often than their mid-supply ends account for (a return to the rail without crossing)."""
    mid = edges(t, v, 0.5 * vdd)
    widths = [b[0] - a[0] for a, b in zip(mid[:-1], mid[1:])]
    bounds = [(t[0], 0)] + [(e[0], 1) for e in mid] + [(t[-1], 0)]
    runts = 0
    for (a, ea), (b, eb) in zip(bounds[:-1], bounds[1:]):
        i, j = bisect.bisect_left(t, a), bisect.bisect_right(t, b)
        if j - i < 2:
            continue
        ts, vs = t[i:j], v[i:j]
        rail = 0.9 * vdd if sum(vs) / len(vs) > 0.5 * vdd else 0.1 * vdd
        n = len(edges(ts, vs, rail))
        if n > ea + eb:
            runts += 1
    return widths, runts


def windows(t, gate, vdd):
    """[(open, close)] of GATE's high windows (mid-supply crossings); a window still open at the
    end, or a close with no open, raises."""
    ev = edges(t, gate, 0.5 * vdd)
    if gate[0] > 0.5 * vdd:
        raise spicerun.SimError("GATE high at the start of the judged window")
    if len(ev) % 2 or any(d != (1 if k % 2 == 0 else -1) for k, (_, d) in enumerate(ev)):
        raise spicerun.SimError("GATE's edges do not pair into windows")
    return [(ev[k][0], ev[k + 1][0]) for k in range(0, len(ev), 2)]


def missed(t, v, vdd, wins, tper):
    """Open windows whose output gives fewer rising edges than the window's whole periods less
    one, counted from the open to LATENCY periods after the close."""
    rises = [x for x, d in edges(t, v, 0.5 * vdd) if d > 0]
    bad = 0
    for a, b in wins:
        n = sum(1 for x in rises if a <= x <= b + LATENCY * tper)
        if n < int((b - a) / tper) - 1:
            bad += 1
    return bad


def judge(col, vdd):
    """{'tper', 'min_pct', 'runts', 'missed', 'swing'} of one point's columns from T_JUDGE on;
    a runt or a missed window makes min_pct 0."""
    need = ("time", "v(vcop)", "v(vcon)", "v(gate)", "v(clkoutp)", "v(clkoutn)")
    missing = [n for n in need if n not in col]
    if missing:
        raise spicerun.SimError("no column %s" % ", ".join(missing))
    t = col["time"]
    vd = [p - n for p, n in zip(col["v(vcop)"], col["v(vcon)"])]
    tper = period(t, vd, T_JUDGE)
    wins = windows(t, col["v(gate)"], vdd)
    if len(wins) != N_EVENTS + 1:
        raise spicerun.SimError("%d gate windows, expected %d" % (len(wins), N_EVENTS + 1))
    widths, runts = [], 0
    miss = 0
    for name, sense in (("v(clkoutp)", 1), ("v(clkoutn)", -1)):
        v = col[name] if sense > 0 else [vdd - x for x in col[name]]
        w, r = pulses(t, v, vdd)
        widths += w
        runts += r
        miss += missed(t, v, vdd, wins, tper)
    pct = 100.0 * min(widths) / tper if widths else 0.0
    if runts or miss:
        pct = 0.0
    return {"tper": tper, "min_pct": pct, "runts": runts, "missed": miss,
            "swing": 0.5 * (max(vd) - min(vd))}


def deck_body(points, ics, vdd, tag, mode, tpers=None):
    """One deck over every point. mode "pre": T_PRE from the settled start, the tank written
    to tag_i.dat; "run": the gate sequence on tpers[i], tank, GATE and outputs written."""
    lines = [
        ".param vct=0.9 b3=0 b2=0 b1=0 b0=0 tper=312.5p ic_cm=0.9 ic_tail=0.37 ic_gt=0.76",
        ".param " + " ".join("ic_%s=0" % n for n in vco.DC_NODES),
    ] + vco.core_lines(ROUTE_F) + [
        "* the bias block: IB_VCO and IB_CP; its other current outputs into 0.7 V stand-ins",
        "VPS1 PSEL1 0 0",
        "VPS0 PSEL0 0 0",
        "XB EN PSEL1 PSEL0 IB ibd ibi IBCP ibf VHALF VPRE VDD 0 bias",
        "VIBD ibd 0 0.7",
        "VIBI ibi 0 0.7",
        "VIBF ibf 0 0.7",
        "* the tank's other loads: div32 and the detector, sampling at the doubled reference",
        "XD VCOP VCON CKDIV VDD 0 div32",
        "CCK CKDIV 0 20f",
        "VREF REF 0 pulse(0 {vdd} 1.3n 30p 30p 4.97n 10n)",
        "CREF REF 0 30f",
        "VG1 G1 0 0",
        "VG0 G0 0 {vdd}",
        "XS VCOP VCON REF EN G1 G0 IBCP VCTRL SP SN PULSE VDD 0 sspd_cp",
        "* the output buffer into the specification's load; GATE = VGA + VGB, never high together",
        "XO VCOP VCON GATE CLKOUTP CLKOUTN VDD 0 outbuf",
        "COP CLKOUTP 0 %g" % OUT_F,
        "CON CLKOUTN 0 %g" % OUT_F,
        "VGA ga 0 pwl(0 0 %g 0 %g {vdd} %g {vdd} %g 0)"
        % (T_STEADY[0], T_STEADY[0] + 20e-12, T_STEADY[1], T_STEADY[1] + 20e-12),
        "VGB GATE ga pwl(0 0 %s)" % " ".join(
            "{%g+%g*tper} 0 {%g+%g*tper} {vdd} {%g+%g*tper} {vdd} {%g+%g*tper} 0"
            % (T_EVENTS, k * STRIDE, T_EVENTS + 20e-12, k * STRIDE, T_EVENTS, k * STRIDE + OPEN,
               T_EVENTS + 20e-12, k * STRIDE + OPEN) for k in range(N_EVENTS)),
        "* start-up kick across the tank",
        "IK VCON VCOP pwl(0 0 20p 20m 120p 20m 140p 0)",
        ".ic v(VCOP)={ic_cm} v(VCON)={ic_cm} v(xv.tail)={ic_tail} v(xv.gt)={ic_gt}",
        ".ic " + " ".join("v(xv.%s)={ic_%s}" % (n, n) for n in vco.DC_NODES),
        ".option method=trap itl1=1000",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    ]
    for i, (code, vctrl) in enumerate(points):
        par = ["vct=%g" % vctrl] + ["%s=%g" % (n, vdd if b else 0.0)
                                    for n, b in zip(("b3", "b2", "b1", "b0"), vco._bits(code))]
        par += ["ic_%s=%.6f" % (n, v) for n, v in sorted(ics[i].items())]
        if mode == "run":
            par.append("tper=%.6e" % tpers[i])
        lines += ["alterparam %s" % p for p in par] + ["reset"]
        if mode == "pre":
            lines.append("tran %g %g %g %g" % (STEP, T_PRE[1], T_PRE[0], STEP))
            lines.append("wrdata %s_%d.dat v(vcop) v(vcon)" % (tag, i))
        else:
            t_stop = T_EVENTS + ((N_EVENTS - 1) * STRIDE + OPEN + LATENCY + 2) * tpers[i]
            lines.append("tran %g %g %g %g" % (STEP, t_stop, T_JUDGE, STEP))
            lines.append("wrdata %s_%d.dat v(vcop) v(vcon) v(gate) v(clkoutp) v(clkoutn)"
                         % (tag, i))
        lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def main():
    c = spicerun.corner()
    mid = vco.measure(range(16), (round(c["vdd"] / 2, 3),), tag="search", bias=True)
    band = search_band({b: v[0] for (b, _), v in mid.items()})
    ends = vco.measure([band], (0.4, 1.4), tag="ends", bias=True)
    points = [(band, lock_vctrl(ends[(band, 0.4)][0], ends[(band, 1.4)][0]))]
    ics = vco.settled_states(points, tag="lock", bias=True)
    path = spicerun.write_deck("pre", deck_body(points, ics, c["vdd"], "pre", "pre"),
                               title="outtank bench: the period under the whole load")
    spicerun.run(path)
    tpers = []
    for i in range(len(points)):
        col = vco._columns(os.path.join(c["dir"], "pre_%d.dat" % i))
        vd = [a - b for a, b in zip(col["v(vcop)"], col["v(vcon)"])]
        tpers.append(period(col["time"], vd, T_PRE[0]))
    path = spicerun.write_deck("gate", deck_body(points, ics, c["vdd"], "gate", "run", tpers),
                               title="outtank bench: the gate on the tank")
    spicerun.run(path)
    band, vctrl = points[0]
    r = judge(vco._columns(os.path.join(c["dir"], "gate_0.dat")), c["vdd"])
    print("band = %d" % band)
    print("vctrl_v = %.3f" % vctrl)
    print("f_ghz = %.4f" % (1e-9 / r["tper"]))
    print("swing_v = %.3f" % r["swing"])
    print("runts = %d" % r["runts"])
    print("missed_windows = %d" % r["missed"])
    print("min_pulse_pct = %.2f" % r["min_pct"])
    spicerun.print_runs()
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "outtank")
