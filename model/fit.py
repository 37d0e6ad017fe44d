# ------------------------------------------------------------------------------------------
# fit.py -- the model's block fits, measured on transistors
# ------------------------------------------------------------------------------------------
"""Block measurements of the loop model, each a short transistor run at the current corner
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (benches share no results: every caller runs them).

oscillator(log)  band table at VHALF and the kept band's tuning curve (benches/vco.py measure())
kd(log, osc)     the detector and pump together in the loop (finding R21), see its docstring
doubler_release(log)  the doubler's pairs through a crystal stop's hold and release (dblloss.sp)
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import spicerun  # noqa: E402
import vco  # noqa: E402

F_REF = 100e6
T_REF = 1.0 / F_REF
N_DIV = 32
F_TARGET = N_DIV * F_REF
G_CODES = ((0, 0), (0, 1), (1, 0), (1, 1))      # (G1, G0)


def bits(code):
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]   # B3 B2 B1 B0


# ---- oscillator ------------------------------------------------------------------------------

def oscillator(log, curve_v=(0.4, 0.65, 1.15, 1.4)):
    """Band table at VHALF (all 16 codes) and the tuning curve of the band nearest 3.2 GHz
    there, from benches/vco.py measure() (transistor oscillator and coil with the tank's
    estimated loads, an ideal IB_VCO); the tank's common mode on that band. f(code, v) = ftop / sqrt(1 + rstep code) * (1 + k1 dv + k2 dv^2 + k3 dv^3),
    dv = v - 0.9; the band table's ratio f0/f15 gives rstep."""
    vh = spicerun.corner()["vdd"] / 2
    states = {}
    table = vco.measure(range(16), [vh], tag="oscbands", states=states)
    fband = {k: table[(k, vh)][0] for k in range(16)}
    code = min(fband, key=lambda k: abs(fband[k] - F_TARGET))
    rstep = ((fband[0] / fband[15]) ** 2 - 1.0) / 15.0
    curve = vco.measure([code], list(curve_v), tag="osccurve")
    pts = sorted([(v, curve[(code, v)][0], curve[(code, v)][1]) for v in curve_v] +
                 [(vh, table[(code, vh)][0], table[(code, vh)][1])])
    dv = np.array([p[0] for p in pts]) - 0.9
    fv = np.array([p[1] for p in pts])
    coef = np.polyfit(dv, fv, 3)
    fc = coef[3]
    osc = {"code": code, "fband": fband, "rstep": rstep, "ftop": fc * math.sqrt(1 + rstep * code),
           "k1": coef[2] / fc, "k2": coef[1] / fc, "k3": coef[0] / fc, "fc": fc,
           "amp": float(np.mean([p[2] for p in pts])), "kvco": fc * coef[2] / fc,
           "curve": [(p[0], p[1]) for p in pts]}
    osc["vcm"] = states[(code, vh)]["cm"]
    log("oscillator: band %d, %.4f GHz at 0.9 V, K_vco %.1f MHz/V, swing %.3f V, common mode "
        "%.3f V, rstep %.5f" % (code, fc / 1e9, osc["kvco"] / 1e6, osc["amp"], osc["vcm"], rstep))
    return osc


def osc_freq(osc, v, code=None):
    code = osc["code"] if code is None else code
    dv = v - 0.9
    return (osc["ftop"] / math.sqrt(1 + osc["rstep"] * code)
            * (1 + osc["k1"] * dv + osc["k2"] * dv * dv + osc["k3"] * dv ** 3))


def osc_vctrl(osc, f, code=None):
    """VCTRL (0.2-1.6 V) of the fitted curve at frequency f (bisection)."""
    lo, hi = 0.2, 1.6
    if not (osc_freq(osc, lo, code) <= f <= osc_freq(osc, hi, code)):
        raise spicerun.SimError("band %s does not reach %.4f GHz" % (code, f / 1e9))
    for _ in range(60):
        m = 0.5 * (lo + hi)
        if osc_freq(osc, m, code) < f:
            lo = m
        else:
            hi = m
    return 0.5 * (lo + hi)


# ---- detector and pump in the loop --------------------------------------------------------

KD_STEP = 7.5e-12       # K_d 0.2-0.5 % above 5 ps' at tt (10 ps: 0.7-1.0 %), a third less CPU
KD_T0 = 4e-9            # REF's first rising edge (ideal input; the driver adds its delay)
KD_TURN = 16            # coarse: the oscillator fref/16 above 32 fref, 22.5 degrees a cycle
KD_FINE = 12            # fine: fref/128 above, 2.8 degrees a cycle, G rotating, about the lock
KD_FOURIER = 4          # harmonics of the held voltage and the charge against phase
L_TANK = 1.0e-9         # the coil's differential inductance (blocks/coil.spice)
C_LOADS = 60e-15 + 20e-15   # per side, beside the detector: the route, the divider's and the
                            # output buffer's inputs (the oscillator bench's estimate less the
                            # detector's own ~40 fF, which is simulated here)
G_CM = 20e-3            # S a side: the cross-coupled pair holds the tank's common mode
KD_VCTRL = 0.9          # V: the filter's start (the specification's detector_gain row)


