# ------------------------------------------------------------------------------------------
# budget.py -- jitter budget: output phase noise by source
# ------------------------------------------------------------------------------------------
"""L(f) is the single-sideband phase noise of the 3.2 GHz output, L = S_phi / 2 with S_phi the
one-sided phase PSD (rad^2/Hz); over the band
    sigma_t = sqrt(2 * integral L(f) df) / (2 pi f0).
Each source enters as a phase PSD at its own point and is shaped by the sampling loop
    H(s) = K_d Z(s) 2 pi K_vco / s * exp(-s T_ref / 2),   Z = (R + 1/sC1) || 1/sC2:
crystal, slicer, corrector, detector and pump by T = H / (1 + H), the filter's noise on VCTRL
by (2 pi K_vco / s) / (1 + H), the oscillator by 1 / (1 + H); the output buffer adds directly.

Not counted: the sampled loop beyond its T_ref/2 delay; common-mode injection into the tank;
for the oscillator's white noise, amplitude-to-phase conversion slower than the kicks' fit
window of 9 cycles (the bias path's flicker takes it through the pushing); the varactor gates'
swing in the bias-point runs (held at their bias); the bias generator (ideal IB sources), the
integrator, the tank's loads (sampler, divider, buffer inputs), the slicer's inverters after its
second stage and the buffer's stages after its first inverter.
"""
import math
import numbers
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import spicerun  # noqa: E402
import vco  # noqa: E402

BAND = (10e3, 50e6)                # the specification's integration band
LIMIT_PS = 1.5
F_XTAL_AMP = 0.5                   # crystal sine, 1.0 V peak to peak
L_COIL = 1.0e-9                    # the coil block's differential inductance (for Gamma only)

# the crystal's phase noise (specification): -140 dBc/Hz at 10 kHz, -150 at 100 kHz, -155 floor
XTAL_FLOOR = 10 ** (-15.5)
XTAL_K = math.log10((1e-14 - XTAL_FLOOR) / (1e-15 - XTAL_FLOOR))
XTAL_A = (1e-14 - XTAL_FLOOR) * 1e4 ** XTAL_K

# architecture's tt values until the model's loop fit is passed in
TT_LOOP = {"kd_a_per_rad": 3.9e-6, "kvco_hz_per_v": 76e6, "r_ohm": 8e3, "c1_f": 80e-12,
           "c2_f": 4e-12, "n": 32, "f_ref_hz": 100e6, "f_out_hz": 3.2e9, "band": 6,
           "vctrl_v": 0.66}            # band 6 meets 3.2 GHz at 0.66 V in the oscillator bench's tt table
LOOP_KEYS = ("kd_a_per_rad", "kvco_hz_per_v", "r_ohm", "c1_f", "c2_f", "n", "f_ref_hz",
             "f_out_hz", "band", "vctrl_v")
# optional keys: detector gain in the loop (architecture, R21), pump pulse, DCC loop bandwidth
# (R22's measured ~0.9 MHz), pump gain code
LOOP_DEFAULTS = {"kpd_v_per_rad": 0.91, "pulse_s": 1.0e-9, "f_dcc_hz": 0.9e6, "g_code": 1}


class BudgetError(ValueError):
    pass


# ---- spectra and integration -----------------------------------------------------------------

def check_psd(f, s, name="psd"):
    """f (Hz, increasing, > 0) and s (>= 0, finite) as float arrays of equal length >= 2."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    if f.ndim != 1 or s.shape != f.shape or f.size < 2:
        raise BudgetError("%s: need two equal 1-D arrays of >= 2 points" % name)
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise BudgetError("%s: non-finite value" % name)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise BudgetError("%s: frequencies must be positive and increasing" % name)
    if np.any(s < 0):
        raise BudgetError("%s: negative density" % name)
    return f, s


def check_band(band):
    lo, hi = (float(x) for x in band)
    if not (math.isfinite(lo) and math.isfinite(hi) and 0 < lo < hi):
        raise BudgetError("band %r: need 0 < low < high" % (band,))
    return lo, hi


def integrate(f, s, band=BAND):
    """Integral of s(f) df over band, each segment a power law between its samples (exact for
    flat and 1/f^k spectra). The samples must cover the band."""
    f, s = check_psd(f, s)
    lo, hi = check_band(band)
    if lo < f[0] * (1 - 1e-12) or hi > f[-1] * (1 + 1e-12):
        raise BudgetError("band %g-%g Hz outside the samples %g-%g Hz" % (lo, hi, f[0], f[-1]))
    total = 0.0
    for a, b, sa, sb in zip(f[:-1], f[1:], s[:-1], s[1:]):
        x0, x1 = max(a, lo), min(b, hi)
        if x1 <= x0:
            continue
        if sa <= 0 or sb <= 0:              # a zero end: linear segment
            y0 = sa + (sb - sa) * (x0 - a) / (b - a)
            y1 = sa + (sb - sa) * (x1 - a) / (b - a)
            total += 0.5 * (y0 + y1) * (x1 - x0)
            continue
        k = math.log(sb / sa) / math.log(b / a)
        y0 = sa * (x0 / a) ** k
        if abs(k + 1) < 1e-9:
            total += y0 * x0 * math.log(x1 / x0)
        else:
            total += y0 * x0 / (k + 1) * ((x1 / x0) ** (k + 1) - 1)
    return total


def jitter_s(f, ssb, f0, band=BAND):
    """sigma_t = sqrt(2 * integral L df) / (2 pi f0), L single-sideband (1/Hz)."""
    if not (math.isfinite(f0) and f0 > 0):
        raise BudgetError("carrier %r" % f0)
    return math.sqrt(2.0 * integrate(f, ssb, band)) / (2 * math.pi * f0)


def loginterp(f, fs, s, below=None):
    """s at f, log-log between samples (fs, s); 0 above the last sample; below the first,
    `below` ('hold' keeps the first value) or 0."""
    fs, s = check_psd(fs, s)
    f = np.asarray(f, dtype=float)
    ls = np.log(np.maximum(s, 1e-300))
    out = np.exp(np.interp(np.log(np.maximum(f, 1e-300)), np.log(fs), ls))
    out[f > fs[-1]] = 0.0
    out[f < fs[0]] = s[0] if below == "hold" else 0.0
    return out


def sampled(f, fs, s, rate, alternate=False):
    """One-sided PSD, at f in (0, rate/2], of a continuous noise (one-sided PSD s at fs, held at
    its first value below fs[0]) sampled at `rate`: the sum of s at |f - m rate| (at
    |f - rate/2 - m rate| when the sign alternates sample to sample), m over all integers. Its
    integral over 0..rate/2 is the noise's variance."""
    f = np.asarray(f, dtype=float)
    if np.any(f <= 0) or np.any(f >= rate / 2 * (1 + 1e-12)):
        raise BudgetError("sampled: frequencies must lie in (0, rate/2]")
    base = rate / 2 if alternate else 0.0
    fs, s = check_psd(fs, s)
    out = np.zeros_like(f)
    for m in range(int(fs[-1] / rate) + 2):
        pair = (m * rate + base - f, m * rate + base + f)
        for x in (pair if (alternate or m) else pair[1:]):     # |f - m rate| once for m = 0
            x = np.abs(x)
            ok = x > 0
            out[ok] += loginterp(x[ok], fs, s, below="hold")
    return out


