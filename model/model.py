# ------------------------------------------------------------------------------------------
# model.py -- the model bench: block fits, then the phase loop
# ------------------------------------------------------------------------------------------
"""Model bench (`signoff sim signoff/pll.toml model --corner C`, `make model CORNER=C`): the
block fits on transistors at the corner, then the phase-domain loop with them.
"""
import math
import os
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import fit  # noqa: E402
import linear  # noqa: E402
import phaseloop as loop  # noqa: E402
import phasestep  # noqa: E402
import spicerun  # noqa: E402

COLD_END = 125e-6           # cold start: the run's bound (s of simulated time; the sequence
                            # with the default windows reaches SS_EN at about 108 us)
STEP_PS = 2.0               # the bandwidth's step: small beside the detector's linear range
STEP_CYCLES = 1200          # 12 us after the step: the record settles within 2 %
LOSS_SHORT = 10e-6          # the specification's short loss
LOSS_LONG = 1e-3            # its long loss, simulated as LOSS_LONG_SIM
LOSS_LONG_SIM = 2e-6
RETURN_PHASES = [k * 33.0 / 256.0 for k in range(8)]   # of a reference period (see relock())
T_LOSS = 2.7e-6             # the crystal stops here, after LOCK and GATE from the locked
                            # start (LOCK at 2.37 us, the third lock window's end, at each
                            # corner); 4 us before (1.3 us less in each of the 16 runs)
T_LOSS_LATE = 4e-6          # the loss's start in a run again when LOCK was not in time
RELOCK_BOUND = 20e-6        # after the return: the run's bound


def linear_figures(fits, band, g):
    """The linear loop's bandwidth, peaking and phase margin with the fitted values."""
    lp = fits["lpf"]
    v = fit.osc_vctrl(fits["osc"], fit.F_TARGET, band)
    dv = 1e-3
    kvco = (fit.osc_freq(fits["osc"], v + dv, band) - fit.osc_freq(fits["osc"], v - dv, band)) / (2 * dv)
    kd = fits["kd"]["kd"][g]
    td = fits["kd"]["t_ps"] + fits["kd"]["t_pw"] / 2
    f = np.logspace(4, 8, 3000)
    h = linear.loop_h(f, kd, kvco, lp["r"], lp["c1"], lp["c2"], td=td)
    bw, pk = linear.bandwidth_peaking(f, h)
    _, pm = linear.loop_margin(kd, kvco, lp["r"], lp["c1"], lp["c2"], td=td)
    return {"bw": bw, "pk": pk, "pm": pm, "kvco": kvco, "kd": kd, "v_lock": v, "td": td}


def cold_start(log, fits, wd, vdd):
    """START = 0 from reset: returns (time to LOCK or None, band, G, handover time)."""
    vvp = loop.build_logic(wd, 0)
    osdi = loop.build_osc(wd)
    xings = loop.crystal_crossings(COLD_END)
    path = loop.deck("cold", fits, xings, COLD_END, vdd, vvp, osdi, ph0=0.0, d0=7.3,
                     stop_lock_after=0.0)
    raw = loop.run(path)
    tl = loop.crossing_time(raw, "LOCK", vdd)
    if tl is None:
        return None, None, None, None
    i = int(np.searchsorted(raw["time"], tl))
    bit = lambda n: int(raw["v(%s)" % n.lower()][i] > vdd / 2)
    band = 8 * bit("B3") + 4 * bit("B2") + 2 * bit("B1") + bit("B0")
    g = 2 * bit("G1") + bit("G0")
    tss = loop.crossing_time(raw, "SS_EN", vdd)
    return tl, band, g, tss


def step_response(log, fits, wd, band, g):
    """(bandwidth Hz, peaking dB) from a STEP_PS phase step in lock."""
    k_step = 20
    t, err = phasestep.phase_step(fits, step_ps=STEP_PS, cycles=k_step + STEP_CYCLES,
                                  k_step=k_step, workdir=wd, g=g, band=band)
    e0 = float(np.mean(err[k_step - 10:k_step]))
    shift = (err - e0) / (STEP_PS * 1e-12)
    shift[k_step:] += 1.0
    return linear.bandwidth_from_step(t, shift, k_step)


