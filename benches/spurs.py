# ------------------------------------------------------------------------------------------
# spurs.py -- the 50 and 100 MHz reference spurs
# ------------------------------------------------------------------------------------------
"""Reference spurs of the locked output, in dBc of the carrier (narrowband phase modulation:
a tone of peak phase beta puts beta / 2 into each sideband).

50 MHz: the doubler's T1 - T2 after correction (benches/doubler.sp) at crystal duty 0.45 and
0.55, the worse, through the sampled loop (fit.kd at the trim's G, fit.filt, fit.oscillator).
100 MHz: a transistor run of sspd_cp on the oscillator's tank at lock, the loop closed through
the lpf cell: VCTRL's 100 MHz ripple as FM (beta_fm = K_vco V_100 / f_ref) plus the rest of the
tank's phase tone, the detector's kick, added in magnitude (the worst case).
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import fit  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402

F_REF = fit.F_REF
T_REF = fit.T_REF
F_OUT = fit.F_TARGET
DUTIES = (0.45, 0.55)          # the specification's crystal duties; T1 - T2 changes sign between them
N_ALIAS = 20000                # odd multiples of f_ref / 2 in the sampled loop's sum (terms fall as 1/n^2)
G_RUN = 1                      # G1G0 of the 100 MHz run

T_KICK = 80e-12                # the tank's start-up kick (vco.py's), its middle
T_EDGE0 = 4e-9                 # REF's first rising edge, the oscillator's amplitude settled by then
PHASE_CYCLES = 2               # a calibration run: REF edges 1 and 2 give the frequency
PHASE_RUNS = 2                 # calibration runs: the fit's K_vco, then the secant (8 % off it at tt)
SETTLE_CYCLES = 3              # lock run: REF cycles before the measured ones
MEAS_CYCLES = 5                # lock run: whole REF cycles measured
# STEPS: with sspd_cp's schematic at tt, 2.5 ps read the 100 MHz figure 0.8 dB lower (-70.0
# against -69.2 dBc; kick 0.57 against 0.63 mrad, V_100 0.077 against 0.085 mV); the tank's tone
# has a floor of about 0.12 mrad (-84 dBc): sspd_cp replaced by 40 fF a side and no pump read
# 0.12 mrad with REF switching (the simulator's finer steps at REF's edges), 0.05 mrad with REF
# held (the start's settling)
STEPS = (5e-12, 4e-12)         # the tank runs' step: the oscillator bench's, then all again at
                               # the next when a run stops with its step too small (fs_cold: the
                               # first calibration run at 5 ps, at REF's third edge)
LOCK_TOL = 10e-12              # the tank's timing at REF's edges against the lock point: beyond, no figure
C_TANK_LOADS = fit.C_LOADS     # per side: route and the divider's and output buffer's inputs
HARMONICS = 8                  # REF harmonics fitted beside the tone


class MeasureError(spicerun.SimError):
    pass


# ---- measurement -------------------------------------------------------------------------

def _finite(*xs):
    for x in xs:
        a = np.asarray(x, dtype=float)
        if a.size == 0 or not np.all(np.isfinite(a)):
            raise MeasureError("a missing or non-finite value")


def dbc(beta):
    """A sideband of narrowband phase modulation of peak beta (rad), in dBc: 20 log10(beta / 2)."""
    _finite(beta)
    if not beta > 0:
        raise MeasureError("phase modulation %r: no sideband to give in dBc" % beta)
    return 20 * math.log10(beta / 2)


def worst_abs(values):
    """(key, value) of the largest magnitude in {key: value}; a missing or non-finite one fails."""
    if not values:
        raise MeasureError("worst: no values")
    for k, v in values.items():
        if v is None:
            raise MeasureError("worst: no value at %r" % (k,))
        _finite(v)
    key = max(values, key=lambda k: abs(float(values[k])))
    return key, float(values[key])


def filter_z(f, r, c1, c2):
    """Impedance of the filter (R in series with C1, beside C2) at frequency f."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def h_half_ref(kd, kvco, r, c1, c2, t_ps, t_pw, f_ref=F_REF, n_terms=N_ALIAS):
    """Gain of the sampled loop from the reference's phase alternating each REF cycle to the
    output's phase at f_ref / 2 (peak over peak).

    Each REF edge k the pump delivers q_k = K_d T (phi_ref,k - phi_out(kT)) in a pulse t_pw
    wide, t_ps after the edge. P(f) = Z(f) K_vco / (j f) S(f) is the output phase per unit of
    charge, S(f) = exp(-j 2 pi f (t_ps + t_pw/2)) sinc(f t_pw) the pulse's shape.
    For phi_ref,k = A (-1)^k the charges are q_k = Q (-1)^k; their train has the line
    2 Q / T at f0 = f_ref / 2 (the images at f_ref - f0 fall on it), so
        phi_out(t) at f0, peak:   2 |Q| |P(f0)| / T
        phi_out(kT):              Q L (-1)^k,   L = (1/T) sum_{n odd, +-} P(n f0), real
        Q = K_d T A / (1 + K_d T L)
    hence  phi_peak / A = 2 K_d |P(f0)| / |1 + K_d T L|."""
    _finite(kd, kvco, r, c1, c2, t_ps, t_pw, f_ref)
    if not (kd > 0 and kvco > 0 and r > 0 and c1 > 0 and c2 > 0 and t_pw > 0 and t_ps >= 0):
        raise MeasureError("loop: K_d, K_vco, R, C1, C2 and the pulse width must be positive")
    t = 1.0 / f_ref
    f0 = f_ref / 2

    def p(f):
        return (filter_z(f, r, c1, c2) * kvco / (1j * f)
                * np.exp(-2j * math.pi * f * (t_ps + t_pw / 2)) * np.sinc(f * t_pw))

    n = 2 * np.arange(n_terms) + 1
    big_l = 2.0 / t * float(np.sum(p(n * f0).real))        # the +-n pairs: twice the real part
    return 2 * kd * abs(complex(p(f0))) / abs(1 + kd * t * big_l)


