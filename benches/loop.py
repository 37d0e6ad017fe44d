"""loop bench: the whole transistor loop, started in lock, for ten reference cycles.

At its corner (every leaf is transistors, wired by top/doubler.spice and top/pll.spice):
 1. band and VCTRL for 3.2 GHz: the oscillator bench's own runs (benches/vco.py measure(): the
    oscillator, coil and estimated tank loads) pick the band nearest 3.2 GHz at 0.9 V and give
    K_vco and a first VCTRL;
 2. the doubler's duty-cycle loop settled from reset at 50 % crystal duty (pllruns.doubler_state),
    kept as the corrector's settled value; the oscillator's slow nodes (tail mirror, tail,
    varactor taps and gates, bank switches) at their oscillating steady state, from a 600 ns run
    of the oscillator with the bias block (vco_state), once at the first VCTRL for the phase run
    and once at the corrected VCTRL for the lock runs: they take some 500 ns to settle after
    start-up, and the frequency moves 6.7 MHz meanwhile (docs/failures/vco-slow-start-in-loop.md);
 3. a phase run of the whole pll, crystal running, sampling loop off: the tank's frequency with
    its real loads (VCTRL is then moved by the difference over K_vco), its phase, and the
    detector's held voltage at REF's edges, which gives the sampling instant;
 4. a first lock run, five reference cycles: the same deck with VCTRL corrected, the tank's
    start-up kick moved so that its falling zero crossing meets the sampling instant, the
    sampling loop on (SS_EN high), DCC_HOLD low (the corrector tracks in lock, finding R1), the
    FLL off, the gate open into 200 fF per output. The detector's held voltage against the
    timing error at REF's edges gives the timing error at which the held voltage is zero (the
    sine fit of step 3 sees the detector's asymmetric characteristic from four edges only), and
    the tank's mean frequency against VCTRL's mean gives the last VCTRL correction;
 5. the lock run: the same again with both corrections, for ten reference cycles after the first.

Prints phase_spread_ps: the spread (largest minus smallest) of the oscillator's timing error at
REF's rising edges over cycles 5-10 (cycle k begins at REF's k-th rising edge; a static offset,
the sampler's delay, is not an error), and power_mw: the supply's mean power over those cycles,
every transistor block included.
"""
import math
import os
import time

import numpy as np

import pllmeas
import pllruns
import spicerun
import vco

FIRST_EDGE = 5e-9          # the crystal's first slicing instant, with XTAL_PHASE = 90 deg
CYCLES = 10
T_KICK = 0.1e-9
MAXSTEP = 4e-12            # 78 steps a cycle; the phase and lock runs share it, so the
                           # integrator's frequency warp (about 0.05 %) is the same in both


def kick(td):
    # about 2.4 pC across the tank: it starts near its full swing
    return "Ik VCON VCOP PULSE(0 20m %.6e 20p 20p 120p 1)" % td


T_VCO = 600e-9             # the oscillator's slow nodes settle within ~500 ns of start-up
T_AVG = 3.125e-9           # their means over the last ten cycles


def vco_nodes():
    """The oscillator's internal nodes, read from blocks/vco.spice (ports excluded)."""
    nodes, ports = set(), set()
    with open(os.path.join(spicerun.ROOT, "blocks", "vco.spice")) as f:
        for line in f:
            tok = line.split("$")[0].split(";")[0].split()
            if not tok or tok[0].startswith("*"):
                continue
            if tok[0].lower() == ".subckt":
                ports = {t.lower() for t in tok[2:]}
                continue
            if tok[0].startswith(".") or tok[0].startswith("+"):
                continue
            k = tok[0][0].upper()
            if k == "X":
                n = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
                nodes.update(t.lower() for t in tok[1:n - 1])
            elif k in "CR":
                nodes.update(t.lower() for t in tok[1:3])
    return sorted(nodes - ports - {"0"})