# ---- loop ---------------------------------------------------------------------------------

def check_loop(loop):
    if not isinstance(loop, dict):
        raise BudgetError("loop: a dict is needed")
    missing = [k for k in LOOP_KEYS if k not in loop]
    if missing:
        raise BudgetError("loop: missing %s" % ", ".join(missing))
    out = dict(LOOP_DEFAULTS)
    out.update(loop)
    for k in LOOP_KEYS + tuple(LOOP_DEFAULTS):
        v = out[k]
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(v):
            raise BudgetError("loop: %s = %r is not a number" % (k, v))
        if k not in ("band", "g_code") and v <= 0:
            raise BudgetError("loop: %s = %r must be positive" % (k, v))
    if int(out["band"]) != out["band"] or not 0 <= out["band"] <= 15:
        raise BudgetError("loop: band %r is not a code 0-15" % out["band"])
    if int(out["g_code"]) != out["g_code"] or not 0 <= out["g_code"] <= 3:
        raise BudgetError("loop: g_code %r is not 0-3" % out["g_code"])
    return out


def loop_gain(f, loop):
    """H(j 2 pi f) = K_d Z 2 pi K_vco / s exp(-s T_ref/2), Z = (R + 1/sC1) || 1/sC2."""
    lp = check_loop(loop)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    r, c1, c2 = lp["r_ohm"], lp["c1_f"], lp["c2_f"]
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return lp["kd_a_per_rad"] * z * 2 * np.pi * lp["kvco_hz_per_v"] / s * np.exp(-s / (2 * lp["f_ref_hz"]))


def low_pass(h):
    """Reference to output: T = H / (1 + H)."""
    return h / (1 + h)


def high_pass(h):
    """Oscillator to output: 1 / (1 + H)."""
    return 1 / (1 + h)


def largest(shares):
    """Name of the largest share (dict name -> value >= 0)."""
    if not shares:
        raise BudgetError("no sources")
    for k, v in shares.items():
        if isinstance(v, bool) or not (isinstance(v, numbers.Real) and math.isfinite(v) and v >= 0):
            raise BudgetError("source %s: share %r" % (k, v))
    return max(shares, key=lambda k: shares[k])


def crystal_ssb(f):
    """The specification's crystal profile, fitted exactly by a floor and one power law."""
    f = np.asarray(f, dtype=float)
    return XTAL_FLOOR + XTAL_A * f ** -XTAL_K


# ---- decks -------------------------------------------------------------------------------

def _deck(workdir, name, body):
    c = spicerun.corner()
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as fh:
        fh.write("* %s\n.include %s\n.include %s\n%s\n.end\n"
                 % (name, c["header"], c["netlist"], body.strip()))
    return path


def _noise_plots(workdir, name, body, runs):
    """One deck: body, then for each (setup lines, output, source, sweep) a .noise run whose
    spectra (per device) go to name_k.raw. Returns each run's vectors (densities in V/rtHz)."""
    ctl = [".control", "set num_threads=1"]
    for k, (setup, out, src, sweep) in enumerate(runs):
        ctl += list(setup)
        ctl.append("noise %s %s %s 1" % (out, src, sweep))
        ctl.append("setplot noise%d" % (2 * k + 1))
        ctl.append("write %s_%d.raw" % (name, k))
    ctl.append(".endc")
    text = spicerun.run(_deck(workdir, name, body + "\n" + "\n".join(ctl)))
    if re.search(r"Using KLU", text):
        raise spicerun.SimError("%s: .noise under KLU, whose noise is wrong" % name)
    res = []
    for k in range(len(runs)):
        raw = spicerun.read_raw(os.path.join(workdir, "%s_%d.raw" % (name, k)))
        if "frequency" not in raw or "onoise_spectrum" not in raw:
            raise spicerun.SimError("%s_%d.raw: not a noise plot" % (name, k))
        res.append(raw)
    return res


