# ------------------------------------------------------------------------------------------
# phasestep.py -- the model's reference phase step, for the settle bench
# ------------------------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import fit  # noqa: E402
import phaseloop as loop  # noqa: E402
import spicerun  # noqa: E402

PARTS = ("osc", "kd", "filt", "fll", "lockdet")


def measure(log, parts=PARTS, osc=None):
    """The model's block fits at the current corner, each measured now by a short transistor
    run through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the caller's bench must list the cells:
    vco, coil, bias, sspd_cp, lpf, dzcp, pfd, lockdet). parts: of PARTS ("filt" is fit.filt:
    R, C1, C2, preset, VPRE, leakage); phase_step() needs osc, kd and filt, and fll and
    lockdet, when left out, get inert stand-ins. osc: a fit.oscillator() result of this run,
    used instead of measuring it again."""
    unknown = [p for p in parts if p not in PARTS]
    if unknown:
        raise ValueError("measure: unknown parts %s" % unknown)
    out = {}
    out["osc"] = osc if osc is not None else fit.oscillator(log)
    bias = fit.bias_currents(log) if ("kd" in parts or "fll" in parts) else None
    if "kd" in parts:
        out["kd"] = fit.kd(log, out["osc"], bias=bias)
    if "filt" in parts:
        v_lock = fit.osc_vctrl(out["osc"], fit.F_TARGET)
        out["lpf"] = fit.filt(log, v_lock)
        out["leak"] = out["lpf"]["leak"]
    out["fll"] = fit.fll(log, bias=bias) if "fll" in parts else {"tdz": 1e-6, "idz": 0.0, "tind": 1e-6,
                                                      "trst": fit.FLL_TRST}
    if "lockdet" in parts:
        out["lockdet"] = fit.lockdet(log)
    elif "kd" in parts:
        out["lockdet"] = {"balance_v": out["kd"]["balance_v"], "vw": 0.1}
    return out


def phase_step(fits, step_ps=20.0, cycles=100, k_step=10, workdir=None, g=1, band=None):
    """The model's response to a reference phase step, from lock (the settle bench's row
    model_agreement).

    The loop starts locked at the corner of `fits` (measure()): the oscillator on `band`
    (default the kept band, fits["osc"]["code"]) at the VCTRL where it runs at 32 f_ref, its
    phase at REF's edges where the pump's charge per cycle is zero, pump gain code g (0..3,
    G1G0; default 01), the sampling loop on and the FLL off (as after LOCK), no logic. REF is a
    100 MHz reference; edge k_step (counted from 0) and every later one arrive step_ps later.

    Returns (t_s, err_s), numpy arrays of length `cycles`: the time of each REF rising edge (s,
    after the step as moved) and the oscillator's timing error there (s): from the edge to the
    next falling zero crossing of VCOP - VCON, as benches/pllmeas.py timing_errors(), not
    unwrapped (it stays within one oscillator period in a locked loop). workdir: where the deck
    and its raw file go (default $SIGNOFF_DIR)."""
    if not (0 < k_step < cycles):
        raise ValueError("phase_step: need 0 < k_step < cycles")
    c = spicerun.corner()
    vdd = c["vdd"]
    wd = workdir or c["dir"]
    os.makedirs(wd, exist_ok=True)
    band = fits["osc"]["code"] if band is None else band
    v_lock = fit.osc_vctrl(fits["osc"], fit.F_TARGET, band)
    th_lock = fit.theta_zero(fits["kd"], g)
    xings = loop.crystal_crossings(loop.T_FIRST + (cycles + 0.5) * fit.T_REF,
                                   step=(k_step, step_ps * 1e-12))
    xings = xings[:cycles]
    t_end = xings[-1][0] + 3e-9
    ph0 = (th_lock - (fit.F_TARGET * xings[0][0]) % 1.0) % 1.0
    b = fit.bits(band)
    ctl = {"B3": b[0], "B2": b[1], "B1": b[2], "B0": b[3], "G1": g >> 1, "G0": g & 1,
           "SS_EN": 1, "BIAS_EN": 1}
    osdi = loop.build_osc(wd)
    path = loop.deck("phasestep", fits, xings, t_end, vdd, None, osdi, ph0=ph0,
                     d0=loop.divider_aligned(ph0, xings[0][0]),
                     vctrl0=v_lock, controls=ctl, workdir=wd, tmax=0.5e-9)
    raw = loop.run(path)
    t_s = np.array([x[0] for x in xings])
    _, err = loop.phases(raw, t_s)
    return t_s, err