def relock(log, fits, wd, vdd, band, g, loss, p, rel=None):
    """Time (s) from the first returning crystal edge to LOCK, after a loss of `loss` seconds
    that starts at T_LOSS in a locked loop, with the crystal back p reference periods late.
    A run whose LOCK (with GATE after it) is not in by T_LOSS is run again with the loss at
    T_LOSS_LATE. rel: the doubler's release (fit.doubler_release); then (ideal, with the
    doubler): the returning REF carries the doubler's pairs, its release where the logic drops
    DCC_HOLD in the ideal run (the crystal's clock, which the logic counts, is the same in both;
    checked in the second run, within a crystal period)."""
    for t_loss in (T_LOSS, T_LOSS_LATE):
        r, t_fall = relock_run(log, fits, wd, vdd, band, g, loss, p, t_loss)
        if r != "late":
            break
        log("relock: no LOCK by %.1f us before the loss%s"
            % ((t_loss - 0.2e-6) * 1e6, ", run again" if t_loss < T_LOSS_LATE else ""))
    else:
        return None if rel is None else (None, None)
    if rel is None:
        return r
    if t_fall is None:
        raise spicerun.SimError("relock: DCC_HOLD did not fall after the return")
    r2, t_fall2 = relock_run(log, fits, wd, vdd, band, g, loss, p, t_loss, dbl=(rel, t_fall))
    if r2 == "late" or t_fall2 is None or abs(t_fall2 - t_fall) > loop.T_X / 2:
        raise spicerun.SimError("relock with the doubler's release: DCC_HOLD fell at %s, at %.3f us"
                                " in the ideal run" % ("no time" if t_fall2 is None else
                                                      "%.3f us" % (t_fall2 * 1e6), t_fall * 1e6))
    return r, r2


def relock_run(log, fits, wd, vdd, band, g, loss, p, t_loss, dbl=None):
    """relock() with the loss at t_loss: (the time, None, or "late" (no LOCK 0.2 us before the
    loss), DCC_HOLD's fall after the return or None). dbl: (the doubler's release, DCC_HOLD's
    fall that it starts at)."""
    vvp = loop.build_logic(wd, 1, band, g)
    osdi = loop.build_osc(wd)
    sim = LOSS_LONG_SIM if loss > LOSS_SHORT else loss
    xings = loop.crystal_crossings(t_loss + sim + RELOCK_BOUND, loss=(t_loss, sim, p))
    t_ret = next(t for t, _ in xings if t >= t_loss + sim)
    if dbl is not None:
        xings = loop.doubler_crossings(xings, t_ret, dbl[1], dbl[0])
    v_lock = fit.osc_vctrl(fits["osc"], fit.F_TARGET, band)
    th = fit.theta_zero(fits["kd"], g)
    ph0 = (th - (fit.F_TARGET * xings[0][0]) % 1.0) % 1.0
    extra = None
    if loss > LOSS_SHORT:
        # the leakage of the whole loss, delivered during the simulated stop
        i_x = fits["leak"]["i_a"] * (loss - sim) / sim
        extra = [(0, 0), (t_loss, 0), (t_loss + 1e-9, i_x), (t_loss + sim - 1e-9, i_x),
                 (t_loss + sim, 0)]
    name = "relock_%s_%d%s" % ("long" if loss > LOSS_SHORT else "short", int(round(p * 256)),
                               "" if dbl is None else "_dbl")
    path = loop.deck(name, fits, xings, t_loss + sim + RELOCK_BOUND, vdd, vvp, osdi, ph0=ph0,
                     d0=loop.divider_aligned(ph0, xings[0][0]), vctrl0=v_lock, i_extra=extra,
                     stop_lock_after=t_ret)
    raw = loop.run(path)
    t_fall = loop.crossing_time(raw, "DCC_HOLD", vdd, after=t_ret, rising=False)
    t_lock0 = loop.crossing_time(raw, "LOCK", vdd)
    if t_lock0 is None or t_lock0 > t_loss - 0.2e-6:
        return "late", t_fall
    t_l = loop.crossing_time(raw, "LOCK", vdd, after=t_loss + 0.1e-6)
    return (None if t_l is None else t_l - t_ret), t_fall