def device_spectra(raw):
    """{instance: (total V^2/Hz, flicker V^2/Hz)} from one noise plot's per-device vectors."""
    out = {}
    for key in raw:
        m = re.match(r"onoise[._](.*?)[._]1overf$", key)
        if not m:
            continue
        tot = key[: -len("1overf") - 1]
        if tot not in raw:
            raise spicerun.SimError("noise plot: %s without its total" % key)
        rest = m.group(1)
        if len(rest) > 2 and rest[1] == ".":
            rest = rest[2:]                       # device-type prefix m., r., ...
        parts = rest.split(".")
        inst = ".".join(parts[:2]) if len(parts) >= 3 else rest
        t, fl = raw[tot] ** 2, raw[key] ** 2
        if inst in out:
            t, fl = t + out[inst][0], fl + out[inst][1]
        out[inst] = (t, fl)
    if not out:
        raise spicerun.SimError("noise plot without per-device spectra")
    return out


def _gain(raw):
    g = raw["onoise_spectrum"] / np.maximum(raw["inoise_spectrum"], 1e-300)
    if not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise spicerun.SimError("noise plot: no gain from its input")
    return g


# ---- oscillator: impulse sensitivity and cycle bias points ------------------------------------

ISF_KICKS = 24
ISF_Q = 50e-15                    # 2 % of q_max: linear, ~1 ps of shift
ISF_GAP = 19.618                  # cycles between kicks: golden spread of phases
ISF_T0 = 10e-9                    # first kick, after the start-up
BIAS_POINTS = 16


def _osc_lines(lp, vdd):
    b = [(int(lp["band"]) >> k) & 1 for k in (3, 2, 1, 0)]
    return "\n".join([
        "V1 VDD 0 %g" % vdd, "IBV VDD IB %g" % vco.IB_VCO, "VEN EN 0 %g" % vdd,
        "VCT VCTRL 0 %g" % lp["vctrl_v"],
        "VB3 B3 0 %g" % (vdd * b[0]), "VB2 B2 0 %g" % (vdd * b[1]),
        "VB1 B1 0 %g" % (vdd * b[2]), "VB0 B0 0 %g" % (vdd * b[3]),
        "XV VCOP VCON VCTRL B3 B2 B1 B0 IB EN VDD 0 vco"])


def isf(lp, workdir, log):
    """h(theta) = dphi/dq (rad/C) of a differential charge kick at phase theta (0 at the
    rising zero crossing of VCOP - VCON), and the cycle's tank voltages at BIAS_POINTS phases."""
    c = spicerun.corner()
    t_est = 1.0 / lp["f_out_hz"]
    tk = [ISF_T0 + k * ISF_GAP * t_est for k in range(ISF_KICKS)]
    width = 4e-12
    ipk = 2 * ISF_Q / width
    pwl = ["0 0"] + ["%.6e 0 %.6e %.6e %.6e 0" % (t, t + width / 2, ipk, t + width) for t in tk]
    t_end = tk[-1] + 20 * t_est
    body = "\n".join([
        _osc_lines(lp, c["vdd"]),
        "XL VCOP VCON 0 coil",
        "CLP VCOP 0 %g" % vco.LOAD_F, "CLN VCON 0 %g" % vco.LOAD_F,
        "* start-up kick, then the small kicks",
        "IS VCON VCOP pwl(0 0 10p 3m 100p 3m 110p 0)",
        "IK VCON VCOP pwl(%s)" % " ".join(pwl),
        ".option method=trap",
        ".control", "set num_threads=1", "save v(vcop) v(vcon) v(xv.gn1) v(xv.gn2)",
        "tran 1.5p %g 0 1.5p" % t_end,
        "write noise_isf.raw", ".endc"])
    spicerun.run(_deck(workdir, "noise_isf", body))
    d = spicerun.read_raw(os.path.join(workdir, "noise_isf.raw"))
    t, vp, vn = d["time"], d["v(vcop)"], d["v(vcon)"]
    tr = spicerun.crossings(t, vp - vn, 0.0, True)
    theta, h, resid = [], [], []
    for t_k in tk:
        nk = int(np.searchsorted(tr, t_k))
        idx = np.r_[np.arange(nk - 9, nk), np.arange(nk + 9, nk + 19)]
        if idx[0] < 1 or idx[-1] >= tr.size:
            raise spicerun.SimError("noise_isf: too few crossings around the kick at %g s" % t_k)
        m = idx - nk
        a = np.c_[np.ones(m.size), m, m * m, (m >= 0).astype(float)]
        sol = np.linalg.lstsq(a, tr[idx], rcond=None)[0]
        resid.append(np.max(np.abs(tr[idx] - a @ sol)))
        period = sol[1]
        theta.append((2 * np.pi * (t_k + width / 2 - tr[nk - 1]) / period) % (2 * np.pi))
        h.append(-2 * np.pi * sol[3] / period / ISF_Q)
    theta, h = np.array(theta), np.array(h)
    step = np.sqrt(np.mean((h * ISF_Q / (2 * np.pi) * t_est) ** 2))
    if max(resid) > 0.1 * step:
        raise spicerun.SimError("noise_isf: crossing fit residual %.0f fs against %.0f fs steps"
                                % (1e15 * max(resid), 1e15 * step))
    # steady cycle before the first kick: frequency, swing, bias points
    n0 = int(np.searchsorted(tr, tk[0])) - 3
    period = tr[n0 + 1] - tr[n0]
    win = (t >= tr[n0 - 4]) & (t <= tr[n0])
    amp = 0.5 * (np.max((vp - vn)[win]) - np.min((vp - vn)[win]))
    tb = tr[n0] + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    bias = np.c_[np.interp(tb, t, vp), np.interp(tb, t, vn)]
    # the NMOS gates, AC-coupled from the tank, at the same phases
    gates = np.c_[np.interp(tb, t, d["v(xv.gn1)"]), np.interp(tb, t, d["v(xv.gn2)"])]
    vcm = float(np.mean(bias[0]))                # both sides at the crossing: the sampled level
    log("oscillator ISF: %.4f GHz, %.3f V diff peak, %d kicks of %.0f fC, fit residual <= %.0f fs"
        % (1e-9 / period, amp, ISF_KICKS, ISF_Q * 1e15, 1e15 * max(resid)))
    return {"theta": theta, "h": h, "f0": 1 / period, "amp": amp, "bias": bias, "gates": gates,
            "vcm": vcm, "resid_s": max(resid)}


