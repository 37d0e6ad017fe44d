# ------------------------------------------------------------------------------------------
# loop.py -- the whole transistor loop, ten reference cycles in lock
# ------------------------------------------------------------------------------------------
import math
import threading
import time

import numpy as np

import pllmeas
import pllruns
import spicerun
import vco

FIRST_EDGE = 5.4e-9        # REF's first edge: the crystal's first slicing instant (XTAL_PHASE
                           # = 90 deg) plus the pin's RC
CYCLES = 10
T_KICK = 0.1e-9
MAXSTEP = 6.25e-12         # 50 steps a cycle; every pll run shares it, so the integrator's
                           # frequency warp (under 0.1 %) is the same in all. 8 ps would save
                           # ~25 % of CPU but moves VCTRL 33 mV and the spread up to +1.0 ps
LOCK1_CYCLES = 4.2         # the first lock run (5.2 before: VCTRL 0.3 mV lower, kick 0.1 ps, tt)
OFFSET = 5e-12             # the deliberate start offsets of the two side runs
T_OFFSET_RUN = FIRST_EDGE + 3e-9       # REF's first edge and its pump pulse
V_BANDS = 0.9
V_CURVE = [0.4, 0.6, 1.2, 1.4]


def kick(td):
    # about 2.4 pC across the tank: it starts near its full swing
    return "Ik VCON VCOP PULSE(0 20m %.6e 20p 20p 120p 1)" % td


def vco_start(states, code, vctrl):
    """The oscillator's start at vctrl, interpolated between the two nearest measured points."""
    vs = sorted(v for (k, v) in states if k == code)
    lo = max([v for v in vs if v <= vctrl] or vs[:1])
    hi = min([v for v in vs if v >= vctrl] or vs[-1:])
    a, b = states[(code, lo)], states[(code, hi)]
    w = 0.0 if hi == lo else (vctrl - lo) / (hi - lo)
    return {n: a[n] + w * (b[n] - a[n]) for n in a}


def pll_run(name, code, vctrl, state, td, ss_en, t_end, vstart, guess=None):
    """The whole pll from the given start, every leaf in transistors (top/doubler.spice,
    top/pll.spice), the crystal through 200 Ohm into 2 pF at XTAL: its vectors and its log.
    guess, the phase run's
    initial solution, goes in as .nodeset on the nodes with no .ic and no source: the operating
    point then takes ~40 Newton iterations instead of ~800 of gmin stepping (25-30 s a run),
    and gives the same solution (to 1e-10 V, tt)."""
    c = spicerun.corner()
    vdd = c["vdd"]
    ics = ["v(VCTRL)=%.6f" % vctrl, "v(xpll.xcore.xlpf.nz)=%.6f" % vctrl,
           "v(VCOP)=%.6f" % vstart["cm"], "v(VCON)=%.6f" % vstart["cm"]]
    ics += ["v(xpll.xdbl.%s)=%.6f" % (n, v) for n, v in sorted(state.items())]
    ics += ["v(xpll.xvco.%s)=%.6f" % (n, v) for n, v in sorted(vstart.items()) if n != "cm"]
    ic_lines = "\n".join(".ic " + s for s in ics)
    sources = f"""
Vdd VDD 0 {vdd}
{pllruns.xtal_source(vdd)}
{pllruns.pll_controls(vdd, code, ss_en=ss_en)}
{kick(td)}"""
    fixed = {s.split("=")[0][2:-1].lower() for s in ics}
    for line in sources.splitlines():
        if line[:1] in "Vv":
            fixed.update(n.lower() for n in line.split()[1:3])
    ns_lines = "\n".join(".nodeset v(%s)=%.6g" % (n, v) for n, v in sorted((guess or {}).items())
                          if n not in fixed)
    body = f"""{sources}
{ic_lines}
{ns_lines}
.save v(VCOP) v(VCON) v(VCTRL) v(CKDIV) v(xpll.ref) v(xpll.xcore.sp) v(xpll.xcore.sn) i(Vdd)
.option method=trap klu
.control
set num_threads=1
tran 1p {t_end:.4e} 0 {MAXSTEP:.2e}
set filetype=binary
write {c['dir']}/{name}.raw
rusage all
.endc
"""
    deck = spicerun.write_deck(name, body, parents=("doubler.spice", "pll.spice"))
    # the start in lock is the .ic above: a run whose operating point needed ngspice's transient
    # operating point, which drops them, would not start in lock (ff_cold and fs_cold:
    # docs/failures/loop-operating-point-ff-cold.md), so it fails at once
    log = spicerun.run(deck, refuse=r"Transient op started")
    return spicerun.read_raw("%s/%s.raw" % (c["dir"], name)), log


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