def spur50(dt, gain, f_out=F_OUT):
    """The 50 MHz spur (dBc) and the output's peak phase there (rad) of an adjacent-period error
    dt (T1 - T2, s): the periods alternate T +- dt/2, so REF's edges alternate +-dt/4 about
    their mean, A = 2 pi f_out dt / 4 of the oscillator's phase at the detector;
    phi = gain A (gain: h_half_ref), spur = 20 log10(phi / 2)."""
    _finite(dt, gain)
    phi = gain * 2 * math.pi * f_out * abs(dt) / 4
    return dbc(phi), phi


def tone(t, y, f, harmonics=HARMONICS, trend=2, extra=()):
    """Complex amplitude X of y's component at f (y ~ Re{X exp(j 2 pi f t)}), by least squares
    with a polynomial trend of the given order, the harmonics 2f .. harmonics*f and any extra
    columns beside it. t should span whole periods of f."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("tone: times and values differ in shape")
    _finite(t, y, f)
    if len(t) < 4 * (harmonics + trend + 1) or np.any(np.diff(t) <= 0):
        raise MeasureError("tone: too few samples, or times not ascending")
    span = t[-1] - t[0]
    if span * f < 0.99:
        raise MeasureError("tone: %.2f periods, at least one needed" % (span * f))
    tc = (t - t[0]) / span - 0.5
    cols = [tc ** k for k in range(trend + 1)]
    for e in extra:
        if np.shape(e) != t.shape:
            raise MeasureError("tone: an extra column differs in shape")
    cols += [np.asarray(e, dtype=float) for e in extra]
    k0 = len(cols)
    for h in range(1, harmonics + 1):
        w = 2 * math.pi * h * f
        cols += [np.cos(w * t), np.sin(w * t)]
    a = np.array(cols).T
    c, *_ = np.linalg.lstsq(a, y, rcond=None)
    return complex(c[k0], -c[k0 + 1])


def tank_phase(t, vd, f0, t_lo, t_hi):
    """The tank's excess phase (rad) at each zero crossing of vd in [t_lo, t_hi]: with
    vd ~ sin(2 pi f0 t + phi(t)), crossing n (rising and falling alternate) has
    phi = pi n - 2 pi f0 t_n, up to a constant. Returns (times, phases)."""
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    _finite(t, vd, f0)
    up = spicerun.crossings(t, vd, 0.0, rising=True)
    dn = spicerun.crossings(t, vd, 0.0, rising=False)
    up, dn = up[(up >= t_lo) & (up <= t_hi)], dn[(dn >= t_lo) & (dn <= t_hi)]
    tc = np.sort(np.concatenate([up, dn]))
    if len(tc) < 8:
        raise MeasureError("tank: %d zero crossings in the window" % len(tc))
    rising = np.isin(tc, up)
    if np.any(rising[1:] == rising[:-1]):
        raise MeasureError("tank: rising and falling crossings do not alternate")
    n = np.arange(len(tc))
    return tc, -2 * math.pi * f0 * (tc - n / (2 * f0))


def tank_tone(t, vd, f0, f, t_lo, t_hi):
    """Complex amplitude (rad) of the tank's phase deviation at f, from its crossings (a step
    between rising and falling crossings, the waveform's asymmetry, is fitted beside it)."""
    tc, ph = tank_phase(t, vd, f0, t_lo, t_hi)
    alt = np.where(np.arange(len(tc)) % 2 == 0, 1.0, -1.0)
    return tone(tc, ph, f, extra=(alt,))