def bias_currents(log, fll=True):
    """IB_CP and IB_FLL of the bias block at the corner, each into its block's input (the pump
    enabled, its pulse low; the dead-zone pump enabled, UP and DN low), from one operating
    point. The K_d and FLL runs feed those inputs with these currents: the bias block is DC
    there, and its devices took a third of their transients' time. With fll False, IB_CP
    alone (IB_FLL into a 0.7 V stand-in, no dzcp needed)."""
    c = spicerun.corner()
    vdd = c["vdd"]
    zcp = """Vup UP 0 0
Vdn DN 0 0
XZ UP DN EN IB_FLL INDZ VC VDD 0 dzcp""" if fll else "Vibf IB_FLL 0 0.7"
    body = f"""
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
xbias EN 0 0 ibv ibd ibi ibcx ibfx VHALF VPRE VDD 0 bias
Vibv ibv 0 0.7
Vibd ibd 0 0.7
Vibi ibi 0 0.7
Vmcp ibcx IB_CP 0
Vmfl ibfx IB_FLL 0
* the pump's inputs held: REF low, so the samplers track, their inputs on SP and SN
Vsp SP 0 0.9
Vsn SN 0 0.9
Vpu PULSE 0 0
Vg1 G1 0 0
Vg0 G0 0 {vdd}
Vvc VC 0 0.9
XP SP SN 0 EN G1 G0 IB_CP VC SP SN PULSE VDD 0 sspd_cp
{zcp}
.control
set num_threads=1
op
let icp = i(vmcp)
let ifl = i(vmfl)
echo "ib_cp = $&icp"
echo "ib_fll = $&ifl"
.endc
"""
    path = spicerun.write_deck("bias", body, title="model fit: bias currents")
    v = spicerun.values(spicerun.run(path))
    if not (v.get("ib_cp", 0) > 0 and (v.get("ib_fll", 0) > 0 or not fll)):
        raise spicerun.SimError("bias: no current into IB_CP%s" % (" or IB_FLL" if fll else ""))
    if not fll:
        log("bias: IB_CP %.3f uA into the pump" % (v["ib_cp"] * 1e6))
        return {"ib_cp": v["ib_cp"]}
    log("bias: IB_CP %.3f uA, IB_FLL %.3f uA into the pump and the dead-zone pump"
        % (v["ib_cp"] * 1e6, v["ib_fll"] * 1e6))
    return {"ib_cp": v["ib_cp"], "ib_fll": v["ib_fll"]}


RELEASE_PAIRS = 4                # pair1_ps .. pair4_ps of the loss bench
RELEASE_BINS = 8                 # bin1_ps .. bin8_ps: 50 ns each from the release
RELEASE_BIN = 50e-9


def release_figures(v):
    """The doubler's release for the model's reference (phaseloop.doubler_crossings) from the
    loss bench's printed figures {name: value}: hold_s (dt_hold_ps), pairs_s, bins_s, bin_s, and
    worst_s (dt_worst_ps, the largest pair within 0.4 us of the release). A missing or
    non-finite figure raises SimError."""
    names = (["dt_hold_ps", "dt_worst_ps"] + ["pair%d_ps" % k for k in range(1, RELEASE_PAIRS + 1)]
             + ["bin%d_ps" % k for k in range(1, RELEASE_BINS + 1)])
    bad = [n for n in names if not (n in v and math.isfinite(v[n]))]
    if bad:
        raise spicerun.SimError("doubler release: no figure %s" % ", ".join(bad))
    return {"hold_s": v["dt_hold_ps"] * 1e-12,
            "pairs_s": [v["pair%d_ps" % k] * 1e-12 for k in range(1, RELEASE_PAIRS + 1)],
            "bins_s": [v["bin%d_ps" % k] * 1e-12 for k in range(1, RELEASE_BINS + 1)],
            "bin_s": RELEASE_BIN, "worst_s": v["dt_worst_ps"] * 1e-12}


def doubler_release(log, stop=1, duty=0.55):
    """The doubler's pairs T1 - T2 after a crystal stop at the corner: benches/dblloss.sp on
    transistors (its periodic start, a 0.2 us stop, the logic's re-base and release), the hold's
    mean pair and the release's trajectory (release_figures). stop and duty as that deck's: a
    positive peak at duty 0.55 by default (the row dcc_loss_release's case)."""
    with open(os.path.join(os.path.dirname(HERE), "benches", "dblloss.sp")) as f:
        lines = f.read().splitlines()[1:]
    body = [ln for ln in lines if not re.match(r"(?i)^\s*\.(include|end)\b", ln)]
    body = [".param stop=%g duty=%g" % (stop, duty)] + body
    path = spicerun.write_deck("dblrel", "\n".join(body), parents=["doubler.spice"],
                               title="model fit: the doubler's release after a crystal stop")
    rel = release_figures(spicerun.values(spicerun.run(path)))
    log("doubler release (stop %g, duty %g): hold %.0f ps, pairs %s ps, 50 ns bins %s ps"
        % (stop, duty, rel["hold_s"] * 1e12, " ".join("%.0f" % (x * 1e12) for x in rel["pairs_s"]),
           " ".join("%.0f" % (x * 1e12) for x in rel["bins_s"])))
    return rel