def band_search(log, states):
    """Band nearest 3.2 GHz at 0.9 V and its tuning curve, from the oscillator bench's runs (the
    oscillator, coil and estimated tank loads, IB from the bias block)."""
    bands = vco.measure(range(16), [V_BANDS], tag="bands", bias=True, states=states)
    f09 = {k: bands[(k, V_BANDS)][0] for k in range(16)}
    code = min(f09, key=lambda k: abs(f09[k] - pllruns.F_TARGET))
    curve = vco.measure([code], V_CURVE, tag="curve", bias=True, states=states)
    pts = sorted([(V_BANDS, f09[code])] + [(v, curve[(code, v)][0]) for v in V_CURVE])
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


def side_by_side(*jobs):
    """Run the given functions at once, each in its own thread (each starts its own ngspice
    process); return their results in order, or raise the first failure."""
    out, err = [None] * len(jobs), [None] * len(jobs)

    def wrap(i, fn):
        try:
            out[i] = fn()
        except Exception as e:         # re-raised below, in the bench's own thread
            err[i] = e
    threads = [threading.Thread(target=wrap, args=(i, fn)) for i, fn in enumerate(jobs)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    for e in err:
        if e is not None:
            raise e
    return out


def held_at(raw, ref):
    """The detector's held SP - SN 1.5 ns after each REF edge."""
    t = raw["time"]
    if len(ref) == 0 or ref[-1] + 1.5e-9 > t[-1]:
        raise spicerun.SimError("held voltage: a REF edge too near the run's end")
    return np.interp(ref + 1.5e-9, t, raw["v(xpll.xcore.sp)"] - raw["v(xpll.xcore.sn)"])


def falling_crossings(raw):
    return spicerun.crossings(raw["time"], raw["v(vcop)"] - raw["v(vcon)"], 0.0, rising=False)


def main():
    t_start = time.time()
    log = lambda s: print("# " + s, flush=True)
    c = spicerun.corner()
    vdd = c["vdd"]
    states = {}
    # 1. band and VCTRL for 3.2 GHz from the oscillator bench's own runs (benches/vco.py
    # measure(), IB from the bias block), each point's start near its oscillating steady state
    # (the slow bias nodes of the varactors, bank and tail mirror at their operating point, tail
    # and tank common mode at the oscillation's mean), which every later run takes as .ic,
    # interpolated to its VCTRL; beside it, in a second process, the doubler's duty-cycle loop
    # settled (pllruns.doubler_state)
    (code, coef), state = side_by_side(lambda: band_search(log, states), pllruns.doubler_state)
    log("doubler settled: %d nodes kept; REF's T1 - T2 %s ps over its runs, VC - VHALF %.3f mV"
        % (len(state), pllruns.DOUBLER_INFO["dt_ps"], pllruns.DOUBLER_INFO["vc_mv"]))
    v_est = solve_vctrl(coef, pllruns.F_TARGET)

    # 2. phase run, the sampling loop off: the tank's frequency with its real loads (VCTRL then
    # moves by the difference over K_vco) and the detector's held voltage at REF's edges, which
    # gives the sampling instant
    raw, phase_log = pll_run("phase", code, v_est, state, T_KICK, ss_en=0,
                             t_end=FIRST_EDGE + 3.3 * 10e-9, vstart=vco_start(states, code, v_est))
    guess = spicerun.initial_solution(phase_log)
    t = raw["time"]
    vd = raw["v(vcop)"] - raw["v(vcon)"]
    ref = spicerun.crossings(t, raw["v(xpll.ref)"], vdd / 2)
    zc = falling_crossings(raw)
    n = np.arange(len(zc))                         # crossings counted from the kick
    late = zc > 10e-9
    if len(ref) < 4 or np.count_nonzero(late) < 60:
        raise spicerun.SimError("phase run: %d REF edges, %d tank crossings" % (len(ref), len(zc)))
    per, a = np.polyfit(n[late], zc[late], 1)      # zc[n] = a + n per
    f = 1.0 / per
    amp = 0.5 * (np.max(vd[t > 10e-9]) - np.min(vd[t > 10e-9]))
    held = held_at(raw, ref)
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
    log("phase run: %.5f GHz at %.4f V (started at %.4f V; the tuning curve gave %.5f GHz), "
        "swing %.3f V, held %s mV: sampling instant %.1f ps after REF, detector gain %.2f V/rad"
        % (f / 1e9, v_eff, v_est, np.polyval(coef, v_eff) / 1e9, amp, np.round(held * 1e3, 1),
           d * 1e12, gain))
    log("lock run: VCTRL %.4f V (K_vco %.1f MHz/V), kick moved by %.2f ps"
        % (v_lock, kvco / 1e6, delta * 1e12))

    # 3. first lock run: where the held voltage is zero, and the frequency at the real VCTRL.
    # SS_EN high, DCC_HOLD low (the corrector tracks in lock, finding R1), the FLL off, the
    # gate open into 200 fF per output. The held voltage against the timing error at REF's
    # edges 2 and 3 gives the timing error of a zero held voltage; the tank's mean frequency
    # against VCTRL's mean, the last VCTRL correction
    vst = vco_start(states, code, v_lock)
    raw, _ = pll_run("lock1", code, v_lock, state, td, ss_en=1,
                     t_end=FIRST_EDGE + LOCK1_CYCLES * 10e-9, vstart=vst, guess=guess)
    t = raw["time"]
    ref = spicerun.crossings(t, raw["v(xpll.ref)"], vdd / 2)
    vd = raw["v(vcop)"] - raw["v(vcon)"]
    zc = falling_crossings(raw)
    late = zc > 10e-9              # VCTRL settles from the kick for ~40 ns: 4.2 cycles, not 2.3
    if len(ref) < 3 or np.count_nonzero(late) < 60:
        raise spicerun.SimError("first lock run: %d REF edges, %d tank crossings" % (len(ref), len(zc)))
    err1 = pllmeas.timing_errors(t, vd, ref)[1:3]          # REF edges 2-3: one T1/T2 pair
    held1 = held_at(raw, ref[1:3])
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

    # 4. the lock run, for ten reference cycles, and beside it the two runs started off lock on
    # purpose, 5 ps late and 5 ps early (the kick moved), each its own process
    vst = vco_start(states, code, v_lock2)
    t_lock = FIRST_EDGE + (CYCLES - 0.8) * 10e-9
    lock = lambda: pll_run("lock", code, v_lock2, state, td2, ss_en=1, t_end=t_lock, vstart=vst,
                           guess=guess)[0]
    offs = lambda: [pll_run(nm, code, v_lock2, state, td2 + s * OFFSET, ss_en=1,
                            t_end=T_OFFSET_RUN, vstart=vst, guess=guess)[0]
                    for nm, s in (("late", +1), ("early", -1))]
    raw, (late_raw, early_raw) = side_by_side(lock, offs)
    t = raw["time"]
    ref = spicerun.crossings(t, raw["v(xpll.ref)"], vdd / 2)
    if len(ref) < CYCLES:
        raise spicerun.SimError("lock run: %d REF edges, expected %d" % (len(ref), CYCLES))
    err = pllmeas.timing_errors(t, raw["v(vcop)"] - raw["v(vcon)"], ref)
    # phase_spread_ps: the spread (largest minus smallest) of the timing error over cycles 5-10
    # (cycle k begins at REF's k-th rising edge; a static offset, the sampler's delay, is not an
    # error)
    sel = err[4:CYCLES]            # REF edges 5 .. 10
    t5, t10 = ref[4], ref[CYCLES - 1]
    m = (t >= t5) & (t <= t10)     # power_mw: the supply's mean, every transistor block included
    p = -vdd * np.trapezoid(raw["i(vdd)"][m], t[m]) / (t[m][-1] - t[m][0])
    vctrl = np.interp(ref, t, raw["v(vctrl)"])
    ckdiv = spicerun.crossings(t, raw["v(ckdiv)"], vdd / 2)
    count = pllmeas.count_error(ref, ckdiv)     # CKDIV's rising edges minus REF's periods
    log("lock run: timing errors at REF edges %s ps; %d CKDIV edges over %d REF periods"
        % (np.round(err * 1e12, 2), len(ckdiv[(ckdiv >= ref[0]) & (ckdiv < ref[-1])]), len(ref) - 1))

    # the side runs against the lock run: the offset at REF's first edge, VCTRL after its pulse
    moves = []
    for name, r in (("late", late_raw), ("early", early_raw)):
        tr = r["time"]
        rr = spicerun.crossings(tr, r["v(xpll.ref)"], vdd / 2)
        if len(rr) < 1:
            raise spicerun.SimError("%s run: no REF edge" % name)
        e = pllmeas.timing_errors(tr, r["v(vcop)"] - r["v(vcon)"], rr[:1])
        off = float((e[0] - err[0] + p_new / 2) % p_new - p_new / 2)
        tv = rr[0] + 2e-9
        if tv > tr[-1] or tv > t[-1]:
            raise spicerun.SimError("%s run: ends before its pump pulse is read" % name)
        dv = float(np.interp(tv, tr, r["v(vctrl)"]) - np.interp(tv, t, raw["v(vctrl)"]))
        moves.append((off, dv))
        log("%s run: %+.2f ps at REF's first edge against the lock run, VCTRL %+.4f mV against "
            "it 2 ns after that edge" % (name, off * 1e12, dv * 1e3))
    # correction_sign: +1 when the late start raised VCTRL and the early one lowered it against
    # the lock run, 2 ns after REF's first edge (the way that reduces each offset), -1 when both
    # went the wrong way, 0 otherwise
    sign = pllmeas.correction_sign(moves[0][0], moves[0][1], moves[1][0], moves[1][1])

    print("band = %d" % code)
    print("vctrl_v = %.4f" % v_lock2)
    print("kvco_mhz_v = %.2f" % (kvco / 1e6))
    print("f_phase_run_ghz = %.5f" % (f / 1e9))
    print("swing_v = %.3f" % amp)
    print("sampler_delay_ps = %.2f" % (d * 1e12))
    print("held_zero_ps = %.2f" % (e0 * 1e12))
    print("static_offset_ps = %.2f" % (float(np.mean(sel)) * 1e12))
    print("vctrl_move_mv = %.3f" % ((vctrl[CYCLES - 1] - vctrl[4]) * 1e3))
    print("late_start_ps = %.2f" % (moves[0][0] * 1e12))
    print("late_vctrl_mv = %.4f" % (moves[0][1] * 1e3))
    print("early_start_ps = %.2f" % (moves[1][0] * 1e12))
    print("early_vctrl_mv = %.4f" % (moves[1][1] * 1e3))
    print("phase_spread_ps = %.3f" % (pllmeas.spread(sel) * 1e12))
    print("power_mw = %.3f" % (p * 1e3))
    print("doubler_t1_t2_ps = %.2f" % pllruns.DOUBLER_INFO["dt_ps"][-1])
    print("count_error = %d" % count)
    print("correction_sign = %d" % sign)
    spicerun.print_runs()          # cpu_s_<run>: each ngspice run's CPU seconds
    print("wall_s = %.0f" % (time.time() - t_start))
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "loop bench")