def spur100(phi_tank, v100, kvco, f_ref=F_REF):
    """The 100 MHz spur from the tank's phase tone phi_tank (rad, complex) and VCTRL's tone v100
    (V, complex), both of one time origin: VCTRL's ripple gives phi_fm = K_vco v100 / (j f_ref)
    (the phase is 2 pi K_vco times VCTRL's integral); the kick is the rest. Worst case: the
    magnitudes add. Returns (dBc, |phi_fm|, |phi_kick|, dBc of the tones as they combine)."""
    _finite(abs(phi_tank), abs(v100), kvco, f_ref)
    if not kvco > 0:
        raise MeasureError("K_vco %r" % kvco)
    fm = kvco * v100 / (1j * f_ref)
    kick = phi_tank - fm
    return dbc(abs(fm) + abs(kick)), abs(fm), abs(kick), dbc(abs(phi_tank))


def doubler_values(text):
    """dt_ps and ref_high_ns of a doubler run's log; either missing fails."""
    v = spicerun.values(text)
    miss = [k for k in ("dt_ps", "ref_high_ns") if k not in v]
    if miss:
        raise MeasureError("doubler: no value for %s" % ", ".join(miss))
    _finite(v["dt_ps"], v["ref_high_ns"])
    return v["dt_ps"] * 1e-12, v["ref_high_ns"] * 1e-9


def phase_at(t, vd, edge):
    """The tank's phase at a REF edge (turns, 0.5 at a falling zero crossing of vd) and its
    period there, from a line through the falling crossings in the 4 ns before the edge
    (model/fit.py's measure)."""
    zc = spicerun.crossings(t, vd, 0.0, rising=False)
    sel = zc[(zc > edge - 4e-9) & (zc < edge - 0.05e-9)]
    if len(sel) < 8:
        raise MeasureError("tank: %d crossings before the REF edge at %.2f ns" % (len(sel), edge * 1e9))
    per, a0 = np.polyfit(np.arange(len(sel)), sel, 1)
    return (0.5 + (edge - a0) / per) % 1.0, per


def mean_over(t, y, t0, t1):
    """The mean of y over [t0, t1] (trapezoids over the simulator's uneven steps)."""
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise MeasureError("no samples in %.2f-%.2f ns" % (t0 * 1e9, t1 * 1e9))
    tt, yy = t[m], y[m]
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)) / (tt[-1] - tt[0]))


def wrap(x):
    """x (turns) into [-0.5, 0.5)."""
    return (x + 0.5) % 1.0 - 0.5


# ---- runs ---------------------------------------------------------------------------------