def vco_state(code, vctrl, tag):
    """Mean levels of the oscillator's internal nodes over its last ten cycles of a T_VCO run
    (oscillator, coil, the tank's estimated loads, IB_VCO from the bias block at this corner)."""
    c = spicerun.corner()
    vdd = c["vdd"]
    b3, b2, b1, b0 = pllruns.bits(code)
    v = lambda x: vdd if x else 0.0
    nodes = vco_nodes()
    meas = "\n".join("meas tran m_%s avg v(xvco.%s) from=%.5e to=%.5e"
                      % (n, n, T_VCO - T_AVG, T_VCO) for n in nodes)
    echo = "\n".join("echo \"ic_%s = $&m_%s\"" % (n, n) for n in nodes)
    body = f"""
Vdd VDD 0 {vdd}
Ven EN 0 {vdd}
Vps1 PSEL1 0 0
Vps0 PSEL0 0 0
xbias EN PSEL1 PSEL0 IB_VCO ibd ibi ibc ibf VHALF VPRE VDD 0 bias
* the bias outputs that this run does not use sink into diode-like 0.7 V stand-ins
Vibd ibd 0 0.7
Vibi ibi 0 0.7
Vibc ibc 0 0.7
Vibf ibf 0 0.7
Vct VCTRL 0 {vctrl:.6f}
Vb3 B3 0 {v(b3)}
Vb2 B2 0 {v(b2)}
Vb1 B1 0 {v(b1)}
Vb0 B0 0 {v(b0)}
xvco VCOP VCON VCTRL B3 B2 B1 B0 IB_VCO EN VDD 0 vco
xcoil VCOP VCON 0 coil
Clp VCOP 0 {vco.LOAD_F:.4e}
Cln VCON 0 {vco.LOAD_F:.4e}
{kick(T_KICK)}
.option method=trap
.control
set num_threads=1
tran 5p {T_VCO:.4e} {T_VCO - T_AVG - 1e-9:.4e} 5p
{meas}
{echo}
.endc
"""
    deck = spicerun.write_deck(tag, body, title="the oscillator's slow nodes at steady state")
    vals = spicerun.values(spicerun.run(deck))
    missing = [n for n in nodes if "ic_" + n not in vals]
    if missing:
        raise spicerun.SimError("%s: no mean for %s" % (tag, ", ".join(missing)))
    return {n: vals["ic_" + n] for n in nodes}


def pll_run(name, code, vctrl, state, td, ss_en, t_end, vstate):
    c = spicerun.corner()
    vdd = c["vdd"]
    ics = ["v(VCTRL)=%.6f" % vctrl, "v(xpll.xcore.xlpf.nz)=%.6f" % vctrl]
    ics += ["v(xpll.xdbl.%s)=%.6f" % (n, v) for n, v in sorted(state.items())]
    ics += ["v(xpll.xvco.%s)=%.6f" % (n, v) for n, v in sorted(vstate.items())]
    ic_lines = "\n".join(".ic " + s for s in ics)
    body = f"""
Vdd VDD 0 {vdd}
Vx XTAL 0 SIN({pllruns.xtal_mean(vdd)} {pllruns.XTAL_AMP} {pllruns.F_XTAL} 0 0 {pllruns.XTAL_PHASE})
{pllruns.pll_controls(vdd, code, ss_en=ss_en)}
{kick(td)}
{ic_lines}
.save v(VCOP) v(VCON) v(VCTRL) v(xpll.ref) v(xpll.xcore.sp) v(xpll.xcore.sn) i(Vdd)
.option method=trap klu
.control
set num_threads=1
tran 1p {t_end:.4e} 0 {MAXSTEP:.2e}
set filetype=binary
write {c['dir']}/{name}.raw
.endc
"""
    deck = spicerun.write_deck(name, body, parents=("doubler.spice", "pll.spice"))
    # the start in lock is the .ic above: a run whose operating point needed ngspice's transient
    # operating point, which drops them, would not start in lock (ff_cold and fs_cold:
    # docs/failures/loop-operating-point-ff-cold.md), so it fails at once
    spicerun.run(deck, refuse=r"Transient op started")
    return spicerun.read_raw("%s/%s.raw" % (c["dir"], name))


def sampling_instant(ref, held, a, per):
    """The sampling instant after REF's edge (s) and the detector's gain (V/rad), from the held
    voltages at REF edges while the tank runs free with falling crossings at a + n per.

    The held voltage is G sin(2 pi (t_zc - t_s) / per) near a falling crossing t_zc, with the
    sampling instant t_s = REF + d. The tank runs a few MHz off 3.2 GHz here, so its phase
    against REF moves from edge to edge, which tells the two sides of a peak apart; d is found
    by a scan over one period (0.1 ps steps, a count) with G fitted at each step (G > 0)."""
    best = None
    for d in np.arange(0.0, per, 0.1e-12):
        x = np.sin(2 * math.pi * (a - (ref + d)) / per)
        den = float(np.dot(x, x))
        if den < 1e-12:
            continue
        g = float(np.dot(x, held)) / den
        if g <= 0:
            continue
        r = float(np.sum((held - g * x) ** 2))
        if best is None or r < best[0]:
            best = (r, d, g)
    if best is None:
        raise spicerun.SimError("phase run: no sampling instant fits the held voltages")
    return best[1], best[2]