def fourier_fit(theta, y, harmonics=4):
    """Least-squares Fourier series y ~ c0 + sum a_n cos n theta + b_n sin n theta."""
    cols = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        cols += [np.cos(n * theta), np.sin(n * theta)]
    a = np.array(cols).T
    if a.shape[0] < a.shape[1] + 2:
        raise BudgetError("fourier_fit: too few points")
    return np.linalg.lstsq(a, y, rcond=None)[0]


def fourier_eval(c, theta):
    theta = np.asarray(theta, dtype=float)
    y = np.full_like(theta, c[0])
    for n in range(1, (len(c) - 1) // 2 + 1):
        y += c[2 * n - 1] * np.cos(n * theta) + c[2 * n] * np.sin(n * theta)
    return y


# channel ends of the oscillator's devices whose flicker matters: their transfer's sign over the
# cycle comes from an AC current across the channel (the .noise spectra have none)
SIGNED = {"xv.xmt": ("xv.tail", "0"), "xv.xmd": ("IB", "0"),
          "xv.xmn1": ("VCOP", "xv.tail"), "xv.xmn2": ("VCON", "xv.tail"),
          "xv.xmp1": ("VCOP", "VDD"), "xv.xmp2": ("VCON", "VDD")}
_SIGN = re.compile(r"^sign (\d+) (\S+) ([-+0-9.eE]+)\s*$", re.M)


PUSH_DI = 2e-6                    # IB_VCO +-2 %: a linear step of the tail current
# devices whose noise reaches the tank as a tail-current change (the IB diode, its filter
# and switch, the tail): their flicker is slow beside every time constant of the oscillator,
# so it moves the frequency by the pushing df/dIB (the kicks' fit window holds only the fast
# part of the amplitude-to-phase conversion)
BIAS_PATH = ("xv.xmd", "xv.xmen", "xv.xrf", "xv.xmt")


def pushing(lp, workdir, log):
    """df/dIB_VCO (Hz/A): two transients at IB_VCO -+ PUSH_DI, frequency over 20-30 ns."""
    c = spicerun.corner()
    ctl = [".control", "set num_threads=1", "save v(vcop) v(vcon)"]
    for k, di in enumerate((-PUSH_DI, PUSH_DI)):
        ctl += ["alter IBV dc = %g" % (vco.IB_VCO + di), "tran 5p 30n 0 5p",
                "write noise_push_%d.raw" % k, "destroy all"]
    body = "\n".join([
        _osc_lines(lp, c["vdd"]), "XL VCOP VCON 0 coil",
        "CLP VCOP 0 %g" % vco.LOAD_F, "CLN VCON 0 %g" % vco.LOAD_F,
        "IS VCON VCOP pwl(0 0 10p 3m 100p 3m 110p 0)",
        ".option method=trap"] + ctl + [".endc"])
    spicerun.run(_deck(workdir, "noise_push", body))
    freq = []
    for k in range(2):
        d = spicerun.read_raw(os.path.join(workdir, "noise_push_%d.raw" % k))
        tr = spicerun.crossings(d["time"], d["v(vcop)"] - d["v(vcon)"], 0.0, True)
        tr = tr[tr > 20e-9]
        if tr.size < 20:
            raise spicerun.SimError("noise_push_%d: no oscillation after 20 ns" % k)
        freq.append((tr.size - 1) / (tr[-1] - tr[0]))
    kp = (freq[1] - freq[0]) / (2 * PUSH_DI)
    log("oscillator pushing: %.3f MHz/uA of IB_VCO" % (kp * 1e-12))
    return kp


def oscillator(lp, workdir, log):
    """Open-loop L(f) of the oscillator, Hajimiri-Lee with the cyclostationary sources, and the
    bias path's flicker through the pushing:
        L(f) = [sum_d <h^2 S_d> + h_rms^2 S_coil + sum_d' <h a_d sqrt(S_fl,d(f))>^2] / (2 (2 pi f)^2)
               + (df/dIB)^2 sum_b S_fl,b(f) / a_b^2 / (2 f^2)
    h = dphi/dq from the kicks, S_d the differential short-circuit current PSD of device d at
    the cycle's bias points (<> the mean over the cycle), S_fl,d its flicker part; d' outside
    BIAS_PATH, a_d the sign of its transfer (SIGNED devices; the others take |h|, a bound);
    b in BIAS_PATH, referred to IB by a_b, the transfer of IB_VCO to the tank current."""
    c = spicerun.corner()
    k = isf(lp, workdir, log)
    coef = fourier_fit(k["theta"], k["h"])
    hb = fourier_eval(coef, 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS)
    h_rms = math.sqrt(coef[0] ** 2 + 0.5 * float(np.sum(coef[1:] ** 2)))
    q_max = k["amp"] / ((2 * np.pi * k["f0"]) ** 2 * L_COIL)
    names = sorted(SIGNED)
    body = "\n".join([
        _osc_lines(lp, c["vdd"]),
        "* tank held at one bias point of the cycle; ho = (i(VP) - i(VN))/2",
        "VP VCOP 0 dc %g ac 1" % k["bias"][0][0], "VN VCON 0 dc %g" % k["bias"][0][1],
        "HP hp 0 VP 0.5", "HN ho hp VN -0.5",
        "* the NMOS gates at the cycle's values, held at DC only (their coupling and feed act)",
        "VG1 gh1 0 dc %g" % k["gates"][0][0], "LG1 gh1 xv.gn1 1k",
        "VG2 gh2 0 dc %g" % k["gates"][0][1], "LG2 gh2 xv.gn2 1k",
        "* AC currents across the channels (off in the .noise runs)"]
        + ["IF%d %s %s dc 0 ac 0" % (i, SIGNED[d][0], SIGNED[d][1]) for i, d in enumerate(names)]
        + ["* the coil alone, both ends at the common mode",
           "XL CP CN 0 coil",
           "VCP CP 0 dc %g ac 1" % k["vcm"], "VCN CN 0 dc %g" % k["vcm"],
           "HCP hcp 0 VCP 0.5", "HCN hco hcp VCN -0.5"])
    sweep = "dec 5 1e4 1e10"
    runs = [([], "v(hco)", "VCP", sweep)]
    ctl = [".control", "set num_threads=1", "alter @VP[acmag] = 0"]
    for j, ((vp, vn), (g1, g2)) in enumerate(zip(k["bias"], k["gates"])):
        held = ["alter VP dc = %.6f" % vp, "alter VN dc = %.6f" % vn,
                "alter VG1 dc = %.6f" % g1, "alter VG2 dc = %.6f" % g2]
        runs.append((held, "v(ho)", "VP", sweep))
        ctl += held
        for i, d in enumerate(names):
            ctl += ["alter @IF%d[acmag] = 1" % i, "ac lin 1 1e5 1e5", "let sg = real(v(ho))",
                    "echo \"sign %d %s $&sg\"" % (j, d), "alter @IF%d[acmag] = 0" % i]
    plots = _noise_plots(workdir, "noise_osc", body, runs)
    text = spicerun.run(_deck(workdir, "noise_oscsign", body + "\n" + "\n".join(ctl + [".endc"])))
    sign = {(int(j), d): float(v) for j, d, v in _SIGN.findall(text)}
    if len(sign) != BIAS_POINTS * len(names):
        raise spicerun.SimError("noise_oscsign: %d of %d transfer signs in the log"
                                % (len(sign), BIAS_POINTS * len(names)))
    f = plots[0]["frequency"]
    f0 = k["f0"]
    s_coil = float(loginterp([f0], f, plots[0]["onoise_spectrum"] ** 2)[0])
    white, flick, fl_by_point = {}, {}, []
    for j, raw in enumerate(plots[1:]):
        fl_by_point.append({})
        for inst, (tot, fl) in device_spectra(raw).items():
            if not inst.startswith("xv."):
                continue
            fl_by_point[j][inst] = fl
            w = float(loginterp([f0], f, tot)[0])
            white[inst] = white.get(inst, 0.0) + hb[j] ** 2 * w / BIAS_POINTS
            hs = hb[j] * np.sign(sign[(j, inst)]) if inst in SIGNED else abs(hb[j])
            flick[inst] = flick.get(inst, 0.0) + hs * np.sqrt(fl) / BIAS_POINTS
    missing = [d for d in names + list(BIAS_PATH) if d not in flick]
    if missing:
        raise spicerun.SimError("noise_osc: no spectra for %s" % ", ".join(missing))
    w_sum = sum(white.values()) + h_rms ** 2 * s_coil
    # bias path: flicker referred to IB_VCO where the tail is steered (|a| over half its peak)
    a_ib = np.array([sign[(j, "xv.xmd")] for j in range(BIAS_POINTS)])
    steered = np.nonzero(np.abs(a_ib) > 0.5 * np.max(np.abs(a_ib)))[0]
    s_ib = {}
    for b in BIAS_PATH:
        flick.pop(b)
        s_ib[b] = np.median(np.array([fl_by_point[j][b] / a_ib[j] ** 2 for j in steered]), axis=0)
    s_ib_sum = sum(s_ib.values())
    kp = pushing(lp, workdir, log)
    fl_sum = sum(v ** 2 for v in flick.values())
    def ssb(fo, parts=False):
        fo = np.asarray(fo, dtype=float)
        white_fl = (w_sum + loginterp(fo, f, fl_sum, below="hold")) / (2 * (2 * np.pi * fo) ** 2)
        bias = kp ** 2 * loginterp(fo, f, s_ib_sum, below="hold") / (2 * fo ** 2)
        return (white_fl, bias) if parts else white_fl + bias
    top = sorted(white, key=white.get, reverse=True)[:4]
    i1 = int(np.argmin(np.abs(f - 1e6)))
    l1 = ssb([1e6], parts=True)
    log("oscillator: h_rms %.3g rad/fC, h_dc %.3g rad/fC (Gamma_rms %.3f, Gamma_dc %.3f with q_max "
        "%.2f pC); white: coil %.0f %%, %s; open loop at 1 MHz %.1f dBc/Hz (white %.1f, flicker "
        "outside the bias path %.1f, bias path %.1f: %s)"
        % (h_rms * 1e-15, coef[0] * 1e-15, h_rms * q_max, coef[0] * q_max, q_max * 1e12,
           100 * h_rms ** 2 * s_coil / w_sum,
           ", ".join("%s %.0f %%" % (d, 100 * white[d] / w_sum) for d in top),
           10 * math.log10(l1[0][0] + l1[1][0]), 10 * math.log10(w_sum / (2 * (2e6 * np.pi) ** 2)),
           10 * math.log10(fl_sum[i1] / (2 * (2e6 * np.pi) ** 2) + 1e-300), 10 * math.log10(l1[1][0]),
           ", ".join("%s %.0f %%" % (b, 100 * s_ib[b][i1] / s_ib_sum[i1]) for b in BIAS_PATH)))
    return ssb, k


# ---- reference side -----------------------------------------------------------------------

SLICER_STAGE1 = ("rx", "xs.xm1", "xs.xm2", "xs.xr1", "xs.xr2", "xs.xmt1", "xs.xmb0")


def slicer(lp, workdir, log):
    """Input-referred noise of the slicer at the crossing (XTAL = VC), split by where it enters:
    ahead of the chopper (stage 1 and the crystal's 200 ohm) it shifts the threshold, so the
    two crossings of a crystal period move oppositely (alternating samples, with the DCC loop's
    high-pass); behind the chopper it delays every REF edge alike."""
    c = spicerun.corner()
    vh = c["vdd"] / 2
    body = "\n".join([
        "V1 VDD 0 %g" % c["vdd"],
        "VX xs 0 dc %g ac 1" % vh,
        "RX xs XTAL 200", "CX XTAL 0 2p",
        "VVC VC 0 dc %g" % vh, "VSW SW 0 0", "VSWB SWB 0 %g" % c["vdd"],
        "IIB VDD IB 20u",
        "XS XTAL VC SW SWB IB REF VDD 0 dbl_slicer",
        "CREF REF 0 80f"])
    raw = _noise_plots(workdir, "noise_slicer", body, [([], "v(xs.o2)", "VX", "dec 10 1e3 1e11")])[0]
    f = raw["frequency"]
    a0 = float(_gain(raw)[0])
    dev = device_spectra(raw)
    s1 = sum(v[0] for d, v in dev.items() if d in SLICER_STAGE1) / a0 ** 2
    s2 = sum(v[0] for d, v in dev.items() if d not in SLICER_STAGE1) / a0 ** 2
    var = {d: integrate(f, v[0], (f[0], f[-1])) / a0 ** 2 for d, v in dev.items()}
    top = sorted(var, key=var.get, reverse=True)[:4]
    log("slicer: gain %.0f to o2, input-referred %.1f uV rms ahead of the chopper, %.1f uV behind "
        "(%.2f ps an edge on the crystal's slope); %s"
        % (a0, 1e6 * math.sqrt(integrate(f, s1, (f[0], f[-1]))),
           1e6 * math.sqrt(integrate(f, s2, (f[0], f[-1]))),
           1e12 * math.sqrt(sum(var.values())) / (2 * np.pi * F_XTAL_AMP * lp["f_ref_hz"] / 2),
           ", ".join("%s %.0f %%" % (d, 100 * var[d] / sum(var.values())) for d in top)))
    return f, s1, s2


def corrector_open(netlist_text):
    """The corrector's subcircuit as dbl_corrector_open, its transfer window's clear held on
    (XWK's gate on VDD), so that the switch is closed at DC with T low: a ValueError if the
    cell or that device is not found."""
    m = re.search(r"^\.subckt dbl_corrector .*?^\.ends dbl_corrector\b", netlist_text, re.M | re.S)
    if not m:
        raise ValueError("corrector: no dbl_corrector subcircuit")
    cell, n = re.subn(r"^(XWK wc) T ", r"\1 VDD ", m.group(0), flags=re.M)
    if n != 1:
        raise ValueError("corrector: no window clear XWK on T")
    return cell.replace(".subckt dbl_corrector ", ".subckt dbl_corrector_open ", 1).replace(
        ".ends dbl_corrector", ".ends dbl_corrector_open", 1)


def corrector(lp, workdir, log):
    """Noise of VC (V^2/Hz), the corrector's adder with its transfer switch closed (a copy of
    the cell with its window held open: at DC with T low the window has shut)."""
    c = spicerun.corner()
    vh = c["vdd"] / 2
    with open(c["netlist"]) as f:
        cell = corrector_open(f.read())
    body = "\n".join([
        cell,
        "V1 VDD 0 %g" % c["vdd"],
        "VH VHALF 0 dc %g ac 1" % vh, "VEP EP 0 dc %g" % vh, "VEN EN 0 dc %g" % vh,
        "VT T 0 0", "VHO HOLD 0 0", "VRU RUN 0 %g" % c["vdd"],
        "XC EP EN T HOLD 0 RUN VHALF VC VDD 0 dbl_corrector_open"])
    raw = _noise_plots(workdir, "noise_corr", body, [([], "v(VC)", "VH", "dec 10 1e2 1e10")])[0]
    s = raw["onoise_spectrum"] ** 2
    log("corrector: VC noise %.1f uV rms (100 Hz-10 GHz)"
        % (1e6 * math.sqrt(integrate(raw["frequency"], s, (1e2, 1e10)))))
    return raw["frequency"], s


def detector(lp, vcm, workdir, log):
    """Variance of the held SP - SN (V^2): the tracking noise of the switches on the hold
    capacitors, integrated over all frequencies (kT/C), with the pump's input as load."""
    c = spicerun.corner()
    body = "\n".join([
        "V1 VDD 0 %g" % c["vdd"],
        "VREF REF 0 0", "VEN EN 0 %g" % c["vdd"],
        "VP VCOP 0 dc %g ac 1" % vcm, "VN VCON 0 dc %g" % vcm,
        "IIB VDD IB 20u", "VG1 G1 0 0", "VG0 G0 0 0", "VCT VCTRL 0 %g" % lp["vctrl_v"],
        "XD VCOP VCON REF EN G1 G0 IB VCTRL SP SN PULSE VDD 0 sspd_cp"])
    raw = _noise_plots(workdir, "noise_sspd", body, [([], "v(SP,SN)", "VP", "dec 10 1e3 1e12")])[0]
    f = raw["frequency"]
    var = integrate(f, raw["onoise_spectrum"] ** 2, (f[0], f[-1]))
    log("detector: held SP - SN %.2f mV rms" % (1e3 * math.sqrt(var)))
    return var


def pump(lp, vcm, workdir, log):
    """Output current PSD (A^2/Hz) of the pump during PULSE, inputs balanced: SP, SN and PULSE
    held from outside (REF low, so the samplers track, their inputs on SP and SN; the cell's
    own PULSE driver, low at DC, gives its current to VPU)."""
    c = spicerun.corner()
    g = int(lp["g_code"])
    body = "\n".join([
        "V1 VDD 0 %g" % c["vdd"], "IIB VDD IB 20u",
        "VSP SP 0 dc %g ac 1" % vcm, "VSN SN 0 dc %g" % vcm,
        "VPU PULSE 0 %g" % c["vdd"], "VEN EN 0 %g" % c["vdd"],
        "VG1 G1 0 %g" % (c["vdd"] * ((g >> 1) & 1)), "VG0 G0 0 %g" % (c["vdd"] * (g & 1)),
        "VCT VCTRL 0 %g" % lp["vctrl_v"],
        "XP SP SN 0 EN G1 G0 IB VCTRL SP SN PULSE VDD 0 sspd_cp",
        "HO io 0 VCT 1"])
    raw = _noise_plots(workdir, "noise_sscp", body, [([], "v(io)", "VSP", "dec 10 1e3 1e10")])[0]
    s = raw["onoise_spectrum"] ** 2
    log("pump: output current noise %.3g pA/rtHz at 100 MHz during PULSE"
        % (1e12 * math.sqrt(loginterp([1e8], raw["frequency"], s)[0])))
    return raw["frequency"], s


def filt(lp, workdir, log):
    """Noise voltage PSD of VCTRL from the filter's own devices, pump open."""
    c = spicerun.corner()
    body = "\n".join([
        "VPR PRESET 0 0", "VPRE VPRE 0 dc %g ac 1" % lp["vctrl_v"],
        "VDC vdc 0 %g" % lp["vctrl_v"], "RDC vdc VCTRL 1e12",
        "XF VCTRL PRESET VPRE 0 lpf"])
    raw = _noise_plots(workdir, "noise_lpf", body, [([], "v(VCTRL)", "VPRE", "dec 10 1e3 1e9")])[0]
    dev = device_spectra(raw)
    s = sum(v[0] for d, v in dev.items() if d.startswith("xf."))
    return raw["frequency"], s


def outbuf(lp, osc, workdir, log):
    """Noise PSD (V^2/Hz) at the first inverter's output (bp) at its self-biased trip point,
    and that node's slope at the crossing: |A(f0)| times the tank's slope, 2 pi f0 A/2 a side."""
    c = spicerun.corner()
    body = "\n".join([
        "V1 VDD 0 %g" % c["vdd"],
        "VP VCOP 0 dc %g ac 1" % osc["vcm"], "VN VCON 0 dc %g" % osc["vcm"],
        "VG GATE 0 %g" % c["vdd"],
        "XB VCOP VCON GATE CLKOUTP CLKOUTN VDD 0 outbuf",
        "CLP CLKOUTP 0 200f", "CLN CLKOUTN 0 200f"])
    raw = _noise_plots(workdir, "noise_outbuf", body, [([], "v(xb.bp)", "VP", "dec 10 1e3 1e11")])[0]
    f = raw["frequency"]
    g0 = float(loginterp([osc["f0"]], f, _gain(raw))[0])
    slope = g0 * 2 * np.pi * osc["f0"] * osc["amp"] / 2
    s = raw["onoise_spectrum"] ** 2
    log("output buffer: bp %.2f mV rms, gain %.2f at f0, slope %.1f V/ns"
        % (1e3 * math.sqrt(integrate(f, s, (f[0], f[-1]))), g0, slope * 1e-9))
    return f, s, slope


# ---- the budget ------------------------------------------------------------------------------

GRID = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 301)