def doubler_run(duty):
    """benches/doubler.sp at this duty, as a deck of this bench: (T1 - T2, REF's high time)."""
    with open(os.path.join(HERE, "doubler.sp")) as f:
        lines = f.read().splitlines()[1:]                    # less its title
    body = "\n".join(l for l in lines if l.strip().lower() != ".end")
    body = re.sub(r"\$ROOT\b", spicerun.ROOT, body)
    name = "dbl%02d" % round(duty * 100)
    path = spicerun.write_deck(name, ".param duty=%g\n%s" % (duty, body),
                               title="spurs: doubler at duty %g" % duty)
    return doubler_values(spicerun.run(path))


def tank_body(osc, code, v, lift, start, ib_cp, ss_en, t_edge, t_high, t_end, name, vdd, step):
    """The oscillator (vco, coil, its loads) sampled by sspd_cp, VCTRL on the lpf cell: C1 at v,
    VCTRL at v - lift (the oscillation's start lifts VCTRL by the varactors' charge)."""
    b = fit.bits(code)
    lv = lambda x: vdd if x else 0.0
    ics = ["v(VCOP)=%.6f" % start["cm"], "v(VCON)=%.6f" % start["cm"],
           "v(xv.tail)=%.6f" % start["tail"], "v(xv.gt)=%.6f" % start["gt"],
           "v(VCTRL)=%.6f" % (v - lift), "v(xlpf.nz)=%.6f" % v]
    ics += ["v(xv.%s)=%.6f" % (n, start[n]) for n in vco.DC_NODES]
    g1, g0 = G_RUN >> 1, G_RUN & 1
    return "\n".join([
        "Vdd VDD 0 %g" % vdd,
        "Vben BEN 0 %g" % vdd,
        "Vss SS_EN 0 %g" % lv(ss_en),
        "Vg1 G1 0 %g" % lv(g1),
        "Vg0 G0 0 %g" % lv(g0),
        "Vb3 B3 0 %g" % lv(b[0]),
        "Vb2 B2 0 %g" % lv(b[1]),
        "Vb1 B1 0 %g" % lv(b[2]),
        "Vb0 B0 0 %g" % lv(b[3]),
        "* IB_VCO ideal, as the oscillator's fit; IB_CP the bias block's (fit.bias_currents)",
        "Ibv VDD IBV %g" % vco.IB_VCO,
        "Ibcp VDD IB_CP %.6e" % ib_cp,
        "XV VCOP VCON VCTRL B3 B2 B1 B0 IBV BEN VDD 0 vco",
        "XL VCOP VCON 0 coil",
        "Cw_p VCOP 0 %.4e" % C_TANK_LOADS,
        "Cw_n VCON 0 %.4e" % C_TANK_LOADS,
        "xdut VCOP VCON REF SS_EN G1 G0 IB_CP VCTRL SP SN PULSE VDD 0 sspd_cp",
        "* the filter, preset off (VPRE at the start's level); VCTRL's route",
        "Vpr PRESET 0 0",
        "Vvp VPRE 0 %.5f" % v,
        "xlpf VCTRL PRESET VPRE 0 lpf",
        "Cw_vctrl VCTRL 0 100f",
        "* REF: an ideal pulse through the doubler's output stage (fit.kd's), the doubler's high time",
        "Vrin rin 0 PULSE(%g 0 %.5e 40p 40p %.4e %.4e)" % (vdd, t_edge - 30e-12, t_high - 40e-12, T_REF),
        "XRp REF rin VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2",
        "XRn REF rin 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1",
        "Cw_ref REF 0 50f",
        "* start-up kick across the tank (vco.py's), from its settled state",
        "IK VCON VCOP pwl(0 0 20p 20m 120p 20m 140p 0)",
        "\n".join(".ic " + s for s in ics),
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "save v(vcop) v(vcon) v(vctrl) v(ref) v(sp) v(sn)",
        "tran %.2e %.5e 0 %.2e" % (step, t_end, step),
        "set filetype=binary",
        "write %s.raw" % name,
        "rusage all",
        ".endc",
    ])


class StepTooSmall(MeasureError):
    pass