def band_search(log):
    """Band nearest 3.2 GHz at 0.9 V and its tuning curve, from the oscillator bench's runs (the
    oscillator, coil and estimated tank loads, an ideal 100 uA IB)."""
    bands = vco.measure(range(16), [0.9], tag="bands")
    f09 = {k: bands[(k, 0.9)][0] for k in range(16)}
    code = min(f09, key=lambda k: abs(f09[k] - pllruns.F_TARGET))
    vs = [0.4, 0.6, 1.2, 1.4]
    curve = vco.measure([code], vs, tag="curve")
    pts = sorted([(0.9, f09[code])] + [(v, curve[(code, v)][0]) for v in vs])
    coef = np.polyfit([p[0] for p in pts], [p[1] for p in pts], 3)
    log("band search: code %d, %s GHz at %s V" % (code, [round(p[1] / 1e9, 4) for p in pts],
                                                  [p[0] for p in pts]))
    return code, coef


def solve_vctrl(coef, f_target):
    """VCTRL (0.3-1.5 V) where the fitted tuning curve gives f_target, nearest 0.9 V."""
    roots = [r.real for r in np.roots(coef - np.array([0, 0, 0, f_target]))
             if abs(r.imag) < 1e-9 and 0.3 <= r.real <= 1.5]
    if not roots:
        raise spicerun.SimError("the band does not reach %.4f GHz within VCTRL 0.3-1.5 V"
                                % (f_target / 1e9))
    return min(roots, key=lambda r: abs(r - 0.9))