def budget_from(lp, parts, f=GRID):
    """Output L(f) of each source from measured parts (dict, see jitter()); returns
    {name: L array}. Pure arithmetic: the equations of the module's docstring."""
    lp = check_loop(lp)
    f = np.asarray(f, dtype=float)
    h = loop_gain(f, lp)
    t2 = np.abs(low_pass(h)) ** 2
    hp2 = np.abs(high_pass(h)) ** 2
    f_out, f_ref = lp["f_out_hz"], lp["f_ref_hz"]
    w_out = 2 * np.pi * f_out
    s = 2 * np.pi * F_XTAL_AMP * f_ref / 2           # crystal slope at the crossing, V/s

    def dcc_hp(fs, sv):                             # the DCC loop's high-pass on the threshold
        return sv * fs ** 2 / (fs ** 2 + lp["f_dcc_hz"] ** 2)
    out = {}
    # crystal: phase x (f_out / f_xtal)^2
    out["crystal"] = crystal_ssb(f) * (2 * f_out / f_ref) ** 2 * t2
    # slicer and corrector: REF timing (s^2/Hz) -> output phase, L = (w_out)^2 S_t / 2
    fs, s1, s2 = parts["slicer"]
    out["slicer"] = 0.5 * w_out ** 2 * sampled(f, fs, dcc_hp(fs, s1), f_ref, alternate=True) / s ** 2 * t2
    out["slicer2"] = 0.5 * w_out ** 2 * sampled(f, fs, s2, f_ref) / s ** 2 * t2
    fc, sc = parts["corrector"]
    out["corrector"] = 0.5 * w_out ** 2 * sampled(f, fc, dcc_hp(fc, sc), f_ref, alternate=True) / s ** 2 * t2
    # detector: held variance per sample, white at f_ref, in oscillator radians
    out["detector"] = 0.5 * (2 * parts["detector"] / f_ref) / lp["kpd_v_per_rad"] ** 2 * t2
    # pump: gated current noise, d S_white + d^2 S_flicker, over K_d
    fp, sp = parts["pump"]
    d = lp["pulse_s"] * f_ref
    sw = float(loginterp([1e8], fp, sp)[0])
    sfl = np.maximum(loginterp(f, fp, sp, below="hold") - sw, 0.0)
    out["pump"] = 0.5 * (d * sw + d * d * sfl) / lp["kd_a_per_rad"] ** 2 * t2
    # filter: VCTRL noise through 2 pi K_vco / s, closed loop 1 / (1 + H)
    ff, sf = parts["filter"]
    out["filter"] = 0.5 * loginterp(f, ff, sf, below="hold") * (lp["kvco_hz_per_v"] / f) ** 2 * hp2
    # oscillator through the high-pass
    out["oscillator"] = parts["oscillator"](f) * hp2
    # output buffer: its node noise sampled at each rising edge, over its slope
    fb, sb, slope = parts["outbuf"]
    out["outbuf"] = 0.5 * w_out ** 2 * sampled(f, fb, sb, f_out) / slope ** 2
    for k, v in out.items():
        if not np.all(np.isfinite(v)) or np.any(v < 0):
            raise BudgetError("source %s: invalid spectrum" % k)
    return out