def main():
    t_start = time.time()
    log = lambda s: print("# " + s, flush=True)
    c = spicerun.corner()
    vdd = c["vdd"]
    wd = c["dir"]
    # block fits: band table and tuning curve (vco, coil); K_d on the tank at the oscillator's
    # swing, coarse turn and fine about the lock point (the kd bench's measurement); the filter's
    # R, C1, C2, preset, VPRE and VCTRL's leakage; the FLL's dead zone, current and INDZ
    # threshold; the lock detector's window
    fits = phasestep.measure(log)
    k = fits["kd"]
    for gc in range(4):
        print("kd_g%d_ua_per_rad = %.3f" % (gc, k["kd"][gc] * 1e6))
    print("kpd_v_per_rad = %.3f" % k["kpd_v_per_rad"])
    print("balance_v = %.4f" % k["balance_v"])

    # bandwidth and peaking on the band the search keeps (nearest 3.2 GHz at VHALF) with the
    # trim's G from the counted K_vco, as the logic sets them: a 2 ps phase step from lock, no
    # logic, beside the linear loop's. Sampling delay: the pump pulse's middle after REF's edge
    # (one pulse a cycle, not held: half a reference period reads some 5 % wider)
    band, g = fits["osc"]["code"], fit.trim_code(fits)
    print("band = %d" % band)
    print("trim_g = %d" % g)
    lin = linear_figures(fits, band, g)
    print("kvco_mhz_v = %.2f" % (lin["kvco"] / 1e6))
    print("bandwidth_linear_mhz = %.3f" % (lin["bw"] / 1e6))
    print("peaking_linear_db = %.3f" % lin["pk"])
    print("phase_margin_deg = %.1f" % lin["pm"])
    bw, pk = step_response(log, fits, wd, band, g)
    print("bandwidth_mhz = %.3f" % (bw / 1e6))
    print("peaking_db = %.3f" % pk)

    # a figure that is not reached (no LOCK within its bound) is not printed: its row fails
    # cold start at tt only (a stretch row; its 125 us run is the bench's longest)
    tl = None
    if c["name"] == "tt":
        tl, band_c, g_c, tss = cold_start(log, fits, wd, vdd)
    if c["name"] != "tt":
        log("cold start: run at tt only")
    elif tl is None:
        log("cold start: no LOCK within %.0f us" % (COLD_END * 1e6))
    else:
        log("cold start: LOCK at %.2f us, band %d, G %d%d, SS_EN at %.2f us"
            % (tl * 1e6, band_c, g_c >> 1, g_c & 1, tss * 1e6))
        print("cold_start_us = %.2f" % (tl * 1e6))
        if (band_c, g_c) != (band, g):
            log("cold start: the logic kept band %d and G %d, the fits give band %d and G %d"
                % (band_c, g_c, band, g))

    # relock from the kept codes (START = 1): the 1 ms loss compressed into a 2 us stop, the
    # measured leakage scaled so VCTRL droops by its 1 ms amount; the crystal returns at 8
    # phases, k 33/256 of a reference period (the oscillator's phase steps 1/8 turn). Each
    # return twice: REF's edges ideal, and carrying the doubler's hold and release measured
    # at the corner (the loss bench's 0.2 us stop at a positive peak, duty 0.55: the integrator
    # undoes its overrun and parks within ~40 ns, so a longer stop adds VC's droop alone).
    # relock_us, the specification's relock, is the worse of the two: the loop's reference is
    # the doubler's REF
    rel = fit.doubler_release(log)
    # the same run is the loss bench's at a peak stop, duty 0.55 (row dcc_loss_release)
    print("dbl_worst_ps = %.1f" % (rel["worst_s"] * 1e12))
    times, times_dbl = {}, {}
    for loss in (LOSS_SHORT, LOSS_LONG):
        for p in RETURN_PHASES:
            r, rd = relock(log, fits, wd, vdd, band, g, loss, p, rel=rel)
            times[(loss, p)], times_dbl[(loss, p)] = r, rd
            show = lambda x: ("no LOCK within %.0f us" % (RELOCK_BOUND * 1e6) if x is None
                              else "%.3f us" % (x * 1e6))
            log("relock after %g us, return %.3f period: %s; with the doubler's release: %s"
                % (loss * 1e6, p, show(r), show(rd)))
    # a relock not reached within its bound is not printed: its row fails
    if all(v is not None for v in times.values()):
        print("relock_ideal_us = %.3f" % (linear.worst(times.values()) * 1e6))
    if all(v is not None for v in times_dbl.values()):
        print("relock_dbl_us = %.3f" % (linear.worst(times_dbl.values()) * 1e6))
    if all(v is not None for v in list(times.values()) + list(times_dbl.values())):
        print("relock_us = %.3f" % (linear.worst(list(times.values()) + list(times_dbl.values())) * 1e6))

    if c["name"] == "tt":
        import budget
        lp = fits["lpf"]
        loopd = {"kd_a_per_rad": lin["kd"], "kvco_hz_per_v": lin["kvco"], "r_ohm": lp["r"],
                 "c1_f": lp["c1"], "c2_f": lp["c2"], "n": 32, "f_ref_hz": fit.F_REF,
                 "f_out_hz": fit.F_TARGET, "band": band, "vctrl_v": lin["v_lock"],
                 "kpd_v_per_rad": k["kpd_v_per_rad"], "pulse_s": k["t_pw"], "g_code": g}
        res = budget.jitter(loopd, os.path.join(wd, "budget"), log)
        print("jitter_ps = %.4f" % res["jitter_ps"])
    spicerun.print_runs()          # each run's CPU seconds (cpu_s_NAME) and its step counts
    print("wall_s = %.0f" % (time.time() - t_start))
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "model bench")