def tank_run(name, title, step, *args):
    c = spicerun.corner()
    path = spicerun.write_deck(name, tank_body(*args, name=name, vdd=c["vdd"], step=step),
                               title=title)
    try:
        spicerun.run(path, refuse=r"Transient op started")
    except spicerun.SimError as e:
        with open(path[:-3] + ".log", errors="replace") as f:
            if re.search(r"[Tt]imestep too small", f.read()):
                raise StepTooSmall(str(e)) from None
        raise
    return spicerun.read_raw(os.path.join(c["dir"], name + ".raw"))


def doubler_errors(log):
    """T1 - T2 and REF's high time at each duty (dicts by duty)."""
    dts, highs = {}, {}
    for duty in DUTIES:
        dts[duty], highs[duty] = doubler_run(duty)
        log("doubler at duty %.2f: T1 - T2 %.2f ps, REF high %.3f ns"
            % (duty, dts[duty] * 1e12, highs[duty] * 1e9))
    return dts, highs


def loop_blocks(log):
    """The loop's blocks at the corner: the oscillator's fit, its band, lock voltage and K_vco
    there, IB_CP, K_d (fit.kd), the filter (fit.filt) and the trim's G."""
    osc = fit.oscillator(log)
    code = osc["code"]
    v_lock = fit.osc_vctrl(osc, F_OUT, code)
    dv = 1e-3
    kvco = (fit.osc_freq(osc, v_lock + dv, code) - fit.osc_freq(osc, v_lock - dv, code)) / (2 * dv)
    bias = fit.bias_currents(log, fll=False)
    kd = fit.kd(log, osc, bias=bias)
    lp = fit.filt(log, v_lock)
    g = fit.trim_code({"osc": osc, "lpf": lp})
    return {"osc": osc, "code": code, "v_lock": v_lock, "kvco": kvco, "ib_cp": bias["ib_cp"],
            "kd": kd, "lpf": lp, "g": g}


def tank_tones(log, blk, t_high):
    """tank_runs() at the first of STEPS that runs through (a count: STEPS)."""
    for k, step in enumerate(STEPS):
        try:
            out = tank_runs(log, blk, t_high, step, "" if k == 0 else "_%d" % (k + 1))
            out["step"] = step
            return out
        except StepTooSmall as e:
            if k == len(STEPS) - 1:
                raise
            log("%s; every tank run again at %.1f ps" % (e, STEPS[k + 1] * 1e12))