def summarise(lp, spectra, f=GRID, band=BAND):
    lp = check_loop(lp)
    res = {}
    var = {}
    for k, v in spectra.items():
        var[k] = jitter_s(f, v, lp["f_out_hz"], band) ** 2
        res["%s_fs" % k] = 1e15 * math.sqrt(var[k])
    total = math.sqrt(sum(var.values()))
    res["jitter_ps"] = total * 1e12
    for k in var:
        res["%s_share_pct" % k] = 100 * var[k] / total ** 2
    res["largest"] = largest(var)
    return res


def jitter(loop, workdir, log):
    """Run the noise decks at the corner in workdir and return jitter_ps, each source's fs and
    share (% of the variance), the largest source and the spectra."""
    lp = check_loop(loop)
    os.makedirs(workdir, exist_ok=True)
    if log is None:
        def log(msg):
            print("# " + msg, file=sys.stderr)
    osc_ssb, osc = oscillator(lp, workdir, log)
    parts = {
        "oscillator": osc_ssb,
        "slicer": slicer(lp, workdir, log),
        "corrector": corrector(lp, workdir, log),
        "detector": detector(lp, osc["vcm"], workdir, log),
        "pump": pump(lp, osc["vcm"], workdir, log),
        "filter": filt(lp, workdir, log),
        "outbuf": outbuf(lp, osc, workdir, log),
    }
    spectra = budget_from(lp, parts)
    res = summarise(lp, spectra)
    res["f_hz"] = GRID
    res["spectra"] = spectra
    res["f_osc_hz"] = osc["f0"]
    return res


