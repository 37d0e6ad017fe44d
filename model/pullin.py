# ------------------------------------------------------------------------------------------
# pullin.py -- sampling loop pull-in from a frequency error
# ------------------------------------------------------------------------------------------
"""Pull-in bench (`signoff sim signoff/pll.toml pullin --corner C`): findings R13 and R20.

The model's loop with this corner's fits, started as at a handover (the kept band, the trim's
G, the divider's edge aligned with REF, no logic) with the oscillator df above 32 f_ref, the FLL
off or on; it counts cycle slips and whether the loop ends locked.
"""
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import fit  # noqa: E402
import phaseloop as loop  # noqa: E402
import phasestep  # noqa: E402
import spicerun  # noqa: E402

PULL_CYCLES = 600
DF_MHZ = (0.44, 2.5, -0.9, -1.5, -2.5)   # + : the oscillator fast
PHASES = (0.0, 0.5)                      # the oscillator's phase at REF's edges, turns


def run_one(fits, wd, vdd, band, g, df, phase, fll_on, cycles=PULL_CYCLES, i_dc=0.0):
    """(slips, locked?, theta array) of one start; i_dc: a constant current into VCTRL (A)
    beside the measured leakage."""
    v0 = fit.osc_vctrl(fits["osc"], fit.F_TARGET + df, band)
    xings = loop.crystal_crossings(loop.T_FIRST + (cycles + 0.5) * fit.T_REF)[:cycles]
    ph0 = (phase - (fit.F_TARGET * xings[0][0]) % 1.0) % 1.0
    b = fit.bits(band)
    ctl = {"B3": b[0], "B2": b[1], "B1": b[2], "B0": b[3], "G1": g >> 1, "G0": g & 1,
           "SS_EN": 1, "FLL_EN": int(fll_on), "BIAS_EN": 1}
    osdi = loop.build_osc(wd)
    name = "pull_%d_%d_%d_%d" % (int(round(df / 1e3)), int(round(phase * 100)), int(fll_on),
                                 int(round(i_dc * 1e9)))
    extra = [(0, i_dc), (1.0, i_dc)] if i_dc else None
    path = loop.deck(name, fits, xings, xings[-1][0] + 3e-9, vdd, None, osdi, ph0=ph0,
                     d0=loop.divider_aligned(ph0, xings[0][0]), vctrl0=v0, controls=ctl,
                     workdir=wd, tmax=1e-9, i_extra=extra)
    raw = loop.run(path)
    t = np.array([x[0] for x in xings])
    # the oscillator's phase against the reference: f_nom t_k + ph(t_k), unwrapped turn to turn
    ph = np.interp(t, raw["time"], raw["v(ph)"])
    slips = int(round(abs(ph[-1] - ph[0]) - 0.5)) if abs(ph[-1] - ph[0]) > 0.5 else 0
    th = (fit.F_TARGET * t % 1.0 + ph) % 1.0
    # locked: the phase within 0.02 turn over the last 100 cycles
    tail = ph[-100:]
    locked = bool(np.max(tail) - np.min(tail) < 0.02)
    return slips, locked, th


def main():
    log = lambda s: print("# " + s, flush=True)
    c = spicerun.corner()
    vdd = c["vdd"]
    wd = c["dir"]
    fits = phasestep.measure(log, parts=("osc", "kd", "filt", "fll"))
    band = fits["osc"]["code"]
    g = fit.trim_code(fits)
    lp, k = fits["lpf"], fits["kd"]
    v = fit.osc_vctrl(fits["osc"], fit.F_TARGET, band)
    kvco = (fit.osc_freq(fits["osc"], v + 1e-3, band) - fit.osc_freq(fits["osc"], v - 1e-3, band)) / 2e-3
    qmax = max(abs(r[2]) for r in k["turn"]) * k["kd"][g] / k["kd"][1]
    # lock-in: K_d R K_vco, the pump's largest charge a cycle over T_ref; linear: 2 zeta wn / 2 pi
    lockin = qmax / fit.T_REF * lp["r"] * kvco
    wn = math.sqrt(k["kd"][g] * 2 * math.pi * kvco / (lp["c1"] + lp["c2"]))
    zeta = 0.5 * lp["r"] * lp["c1"] * wn
    print("trim_g = %d" % g)
    print("kd_ua_per_rad = %.3f" % (k["kd"][g] * 1e6))
    print("kvco_mhz_v = %.2f" % (kvco / 1e6))
    print("lockin_mhz = %.3f" % (lockin / 1e6))
    print("lockin_linear_mhz = %.3f" % (2 * zeta * wn / (2 * math.pi) / 1e6))
    # the pump's mean charge a cycle while the detector beats, over a turn of the phase
    grid = np.linspace(0, 1, 2001)[:-1]
    qmean = np.mean([fit.pump_curve(fit.table_eval(k["htab"], x), *k["pump"][g]) for x in grid])
    print("pump_mean_fc = %.3f" % (qmean * 1e15))
    for df in DF_MHZ:
        for fll_on in (0, 1):
            res = [run_one(fits, wd, vdd, band, g, df * 1e6, p, fll_on) for p in PHASES]
            tag = ("%g" % df).replace(".", "p").replace("-", "m")
            # the most slips over the phases; how many end locked
            print("slips_%s_fll%d = %d" % (tag, fll_on, max(r[0] for r in res)))
            print("locked_%s_fll%d = %d" % (tag, fll_on, sum(1 for r in res if r[1])))
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "pullin bench")