def _kd_body(osc, vdd, runs, i0, g_pattern, ib_cp):
    """One deck, one transient a run: runs = [(fosc, phd_turns, cycles, name)]. The tank is
    the coil with the rest of its capacitance across it and a sine current drive (a Norton
    source): the oscillator at its swing through the tank's impedance."""
    fosc0 = F_TARGET
    ct = 1.0 / ((2 * math.pi * fosc0) ** 2 * L_TANK) - (C_LOADS + 40e-15 + 20e-15) / 2
    lines = [
        ".param fosc=%.8e phd=0 i0=%.6e" % (fosc0, i0),
        "Vdd VDD 0 %g" % vdd,
        "Ven EN 0 %g" % vdd,
        "* the pump's bias: the bias block's IB_CP at its operating point (bias_currents)",
        "Ibcp VDD IB_CP %.6e" % ib_cp,
        "* tank: coil, the rest of its capacitance, the drive, the pair's hold on the common mode",
        "xcoil VCOP VCON 0 coil",
        "Ct VCOP VCON %.6e" % ct,
        "Id VCON VCOP SIN(0 {i0} {fosc} 0 0 {360*phd})",
        "Bcp VCOP 0 I = %g*(0.5*(v(VCOP) + v(VCON)) - %.5f)" % (G_CM, osc["vcm"]),
        "Bcn VCON 0 I = %g*(0.5*(v(VCOP) + v(VCON)) - %.5f)" % (G_CM, osc["vcm"]),
        "Cw_p VCOP 0 %.4e" % C_LOADS,
        "Cw_n VCON 0 %.4e" % C_LOADS,
        "xsspd_cp VCOP VCON REF EN G1 G0 IB_CP VCP SP SN PULSE VDD 0 sspd_cp",
        "* VCTRL: the loop filter, PRESET low, from KD_VCTRL; Vm reads the pump's current",
        "Vm VCP VCTRL 0",
        "xlpf VCTRL 0 VPRE 0 lpf",
        "Vpre VPRE 0 %g" % KD_VCTRL,
        ".ic v(VCTRL)=%g" % KD_VCTRL,
        "Vg1 G1 0 PWL(%s)" % g_pattern[0],
        "Vg0 G0 0 PWL(%s)" % g_pattern[1],
        "* REF: an ideal pulse through the doubler's output stage (its last inverter's sizes)",
        "Vrin rin 0 PULSE(%g 0 %.4e 40p 40p 4.96n %.4e)" % (vdd, KD_T0 - 30e-12, T_REF),
        "XRp REF rin VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2",
        "XRn REF rin 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1",
        "Cw_ref REF 0 50f",
        ".option method=trap",
        ".control",
        "set num_threads=1",
    ]
    for fosc, phd, cycles, name in runs:
        tend = KD_T0 + (cycles + 1) * T_REF - 1.5e-9
        lines += ["alterparam fosc=%.8e" % fosc, "alterparam phd=%.8f" % phd, "reset",
                  "save v(vcop) v(vcon) v(sp) v(sn) v(ref) v(pulse) i(vm)",
                  "tran %.2e %.4e 0 %.2e" % (KD_STEP, tend, KD_STEP),
                  "set filetype=binary", "write %s.raw" % name, "destroy all"]
    lines += [".endc"]
    return "\n".join(lines)


def _g_pattern(vdd, cycles, rotate):
    """PWL of G1 and G0: 01 throughout, or rotating 00, 01, 10, 11 from REF edge to edge
    (changing 5 ns after each edge, long after the pump's pulse)."""
    if not rotate:
        return "0 0 1 0", "0 %g 1 %g" % (vdd, vdd)
    v = lambda x: vdd if x else 0.0
    g1, g0 = ["0 %g" % v(G_CODES[0][0])], ["0 %g" % v(G_CODES[0][1])]
    for k in range(1, cycles + 2):
        t = KD_T0 + (k - 1) * T_REF + 5e-9
        a1, a0 = G_CODES[k % 4]
        p1, p0 = G_CODES[(k - 1) % 4]
        g1.append("%.4e %g %.4e %g" % (t, v(p1), t + 50e-12, v(a1)))
        g0.append("%.4e %g %.4e %g" % (t, v(p0), t + 50e-12, v(a0)))
    return " ".join(g1), " ".join(g0)