def tank_runs(log, blk, t_high, step, tag):
    """The 100 MHz run at lock: VCTRL's and the tank's tones (complex, one time origin) and the
    tank's worst timing against the lock point over the measured cycles.

    The loop does not suppress these tones: the detector samples the tank once a REF period,
    so a disturbance periodic in that period (the kick, the pump's pulse on VCTRL) reads the
    same at every sample, a static offset that the loop nulls as its lock point; its shape
    between samples, the 100 MHz tone and its harmonics, never reaches the error, and 100 MHz
    lies far above the loop's bandwidth anyway. So the tones of a short run at lock are the
    spur's."""
    vdd = spicerun.corner()["vdd"]
    osc, code, v_lock, kvco = blk["osc"], blk["code"], blk["v_lock"], blk["kvco"]
    start = vco.settled_states([(code, v_lock)], tag="osc_lock" + tag)[0]
    # calibration, the pump off: the tank's frequency with its real loads and the sampler at
    # the fit's lock voltage, then at the voltage that K_vco gives, and the secant between.
    # The oscillation's start puts charge on VCTRL through the varactors, ~5 mV on C2 at tt,
    # which R then shares into C1 over tens of ns: the first run reads that lift, 2-3.5 ns in,
    # and each later run starts VCTRL that much below C1, so that VCTRL stays where C1 is
    t_end = T_EDGE0 + PHASE_CYCLES * T_REF + 0.5e-9
    v_cal, f_cal = [], []
    v, lift = v_lock, 0.0
    for k in range(PHASE_RUNS):
        raw = tank_run("phase%d%s" % (k + 1, tag), "spurs: tank with the detector, pump off",
                       step, osc, code, v, lift, start, blk["ib_cp"], 0, T_EDGE0, t_high, t_end)
        t, vd = raw["time"], raw["v(vcop)"] - raw["v(vcon)"]
        ref = spicerun.crossings(t, raw["v(ref)"], vdd / 2)
        if len(ref) != PHASE_CYCLES + 1:
            raise MeasureError("phase run: %d REF edges, expected %d" % (len(ref), PHASE_CYCLES + 1))
        (th1, p1), (th2, p2) = phase_at(t, vd, ref[1]), phase_at(t, vd, ref[2])
        f_loc = 2.0 / (p1 + p2)
        m = round((f_loc - F_OUT) * (ref[2] - ref[1]) - wrap(th2 - th1))
        f = F_OUT + (wrap(th2 - th1) + m) / (ref[2] - ref[1])
        v_eff = mean_over(t, raw["v(vctrl)"], ref[1] - 4e-9, ref[2])
        lift = mean_over(t, raw["v(vctrl)"], 2e-9, 3.5e-9) - (v - lift)
        v_cal.append(v_eff)
        f_cal.append(f)
        log("phase run %d: %.5f GHz at %.4f V (local %.5f GHz), VCTRL's lift %.2f mV"
            % (k + 1, f / 1e9, v_eff, f_loc / 1e9, lift * 1e3))
        slope = kvco if k == 0 else (f_cal[-1] - f_cal[-2]) / (v_cal[-1] - v_cal[-2])
        if not 0.5 * kvco < slope < 2 * kvco:
            raise MeasureError("phase runs: %.1f MHz/V between them, K_vco %.1f"
                               % (slope / 1e6, kvco / 1e6))
        v = v_eff + (F_OUT - f) / slope
        th_ref1 = th1 + (F_OUT - f) * (ref[1] - T_KICK)
    v_run = v
    # the tank at 32 f_ref from the same kick: its phase at REF's edge 1 moves by the frequency
    # change over the time since the kick; REF moves so that its edges meet the lock point
    theta_lock = fit.theta_zero(blk["kd"], G_RUN)
    t_edge = T_EDGE0 + wrap(theta_lock - th_ref1) / F_OUT
    log("lock run at %.4f V (%.1f MHz/V between the phase runs), REF's edges %.1f ps later"
        % (v_run, slope / 1e6, (t_edge - T_EDGE0) * 1e12))

    n_ref = SETTLE_CYCLES + MEAS_CYCLES
    t_end = t_edge + n_ref * T_REF - 1.5e-9
    raw = tank_run("lock" + tag, "spurs: tank with the detector and pump at lock", step, osc,
                   code, v_run, lift, start, blk["ib_cp"], 1, t_edge, t_high, t_end)
    t, vd, vc = raw["time"], raw["v(vcop)"] - raw["v(vcon)"], raw["v(vctrl)"]
    ref = spicerun.crossings(t, raw["v(ref)"], vdd / 2)
    if len(ref) != n_ref:
        raise MeasureError("lock run: %d REF edges, expected %d" % (len(ref), n_ref))
    errs = np.array([wrap(phase_at(t, vd, r)[0] - theta_lock) / F_OUT for r in ref[1:]])
    meas_err = errs[SETTLE_CYCLES - 1:]
    worst_err = float(meas_err[np.argmax(np.abs(meas_err))])
    log("lock run: the tank's timing against the lock point at REF's edges: %s ps"
        % ", ".join("%.2f" % (e * 1e12) for e in errs))
    if abs(worst_err) > LOCK_TOL:
        raise MeasureError("lock run: the tank sits %.1f ps from the lock point, beyond %.0f ps"
                           % (worst_err * 1e12, LOCK_TOL * 1e12))
    t_lo = ref[SETTLE_CYCLES] - 2e-9
    t_hi = t_lo + MEAS_CYCLES * T_REF
    grid = np.arange(t_lo, t_hi, 2e-12)
    v100 = tone(grid - t_lo, np.interp(grid, t, vc), F_REF)
    sel = (t >= t_lo - 1e-9) & (t <= t_hi + 1e-9)
    phi100 = tank_tone(t[sel] - t_lo, vd[sel], F_OUT, F_REF, 0.0, t_hi - t_lo)
    drift = float(np.interp(t_hi, t, vc) - np.interp(t_lo, t, vc))
    log("lock run: VCTRL moves %.3f mV over the measured cycles" % (drift * 1e3))
    return {"v100": v100, "phi100": phi100, "lock_error": worst_err, "v_run": v_run,
            "drift": drift, "kvco_tank": slope}