LABELS = {"crystal": "crystal x64", "slicer": "slicer, pair", "slicer2": "slicer, 2nd stage",
          "corrector": "DCC corrector",
          "detector": "detector (kT/C)", "pump": "pump", "filter": "filter", "oscillator":
          "oscillator", "outbuf": "output buffer"}


def plot(res, path, corner, note=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    f = res["f_hz"]
    total = sum(res["spectra"].values())
    for k, v in res["spectra"].items():
        ax.semilogx(f, 10 * np.log10(np.maximum(v, 1e-30)), lw=1.2,
                    label="%s %.0f fs" % (LABELS.get(k, k), res["%s_fs" % k]))
    ax.semilogx(f, 10 * np.log10(total), "k", lw=2, label="total %.0f fs" % (1e3 * res["jitter_ps"]))
    ax.set_xlim(f[0], f[-1])
    top = 10 * np.log10(total.max())
    ax.set_ylim(top - 70, top + 5)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) at 3.2 GHz (dBc/Hz)")
    ax.set_title("Phase noise by source, %s, 10 kHz-50 MHz (generated by make budget)%s"
                 % (corner, "\n" + note if note else ""), fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left", ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main():
    c = spicerun.corner()
    log = lambda s: print("# " + s, flush=True)
    loop = dict(TT_LOOP)
    log("loop: the architecture's tt values (K_d 3.9 uA/rad at G = 01, K_vco 76 MHz/V, R 8 k, "
        "C1 80 p, C2 4 p), band 6 at VCTRL 0.66 V: the model's loop fit is not passed in here")
    res = jitter(loop, os.path.join(c["dir"], "budget"), log)
    print("jitter_ps = %.4f" % res["jitter_ps"])
    for k in res["spectra"]:
        print("%s_fs = %.1f" % (k, res["%s_fs" % k]))
        print("%s_share_pct = %.1f" % (k, res["%s_share_pct" % k]))
    log("largest source: %s; limit %.1f ps rms" % (res["largest"], LIMIT_PS))
    plot(res, os.path.join(c["dir"], "phase_noise.png"), c["name"],
         "loop: the architecture's tt values (K_d 3.9 uA/rad, K_vco 76 MHz/V, 8 k, 80 p, 4 p)")
    spicerun.print_runs()
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "budget bench")