def main():
    t_start = time.time()
    log = lambda s: print("# " + s, flush=True)
    c = spicerun.corner()
    code, coef = band_search(log)
    v_est = solve_vctrl(coef, pllruns.F_TARGET)
    state = pllruns.doubler_state()
    log("doubler settled: %d nodes kept" % len(state))
    vst = vco_state(code, v_est, "vcostate1")
    log("oscillator's slow nodes at %.4f V: %d kept" % (v_est, len(vst)))

    # 3. phase run: the sampling loop off
    raw = pll_run("phase", code, v_est, state, T_KICK, ss_en=0, t_end=FIRST_EDGE + 3.2 * 10e-9,
                  vstate=vst)
    t = raw["time"]
    vd = raw["v(vcop)"] - raw["v(vcon)"]
    ref = spicerun.crossings(t, raw["v(xpll.ref)"], c["vdd"] / 2)
    zc = spicerun.crossings(t, vd, 0.0, rising=False)
    n = np.arange(len(zc))                         # crossings counted from the kick
    late = zc > 10e-9
    if len(ref) < 4 or np.count_nonzero(late) < 60:
        raise spicerun.SimError("phase run: %d REF edges, %d tank crossings" % (len(ref), len(zc)))
    per, a = np.polyfit(n[late], zc[late], 1)      # zc[n] = a + n per
    f = 1.0 / per
    amp = 0.5 * (np.max(vd[t > 10e-9]) - np.min(vd[t > 10e-9]))
    held = np.interp(ref + 1.5e-9, t, raw["v(xpll.xcore.sp)"] - raw["v(xpll.xcore.sn)"])
    d, gain = sampling_instant(ref[1:], held[1:], a, per)
    # the real loads move the tuning curve by a factor: keep it, and solve for 3.2 GHz again.
    # The kick and the varactors' charge lift VCTRL a few mV for tens of ns (R C2 = 32 ns): the
    # frequency belongs to VCTRL's mean over the fitted span, not to its starting value
    v_eff = float(np.mean(raw["v(vctrl)"][t > 10e-9]))
    scale = f / np.polyval(coef, v_eff)
    v_lock = solve_vctrl(coef, pllruns.F_TARGET / scale)
    kvco = np.polyval(np.polyder(coef), v_lock) * scale
    # the tank starts at the kick: with the period 1/F_TARGET from the same start, move the
    # kick so that a falling crossing meets REF's edge plus the sampler's delay
    p_new = 1.0 / pllruns.F_TARGET
    r0 = ref[1]
    k = round((r0 + d - a) / p_new)
    delta = (r0 + d - (a + k * p_new)) % p_new
    td = T_KICK + delta
    log("phase run: %.5f GHz at %.4f V (started at %.4f V), swing %.3f V, held %s mV: sampling "
        "instant %.1f ps after REF, detector gain %.2f V/rad"
        % (f / 1e9, v_eff, v_est, amp, np.round(held * 1e3, 1), d * 1e12, gain))
    log("lock run: VCTRL %.4f V (K_vco %.1f MHz/V), kick moved by %.2f ps"
        % (v_lock, kvco / 1e6, delta * 1e12))

    # 4. first lock run: where the held voltage is zero, and the frequency at the real VCTRL
    vst = vco_state(code, v_lock, "vcostate2")
    raw = pll_run("lock1", code, v_lock, state, td, ss_en=1, t_end=FIRST_EDGE + 5.2 * 10e-9,
                  vstate=vst)
    t = raw["time"]
    ref = spicerun.crossings(t, raw["v(xpll.ref)"], c["vdd"] / 2)
    vd = raw["v(vcop)"] - raw["v(vcon)"]
    zc = spicerun.crossings(t, vd, 0.0, rising=False)
    late = zc > 10e-9
    if len(ref) < 6 or np.count_nonzero(late) < 100:
        raise spicerun.SimError("first lock run: %d REF edges, %d tank crossings" % (len(ref), len(zc)))
    err1 = pllmeas.timing_errors(t, vd, ref)[1:5]          # REF edges 2-5: two T1/T2 pairs
    held1 = np.interp(ref[1:5] + 1.5e-9, t, raw["v(xpll.xcore.sp)"] - raw["v(xpll.xcore.sn)"])
    slope = gain * 2 * math.pi / per                        # V of held voltage per s of timing error
    e0 = float(np.mean(err1) - np.mean(held1) / slope)     # timing error of a zero held voltage
    n1 = np.arange(len(zc))
    per1, _ = np.polyfit(n1[late], zc[late], 1)
    f1 = 1.0 / per1
    v1 = float(np.mean(raw["v(vctrl)"][t > 10e-9]))
    lift = v_eff - v_est                                    # the kick's lift of VCTRL, phase run
    v_lock2 = v1 + (pllruns.F_TARGET - f1) / kvco - lift
    # the new frequency moves the crossings by df/f over the time from the kick to edge 2
    dfrac = kvco * (v_lock2 - v_lock) / pllruns.F_TARGET
    shift = (e0 - err1[0]) + dfrac * (ref[1] - td)
    td2 = T_KICK + ((td - T_KICK + shift) % p_new)
    log("first lock run: errors %s ps, held %s mV: held zero at %.1f ps; %.5f GHz at mean "
        "VCTRL %.4f V; VCTRL %.4f -> %.4f V, kick moved by %.2f ps"
        % (np.round(err1 * 1e12, 1), np.round(held1 * 1e3), e0 * 1e12, f1 / 1e9, v1,
           v_lock, v_lock2, shift * 1e12))

    # 5. the lock run
    raw = pll_run("lock", code, v_lock2, state, td2, ss_en=1, t_end=FIRST_EDGE + (CYCLES - 0.8) * 10e-9,
                  vstate=vst)
    t = raw["time"]
    ref = spicerun.crossings(t, raw["v(xpll.ref)"], c["vdd"] / 2)
    if len(ref) < CYCLES:
        raise spicerun.SimError("lock run: %d REF edges, expected %d" % (len(ref), CYCLES))
    err = pllmeas.timing_errors(t, raw["v(vcop)"] - raw["v(vcon)"], ref)
    sel = err[4:CYCLES]            # REF edges 5 .. 10
    t5, t10 = ref[4], ref[CYCLES - 1]
    m = (t >= t5) & (t <= t10)
    p = -c["vdd"] * np.trapezoid(raw["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0])
    vctrl = np.interp(ref, t, raw["v(vctrl)"])
    log("lock run: timing errors at REF edges %s ps" % np.round(err * 1e12, 2))
    print("band = %d" % code)
    print("vctrl_v = %.4f" % v_lock2)
    print("kvco_mhz_v = %.2f" % (kvco / 1e6))
    print("f_phase_run_ghz = %.5f" % (f / 1e9))
    print("swing_v = %.3f" % amp)
    print("sampler_delay_ps = %.2f" % (d * 1e12))
    print("held_zero_ps = %.2f" % (e0 * 1e12))
    print("static_offset_ps = %.2f" % (float(np.mean(sel)) * 1e12))
    print("vctrl_move_mv = %.3f" % ((vctrl[CYCLES - 1] - vctrl[4]) * 1e3))
    print("phase_spread_ps = %.3f" % (pllmeas.spread(sel) * 1e12))
    print("power_mw = %.3f" % (p * 1e3))
    print("wall_s = %.0f" % (time.time() - t_start))
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "loop bench")