def main():
    log = lambda s: print("# " + s, flush=True)
    dts, highs = doubler_errors(log)
    duty_w, dt_w = worst_abs(dts)
    blk = loop_blocks(log)
    kd, lp, g, kvco = blk["kd"], blk["lpf"], blk["g"], blk["kvco"]

    # ---- 50 MHz: REF's edges alternate +-dt/4, A = 2 pi f_out dt / 4 at the detector;
    # phi = A 2 K_d |P(f0)| / |1 + K_d T L| (h_half_ref), spur = 20 log10(phi / 2) (spur50)
    h50 = h_half_ref(kd["kd"][g], kvco, lp["r"], lp["c1"], lp["c2"], kd["t_ps"], kd["t_pw"])
    s50, phi50 = spur50(dt_w, h50)
    log("50 MHz: T1 - T2 %.2f ps (duty %.2f), K_d %.3f uA/rad (G = %d), K_vco %.2f MHz/V, "
        "|H(50 MHz)| %.2f dB, output phase %.3g rad peak"
        % (dt_w * 1e12, duty_w, kd["kd"][g] * 1e6, g, kvco / 1e6, 20 * math.log10(h50), phi50))

    # ---- 100 MHz: sspd_cp on the oscillator's tank at lock (tank_tones): vco and coil on the
    # band the search keeps, G1G0 = 01, REF through the doubler's output stage with the
    # doubler's high time (the mean of the two duties)
    tt = tank_tones(log, blk, float(np.mean(list(highs.values()))))
    s100, fm, kick, s100c = spur100(tt["phi100"], tt["v100"], kvco)
    log("100 MHz: VCTRL %.4f mV peak, FM %.3g rad, kick %.3g rad, tank %.3g rad (%.2f dBc as "
        "the tones combine)" % (abs(tt["v100"]) * 1e3, fm, kick, abs(tt["phi100"]), s100c))

    print("dt45_ps = %.2f" % (dts[0.45] * 1e12))
    print("dt55_ps = %.2f" % (dts[0.55] * 1e12))
    print("dt_ps = %.2f" % (dt_w * 1e12))
    print("ref_high_ns = %.3f" % (np.mean(list(highs.values())) * 1e9))
    print("band = %d" % blk["code"])
    print("vctrl_v = %.4f" % tt["v_run"])
    print("kvco_mhz_v = %.2f" % (kvco / 1e6))
    print("kvco_tank_mhz_v = %.2f" % (tt["kvco_tank"] / 1e6))
    print("trim_g = %d" % g)
    print("kd_ua_rad = %.3f" % (kd["kd"][g] * 1e6))
    print("r_kohm = %.3f" % (lp["r"] / 1e3))
    print("c1_pf = %.2f" % (lp["c1"] * 1e12))
    print("c2_pf = %.3f" % (lp["c2"] * 1e12))
    print("h50_db = %.2f" % (20 * math.log10(h50)))
    print("phase50_mrad = %.4g" % (phi50 * 1e3))
    print("spur50_dbc = %.2f" % s50)
    print("tank_step_ps = %.1f" % (tt["step"] * 1e12))
    print("lock_error_ps = %.2f" % (tt["lock_error"] * 1e12))
    print("v100_mv = %.4g" % (abs(tt["v100"]) * 1e3))
    print("fm100_mrad = %.4g" % (fm * 1e3))
    print("kick100_mrad = %.4g" % (kick * 1e3))
    print("spur100_coherent_dbc = %.2f" % s100c)
    print("spur100_dbc = %.2f" % s100)
    spicerun.print_runs()
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "spurs bench")