def _cycles(raw, vdd, fosc, phd):
    """Per REF edge k >= 1: the tank's phase theta_k (turns, 0.5 at a falling zero crossing of
    VCOP - VCON), from a line through its falling crossings in the 4 ns before the edge (clear
    of the sampler's kicks); the held SP - SN at mid-PULSE; the pump's charge from 1 ns before
    the edge to 1 ns before the next; the drive's own phase there (fosc t + phd)."""
    t = raw["time"]
    vd = raw["v(vcop)"] - raw["v(vcon)"]
    ref = spicerun.crossings(t, raw["v(ref)"], vdd / 2)
    rf = spicerun.crossings(t, raw["v(ref)"], vdd / 2, rising=False)
    zc = spicerun.crossings(t, vd, 0.0, rising=False)
    pr = spicerun.crossings(t, raw["v(pulse)"], vdd / 2)
    pf = spicerun.crossings(t, raw["v(pulse)"], vdd / 2, rising=False)
    hd = raw["v(sp)"] - raw["v(sn)"]
    i = raw["i(vm)"]
    qcum = np.concatenate([[0.0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
    rows = []
    for k in range(1, len(ref) - 1):
        tk = ref[k]
        sel = zc[(zc > tk - 4e-9) & (zc < tk - 0.05e-9)]
        p0 = pr[(pr > tk) & (pr < tk + 3e-9)]
        p1 = pf[(pf > tk) & (pf < tk + 4e-9)]
        f1 = rf[(rf > tk) & (rf < tk + 6e-9)]
        if len(sel) < 8 or len(p0) != 1 or len(p1) != 1 or len(f1) != 1:
            raise spicerun.SimError("kd run: REF edge %d: %d clean crossings, %d PULSE"
                                    % (k, len(sel), len(p0)))
        per, a0 = np.polyfit(np.arange(len(sel)), sel, 1)
        m = (t > tk - 4e-9) & (t < tk - 0.05e-9)
        rows.append(((0.5 + (tk - a0) / per) % 1.0,
                     float(np.interp(0.5 * (p0[0] + p1[0]), t, hd)),
                     float(np.interp(ref[k + 1] - 1e-9, t, qcum) - np.interp(tk - 1e-9, t, qcum)),
                     (fosc * tk + phd) % 1.0,
                     0.5 * float(np.max(vd[m]) - np.min(vd[m])),
                     tk, 0.5 * (p0[0] + p1[0]) - tk, p1[0] - p0[0],
                     float(np.interp(f1[0] - 50e-12, t, hd))))
    return rows


def kd(log, osc, swing=None, bias=None):
    """K_d of the detector and pump together, as the loop sees them (finding R21): the cell
    samples a tank driven at the oscillator's swing through the tank's own impedance, so the
    sampler's kick lands on the tank's capacitance as in the loop.

    Returns a dict: kd (A per radian of oscillator lag, by G code 0..3, from the fine run's
    slope of q against theta at the lock point), balance_v (SP - SN just before REF's fall,
    where the lock detector takes it, at the phase where the charge at G = 01 is zero: the
    pump's balance point; balance_mid_v the same at mid-PULSE), kpd_v_per_rad (-dh/dtheta
    there), theta_lock (turns), hc and qc (Fourier series of h and of q at G = 01 over a turn,
    from the coarse run), pump
    (q_G(h) = a + qm tanh(g h / qm) by G, from the coarse run's q_01(h) scaled by each code's
    fine K_d), t_ps and t_pw (PULSE's start after REF and width), swing.
    """
    # The detector (with its dummy sampler) and the pump (IB_CP the bias block's) sample the tank
    # at osc["amp"] (the oscillator bench's differential peak on the kept band) unless swing is
    # given: the coil, the rest of the tank's capacitance, the route and the divider's and
    # output buffer's inputs, the common mode held at osc["vcm"] by the cross-coupled pair's
    # conductance, and a Norton sine drive at 32 fref plus an offset, so its phase at REF's
    # edges steps by a set amount. REF: an ideal pulse through the doubler's output stage;
    # VCTRL: the lpf (PRESET low) from KD_VCTRL, the pump's current read through Vm.
    # Runs: calibration (3 cycles: the drive for the swing); coarse turn (fref/16 offset,
    # G = 01, 16 cycles); fine (fref/128 offset, 12 cycles centred on the coarse lock point, G
    # rotating 00, 01, 10, 11 from cycle to cycle). Theta (turns) of VCOP - VCON at REF's rising
    # edge, 0.5 at a falling zero crossing, from its falling crossings in the 4 ns before the
    # edge (clear of the sampler's kicks); h = SP - SN at mid-PULSE; q = the pump's charge into
    # VCTRL from 1 ns before the edge to 1 ns before the next.
    c = spicerun.corner()
    vdd = c["vdd"]
    swing = osc["amp"] if swing is None else swing
    ib_cp = (bias or bias_currents(log))["ib_cp"]
    rp = 2 * math.pi * F_TARGET * L_TANK * 10.0       # the coil's R_p (Q = 10)
    i0 = swing / rp
    # 1. calibration: the drive for the swing, with every load
    path = spicerun.write_deck("kdcal", _kd_body(osc, vdd, [(F_TARGET + F_REF / 16, 0.0, 3, "kdcal")],
                                                 i0, _g_pattern(vdd, 3, False), ib_cp),
                               title="model fit: K_d, drive calibration")
    spicerun.run(path)
    rows = _cycles(spicerun.read_raw(os.path.join(c["dir"], "kdcal.raw")), vdd, F_TARGET, 0.0)
    sw0 = float(np.mean([r[4] for r in rows]))
    i0 *= swing / sw0
    # 2. coarse turn at G = 01
    fc = F_TARGET + F_REF / KD_TURN
    path = spicerun.write_deck("kdturn", _kd_body(osc, vdd, [(fc, 0.0, KD_TURN + 1, "kdturn")],
                                                  i0, _g_pattern(vdd, KD_TURN + 1, False), ib_cp),
                               title="model fit: K_d, coarse turn")
    spicerun.run(path)
    turn = _cycles(spicerun.read_raw(os.path.join(c["dir"], "kdturn.raw")), vdd, fc, 0.0)
    th = np.array([r[0] for r in turn])
    h = np.array([r[1] for r in turn])
    q = np.array([r[2] for r in turn])
    lag = float(np.angle(np.mean(np.exp(2j * math.pi * (np.array([r[3] for r in turn]) - th))))
                / (2 * math.pi))
    hc = _fourier(th, h, KD_FOURIER)
    qc = _fourier(th, q, KD_FOURIER)
    # the coarse lock point: the charge's one falling zero over the turn, between samples
    o = np.argsort(th)
    ts, qs = th[o], q[o]
    zs = [(ts[i], qs[i], ts[(i + 1) % len(ts)] + (1.0 if i + 1 == len(ts) else 0.0), qs[(i + 1) % len(ts)])
          for i in range(len(ts)) if qs[i] > 0 >= qs[(i + 1) % len(ts)]]
    if len(zs) != 1:
        raise spicerun.SimError("kd: the pump's charge falls through zero %d times over a turn"
                                % len(zs))
    ta, qa, tb, qb = zs[0]
    tl0 = float((ta + (tb - ta) * qa / (qa - qb)) % 1.0)
    # 3. fine, centred on the coarse lock point: cycle 6 of 1..12 there
    ff = F_TARGET + F_REF / 128
    t_mid = 0.5 * (turn[5][5] + turn[6][5])      # between REF edges 6 and 7 (same source)
    phd = (tl0 + lag - ff * t_mid) % 1.0
    path = spicerun.write_deck("kdfine", _kd_body(osc, vdd, [(ff, phd, KD_FINE + 1, "kdfine")],
                                                  i0, _g_pattern(vdd, KD_FINE + 1, True), ib_cp),
                               title="model fit: K_d, fine about the lock point")
    spicerun.run(path)
    fine = _cycles(spicerun.read_raw(os.path.join(c["dir"], "kdfine.raw")), vdd, ff, phd)
    out = {"kd": {}, "hc": hc, "qc": qc, "swing": float(np.mean([r[4] for r in turn])),
           "t_ps": float(np.mean([r[6] for r in turn])), "t_pw": float(np.mean([r[7] for r in turn])),
           "lag": lag, "i0": i0}
    # fine: theta unwrapped about the coarse lock point
    fth = np.array([((r[0] - tl0 + 0.5) % 1.0) - 0.5 + tl0 for r in fine])
    fh = np.array([r[1] for r in fine])
    fq = np.array([r[2] for r in fine])
    fg = np.array([(k + 1) % 4 for k in range(len(fine))])
    slope = {}
    for g in range(4):
        m = fg == g
        if np.count_nonzero(m) < 2:
            raise spicerun.SimError("kd: fine run has %d cycles at G code %d" % (np.count_nonzero(m), g))
        sq, q0 = np.polyfit(fth[m], fq[m], 1)
        slope[g] = (sq, q0)
        out["kd"][g] = -sq / (2 * math.pi) / T_REF
    sq, q0 = slope[1]
    tl = -q0 / sq
    sh, h0 = np.polyfit(fth, fh, 1)
    shf, h0f = np.polyfit(fth, np.array([r[8] for r in fine]), 1)
    out["theta_lock"] = tl % 1.0
    out["balance_v"] = float(h0f + shf * tl)           # as the lock detector reads it
    out["balance_mid_v"] = float(h0 + sh * tl)
    out["kpd_v_per_rad"] = float(-sh / (2 * math.pi))
    # the held voltage against phase, as the model's table: the fine cycles about the lock
    # point and the turn's cycles outside their span (two runs' samples interleaved there
    # would give the table's segments the two runs' small differences as slopes)
    lo, hi = float(np.min(fth)) - 0.004, float(np.max(fth)) + 0.004
    coarse = [(a % 1.0, b) for a, b in zip(th, h) if not (lo <= a <= hi or lo <= a + 1 <= hi
                                                          or lo <= a - 1 <= hi)]
    pts = sorted(coarse + list(zip(fth % 1.0, fh)))
    out["htab"] = _periodic_table(pts)
    # the pump: q_G(h) = a + qm tanh(g h / qm); its shape (qm / g) from the turn at G = 01,
    # its slope at each code's zero set by that code's fine K_d through the table's slope,
    # its offset by that zero
    from scipy.optimize import curve_fit
    p, _ = curve_fit(pump_curve, h, q, p0=[0.0, 2e-14, 3e-14], maxfev=20000)
    shape = float(p[1] / p[2])                 # qm / g (V)
    out["pump"] = {}
    for g in range(4):
        sq, q0 = slope[g]
        tz = -q0 / sq
        hz = table_eval(out["htab"], tz)
        dh = table_eval(out["htab"], tz, deriv=True)        # V per turn
        gg = sq / dh / (1.0 / math.cosh(hz / shape) ** 2)   # dq/dh at hz
        out["pump"][g] = (float(-gg * shape * math.tanh(hz / shape)), float(gg * shape), float(gg))
        out["balance_by_g"] = out.get("balance_by_g", {})
        out["balance_by_g"][g] = float(hz)
    out["turn"] = turn
    out["fine"] = fine
    log("kd: swing %.3f V (drive %.3f mA), PULSE %.2f ns after REF, %.2f ns wide"
        % (out["swing"], i0 * 1e3, out["t_ps"] * 1e9, out["t_pw"] * 1e9))
    log("kd: K_d %s uA/rad for G = 00, 01, 10, 11; held SP - SN %.3f V/rad at the lock point "
        "(theta %.4f turn), balance point %.4f V"
        % (", ".join("%.3f" % (out["kd"][g] * 1e6) for g in range(4)), out["kpd_v_per_rad"],
           out["theta_lock"], out["balance_v"]))
    log("kd: turn (theta, h mV, q fC): %s" % ", ".join("(%.3f %.0f %.1f)" % (a, b * 1e3, c * 1e15)
                                                       for a, b, c in zip(th, h, q)))
    return out


def _fourier(theta, y, n):
    cols = [np.ones_like(theta)]
    for h in range(1, n + 1):
        cols += [np.cos(2 * math.pi * h * theta), np.sin(2 * math.pi * h * theta)]
    a = np.array(cols).T
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    return c


def fourier_eval(c, theta, deriv=False):
    """Fourier series c (as _fourier) at theta (turns); with deriv, d/dtheta per turn."""
    n = (len(c) - 1) // 2
    th = np.asarray(theta, dtype=float)
    y = np.zeros_like(th) if deriv else c[0] + np.zeros_like(th)
    for h in range(1, n + 1):
        w = 2 * math.pi * h
        if deriv:
            y = y - c[2 * h - 1] * w * np.sin(w * th) + c[2 * h] * w * np.cos(w * th)
        else:
            y = y + c[2 * h - 1] * np.cos(w * th) + c[2 * h] * np.sin(w * th)
    return y


def pump_curve(v, a, qm, g):
    """Charge per cycle of the pump against the held voltage: offset a, small-signal slope g
    (C/V), saturating at a +- qm."""
    return a + qm * np.tanh(g * v / qm)


# ---- filter, preset, VPRE and leakage on VCTRL -----------------------------------------

def filt(log, v_lock):
    """The filter's R, C1, C2 (AC of the lpf cell: admittance at 1 kHz and 100 MHz, PRESET
    low), its preset switches' resistance (DC, PRESET high, 10 mV across), VHALF and VPRE for
    each PSEL from the bias block, and the leakage into VCTRL at v_lock with every block that
    touches it held as in a loss (pump and dead-zone pump off, PRESET low, the oscillator's
    varactors on VCTRL): one ngspice process. Returns a dict (r, c1, c2, ron, vhalf, dvpre_lo,
    dvpre_hi; leak: i_a, the current into VCTRL, positive raising it)."""
    c = spicerun.corner()
    vdd = c["vdd"]
    body = f"""
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vs1 PSEL1 0 0
Vs0 PSEL0 0 0
xbias EN PSEL1 PSEL0 ibv ibd ibi IB_CP IB_FLL VHALF VPRE VDD 0 bias
Vibv ibv 0 0.7
Vibd ibd 0 0.7
Vibi ibi 0 0.7
* the filter alone: AC and the preset switches
Va fa 0 DC 0.9 AC 1
Vpa PRA 0 0
XLa fa PRA pa 0 lpf
Vpb pa 0 0.9
* VCTRL in a loss: pump and dead-zone pump off, preset low, the oscillator's varactors
Vl VL 0 {v_lock:.5f}
Voff OFF 0 0
XP SP SN 0 OFF 0 0 IB_CP VL SP SN PULSE VDD 0 sspd_cp
Vsp SP 0 0.9
Vsn SN 0 0.9
Vpu PULSE 0 0
XZ 0 0 OFF IB_FLL INDZ VL VDD 0 dzcp
XLb VL OFF VPRE 0 lpf
XV VCOP VCON VL 0 0 0 0 ibv EN VDD 0 vco
xcoil VCOP VCON 0 coil
.control
set num_threads=1
op
let vh = v(vhalf)
let lk = -i(vl)
echo "vhalf = $&vh"
echo "leak_a = $&lk"
alter vs0 dc = {vdd}
op
let v01 = v(vpre)
echo "vpre01 = $&v01"
alter vs0 dc = 0
alter vs1 dc = {vdd}
op
let v10 = v(vpre)
echo "vpre10 = $&v10"
alter vpa dc = {vdd}
alter vpb dc = 0.91
op
let ion = -i(vpb)
echo "ion = $&ion"
alter vpa dc = 0
alter vpb dc = 0.9
ac lin 1 1e3 1e3
let y1r = real(-i(va))
let y1i = imag(-i(va))
echo "y1r = $&y1r"
echo "y1i = $&y1i"
ac lin 1 1e8 1e8
let y2r = real(-i(va))
let y2i = imag(-i(va))
echo "y2r = $&y2r"
echo "y2i = $&y2i"
.endc
"""
    path = spicerun.write_deck("filt", body, title="model fit: filter, preset, VPRE, leakage")
    v = spicerun.values(spicerun.run(path))
    need = ["vhalf", "leak_a", "vpre01", "vpre10", "ion", "y1r", "y1i", "y2r", "y2i"]
    miss = [k for k in need if k not in v]
    if miss:
        raise spicerun.SimError("filt: no value for %s" % ", ".join(miss))
    w1, w2 = 2 * math.pi * 1e3, 2 * math.pi * 1e8
    r, c1, c2 = rc_from_admittance(complex(v["y1r"], v["y1i"]), complex(v["y2r"], v["y2i"]), w1, w2)
    out = {"r": r, "c1": c1, "c2": c2, "ron": 0.01 / v["ion"] if v["ion"] > 0 else 1e3,
           "vhalf": v["vhalf"], "dvpre_lo": v["vhalf"] - v["vpre01"],
           "dvpre_hi": v["vpre10"] - v["vhalf"], "leak": {"i_a": v["leak_a"], "v": v_lock}}
    log("filter: R %.3f kohm, C1 %.2f pF, C2 %.3f pF, preset %.0f ohm; VHALF %.4f V, VPRE "
        "-%.4f/+%.4f V; leakage into VCTRL at %.3f V: %.4f nA"
        % (r / 1e3, c1 * 1e12, c2 * 1e12, out["ron"], out["vhalf"], out["dvpre_lo"],
           out["dvpre_hi"], v_lock, v["leak_a"] * 1e9))
    return out


# ---- FLL: PFD and dead-zone pump ---------------------------------------------------------

FLL_STEP = 50e-12       # REF-to-CKDIV offset step a cycle
FLL_SPAN = 1.25e-9      # offsets -FLL_SPAN .. +FLL_SPAN (the dead zone and INDZ lie within 1 ns)
FLL_SKIP = 0.3e-9       # offsets within this of zero are left out but zero itself (the dead
                        # zone, the fll bench: 420-740 ps over the corners): 41 cycles, not 51
FLL_TRST = 150e-12      # the behavioural PFD's reset delay (model/blocks_bhv.spice)


def fll(log, bias=None):
    """Dead zone, pump current and INDZ threshold of the PFD and dead-zone pump at the corner
    (IB_FLL the bias block's, from bias_currents() or the given `bias`; VCTRL an ideal 0.9 V):
    CKDIV's rising edge walks from -FLL_SPAN to -FLL_SKIP about REF's, one step a cycle, then
    is on it for a cycle, then walks from +FLL_SKIP to +FLL_SPAN (the first step beyond the
    skipped span on each side must show no charge and INDZ high, else the run fails). Per cycle:
    the charge into VCTRL and INDZ 7 ns after REF's edge. t_dz is the offset where the charge
    first reaches 2 fC on either side of zero (the mean of the two sides); i_dz the slope of
    charge against offset beyond t_dz + 0.2 ns; the INDZ threshold the offset where INDZ first
    reads low (mean of the two sides). Returns tdz, idz, tind for the behavioural PFD and
    dead-zone pump (whose pulses are the offset plus its reset delay trst), and the raw sides."""
    c = spicerun.corner()
    vdd = c["vdd"]
    ib_fll = (bias or bias_currents(log))["ib_fll"]
    m_side = int(round((FLL_SPAN - FLL_SKIP) / FLL_STEP)) + 1
    offs = ([-FLL_SPAN + k * FLL_STEP for k in range(m_side)] + [0.0]
            + [FLL_SKIP + k * FLL_STEP for k in range(m_side)])
    n = len(offs)
    t_ref0 = 2e-9
    tend = t_ref0 + n * T_REF
    ck = ["0 0"]
    for k, o in enumerate(offs):
        e = t_ref0 + k * T_REF + o
        ck.append("%.5e 0 %.5e %g %.5e %g %.5e 0" % (e, e + 50e-12, vdd, e + 5.05e-9, vdd,
                                                      e + 5.1e-9))
    ck = " ".join(ck)
    body = f"""
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
* the bias block's IB_FLL at its operating point (bias_currents)
Ibfl VDD IB_FLL {ib_fll:.6e}
Vref REF 0 PULSE(0 {vdd} {t_ref0:.4e} 50p 50p 2.45n 10n)
Vck CKDIV 0 PWL({ck})
Vct VCTRL 0 0.9
Xp REF CKDIV UP DN VDD 0 pfd
Xz UP DN EN IB_FLL INDZ VCTRL VDD 0 dzcp
.option method=trap
.control
set num_threads=1
save v(indz) i(vct)
tran 10p {tend:.4e} 0 50p
set filetype=binary
write fll.raw
.endc
"""
    path = spicerun.write_deck("fll", body, title="model fit: PFD and dead-zone pump")
    spicerun.run(path)
    raw = spicerun.read_raw(os.path.join(c["dir"], "fll.raw"))
    t = raw["time"]
    qc = np.concatenate([[0.0], np.cumsum(-0.5 * (raw["i(vct)"][1:] + raw["i(vct)"][:-1]) * np.diff(t))])
    off, q, z = [], [], []
    for k in range(n):
        r = t_ref0 + k * T_REF
        off.append(offs[k])
        q.append(float(np.interp(r + 8e-9, t, qc) - np.interp(r - 2e-9, t, qc)))
        z.append(float(np.interp(r + 7e-9, t, raw["v(indz)"])) > vdd / 2)
    off, q, z = np.array(off), np.array(q), np.array(z)
    i0 = int(np.argmin(np.abs(off)))
    if not z[i0]:
        raise spicerun.SimError("fll: INDZ low at zero offset")
    side = {}
    for sgn in (1, -1):
        ks = range(i0, n) if sgn > 0 else range(i0, -1, -1)
        k1 = i0 + sgn
        if abs(q[k1]) >= 2e-15 or not z[k1]:
            raise spicerun.SimError("fll: charge or INDZ low at %.2f ns, the first offset beyond "
                                    "the skipped span" % (off[k1] * 1e9))
        tdz = tind = None
        for k in ks:
            if tdz is None and abs(q[k]) >= 2e-15:
                tdz = abs(off[k])
            if tind is None and not z[k]:
                tind = abs(off[k])
        m = (sgn * off > (tdz or 0) + 0.2e-9)
        if tdz is None or tind is None or np.count_nonzero(m) < 3:
            raise spicerun.SimError("fll: no dead zone or INDZ threshold on the %s side"
                                    % ("CKDIV-late" if sgn > 0 else "CKDIV-early"))
        side[sgn] = (tdz, abs(np.polyfit(off[m], q[m], 1)[0]), tind)
    tdz = 0.5 * (side[1][0] + side[-1][0])
    idz = 0.5 * (side[1][1] + side[-1][1])
    tind = 0.5 * (side[1][2] + side[-1][2])
    out = {"tdz": tdz + FLL_TRST, "idz": idz, "tind": tind + FLL_TRST, "trst": FLL_TRST,
           "sides": side}
    log("fll: dead zone %.0f/%.0f ps, I_dz %.0f/%.0f uA, INDZ threshold %.0f/%.0f ps "
        "(CKDIV late/early)" % (side[1][0] * 1e12, side[-1][0] * 1e12, side[1][1] * 1e6,
                                side[-1][1] * 1e6, side[1][2] * 1e12, side[-1][2] * 1e12))
    return out


# ---- lock detector window ----------------------------------------------------------------

LD_STEP = 0.025         # V of SP - SN a cycle
LD_SPAN = 0.45          # SP - SN from -LD_SPAN to +LD_SPAN


def lockdet(log):
    """The lock detector's window at the corner: SP - SN steps by LD_STEP each REF cycle from
    -LD_SPAN to +LD_SPAN about a 0.9 V common mode (changing while REF is low, as the sampler
    tracks), REF an ideal 100 MHz pulse; PHOK read 8 ns after each rising edge. Returns the
    window's centre (balance_v, where the lock detector puts the pump's balance point) and
    half-width vw, from its first and last high readings, each a half step out."""
    c = spicerun.corner()
    vdd = c["vdd"]
    n = int(round(2 * LD_SPAN / LD_STEP)) + 1
    t0 = 4e-9
    pp, pn = ["0 %.4f" % (0.9 - LD_SPAN / 2)], ["0 %.4f" % (0.9 + LD_SPAN / 2)]
    for k in range(1, n):
        tc = t0 + (k - 1) * T_REF + 5e-9
        d = -LD_SPAN + k * LD_STEP
        dp = -LD_SPAN + (k - 1) * LD_STEP
        pp.append("%.4e %.4f %.4e %.4f" % (tc, 0.9 + dp / 2, tc + 0.2e-9, 0.9 + d / 2))
        pn.append("%.4e %.4f %.4e %.4f" % (tc, 0.9 - dp / 2, tc + 0.2e-9, 0.9 - d / 2))
    tend = t0 + n * T_REF
    body = f"""
Vdd VDD 0 {vdd}
Vref REF 0 PULSE(0 {vdd} {t0:.4e} 50p 50p 2.45n 10n)
Vsp SP 0 PWL({' '.join(pp)})
Vsn SN 0 PWL({' '.join(pn)})
Xld SP SN REF PHOK VDD 0 lockdet
Cl PHOK 0 5f
.option method=trap
.control
set num_threads=1
save v(phok)
tran 10p {tend:.4e} 0 50p
set filetype=binary
write ld.raw
.endc
"""
    path = spicerun.write_deck("ld", body, title="model fit: lock detector window")
    spicerun.run(path)
    raw = spicerun.read_raw(os.path.join(c["dir"], "ld.raw"))
    ok = [float(np.interp(t0 + k * T_REF + 8e-9, raw["time"], raw["v(phok)"])) > vdd / 2
          for k in range(n)]
    hi = [k for k in range(n) if ok[k]]
    if not hi or hi[0] == 0 or hi[-1] == n - 1 or len(hi) != hi[-1] - hi[0] + 1:
        raise spicerun.SimError("lockdet: PHOK is not high over one window inside +-%.2f V (%s)"
                                % (LD_SPAN, "".join("1" if x else "0" for x in ok)))
    lo_v = -LD_SPAN + (hi[0] - 0.5) * LD_STEP
    hi_v = -LD_SPAN + (hi[-1] + 0.5) * LD_STEP
    out = {"balance_v": 0.5 * (lo_v + hi_v), "vw": 0.5 * (hi_v - lo_v)}
    log("lockdet: PHOK high for SP - SN in %.3f .. %.3f V" % (lo_v, hi_v))
    return out


def theta_zero(k, g=1):
    """The oscillator's phase at REF's edge (turns) where the pump's charge at code g is zero,
    on the falling slope nearest the measured lock point: the model's lock point."""
    from scipy.optimize import brentq
    f = lambda x: float(pump_curve(table_eval(k["htab"], x), *k["pump"][g]))
    t0 = k["theta_lock"]
    for w in (0.02, 0.05, 0.1):
        a, b = t0 - w, t0 + w
        if f(a) > 0 > f(b):
            return brentq(f, a, b) % 1.0
    raise spicerun.SimError("theta_zero: no falling zero of the pump's charge near the lock point")


def _periodic_table(pts):
    """(theta, y) samples over a turn (theta in [0, 1)) as a sorted table from 0 to 1, the ends
    interpolated across the wrap, so that linear interpolation is periodic."""
    pts = sorted(pts)
    a, b = pts[-1], pts[0]
    span = b[0] + 1.0 - a[0]
    y0 = a[1] + (b[1] - a[1]) * (1.0 - a[0]) / span
    out = [(0.0, y0)] + [p for p in pts if 0.0 < p[0] < 1.0] + [(1.0, y0)]
    return [(float(x), float(y)) for x, y in out]


def table_eval(tab, theta, deriv=False):
    """Linear interpolation of a periodic table at theta (turns); with deriv, the slope of
    the segment there (per turn)."""
    x = np.array([p[0] for p in tab])
    y = np.array([p[1] for p in tab])
    th = float(theta) % 1.0
    if not deriv:
        return float(np.interp(th, x, y))
    i = min(max(int(np.searchsorted(x, th, side="right")) - 1, 0), len(x) - 2)
    return float((y[i + 1] - y[i]) / (x[i + 1] - x[i]))


def trim_code(fits):
    """G as the logic sets it (rtl/pll_ctrl.sv, the trim): K_vco counted from the kept band's
    frequencies at VPRE = VHALF - 0.15 V and + 0.15 V (as the bias block sets them); G = 00
    from 87.5 MHz/V, 01 from 70.8, 10 from 58.3, 11 below."""
    lp, osc = fits["lpf"], fits["osc"]
    vh = lp["vhalf"]
    kv = ((osc_freq(osc, vh + lp["dvpre_hi"]) - osc_freq(osc, vh - lp["dvpre_lo"]))
          / (lp["dvpre_hi"] + lp["dvpre_lo"]))
    return 0 if kv >= 87.5e6 else 1 if kv >= 70.8e6 else 2 if kv >= 58.3e6 else 3


def rc_from_admittance(y1, y2, w1, w2):
    """R, C1, C2 of Y = j w C2 + 1 / (R + 1 / (j w C1)) from Y at a low w1 (where R is
    negligible beside 1 / (w1 C1)) and a high w2 (where 1 / (w2 C1) is small beside R):
    Re Y2 = R / (R^2 + X^2), Im Y2 = w2 C2 + X / (R^2 + X^2), X = 1 / (w2 C1), by iteration."""
    ctot = y1.imag / w1
    yr, yi = y2.real, y2.imag
    if not (ctot > 0 and yr > 0 and yi > 0):
        raise spicerun.SimError("filt: the filter's admittance is not a series RC beside a C")
    c1 = 0.95 * ctot
    for _ in range(30):
        x = 1.0 / (w2 * c1)
        r = (1 + math.sqrt(max(0.0, 1 - 4 * yr * yr * x * x))) / (2 * yr)
        c2 = (yi - x / (r * r + x * x)) / w2
        c1 = ctot - c2
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise spicerun.SimError("filt: no R, C1, C2 fit the filter's admittance")
    return r, c1, c2
