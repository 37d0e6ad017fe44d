# ------------------------------------------------------------------------------------------
# settle.py -- lock from kept codes, phase step against the model
# ------------------------------------------------------------------------------------------
import concurrent.futures
import math
import os
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))
import fit  # noqa: E402
import phasestep  # noqa: E402
import pllmeas  # noqa: E402
import settlemeas  # noqa: E402
import spicerun  # noqa: E402

F_REF = 100e6
T_REF = 1.0 / F_REF
F_TARGET = 32 * F_REF
T0 = 5e-9                 # the ideal source's first rising edge
T_HIGH = 3.0e-9           # REF high (the doubler's 3.1 ns at tt)
# time step at most 30 ps: at 40 ps the detector's held voltage and the locked phase are the
# step's, not the circuit's: at fs_cold the held SP - SN scattered 0.09 V rms from cycle to
# cycle and PHOK toggled in lock (30 and 20 ps: within 0.006 V, PHOK steady); at tt the loop
# settled 4.2 ps away from its point after the phase step, where a type-2 loop returns. The
# locked timing error against 20 ps: 0.6 ps at tt, 5.3 ps at fs_cold (its detector flatter).
# CPU a simulated us in lock, against 40 ps: +8 % at fs_cold (20 ps: +60 %), about +30 % at
# tt (20 ps: about +95 %); bypass changes nothing there (20 ps without it: the same figures,
# 9 % more CPU)
MAXSTEP = 30e-12
BOUND_REF = 410           # no LOCK by here (4.1 us) fails: the logic's back-to-back 0.8 us
                          # windows give LOCK at 2.385 us at the earliest, 3.985 us after two
                          # failed windows; the run stops at LOCK, so the bound costs only a miss
F_OFFSET = 1e6            # VCTRL's start: this far above the locked frequency
PHASE_ERR = 100e-12       # the oscillator's start: this far ahead of the lock point
PULL_TOL = 7.5e-12        # pulled in: within 0.15 rad of the lock point (lockdet's half-width)
K_STEP = 10               # REF edges k >= K_STEP are late by STEP_PS
STEP_PS = 20.0
STEP_SPAN = 1e-6          # compared over this long after the step
STEP_CYCLES = K_STEP + 100
CAL_DT = 12.5e-12         # the sweep's timing error falls this much a REF cycle
CAL_CYCLES = 18           # cycles 2..17 sweep about 250 down to 60 ps after REF's edge (REF
CAL_E0 = 345e-12          # lags the ideal edge 60-90 ps), about every corner's lock point
                          # (104-200 ps); CAL_E0 is the first timing error after the ideal edge


# ---- oscillator (model/fit.py oscillator(): the kept band and its tuning curve) ----------

def osc_freq(osc, v):
    dv = v - 0.9
    return osc["fc"] * (1 + osc["k1"] * dv + osc["k2"] * dv * dv + osc["k3"] * dv ** 3)


def osc_kvco(osc, v):
    dv = v - 0.9
    return osc["fc"] * (osc["k1"] + 2 * osc["k2"] * dv + 3 * osc["k3"] * dv * dv)


def osc_vctrl(osc, f):
    """VCTRL where the fitted curve gives f, within the pump's range 0.4-1.4 V (bisection)."""
    lo, hi = 0.4, 1.4
    if not osc_freq(osc, lo) <= f <= osc_freq(osc, hi):
        raise spicerun.SimError("band %d does not reach %.4f GHz within 0.4-1.4 V"
                                % (osc["code"], f / 1e9))
    for _ in range(60):
        m = 0.5 * (lo + hi)
        lo, hi = (m, hi) if osc_freq(osc, m) < f else (lo, m)
    return 0.5 * (lo + hi)


def trim_code(kvco):
    """G that the logic's trim takes for this K_vco (pll_ctrl: 00 from 87.5 MHz/V, 01 from
    70.8, 10 from 58.3, 11 below)."""
    k = kvco / 1e6
    return 0 if k >= 87.5 else 1 if k >= 70.8 else 2 if k >= 58.3 else 3


def place(f, t_cross):
    """Initial phase state ph0 (turns) that puts a falling zero crossing of the phase state,
    running at f from t = 0, at t_cross (fnom t + ph = 0.5 mod 1 there, fnom = 3.2 GHz), and
    phc, the total phase fnom t + ph at that crossing modulo 32: CKDIV rises there."""
    ph0 = 0.5 - f * t_cross
    ph0 -= math.floor(ph0)
    phc = ph0 + f * t_cross
    return ph0, phc - 32 * math.floor(phc / 32)


def phase_lag(raw, zc):
    """Lag (s) of the tank's falling zero crossings zc behind the phase state's (its source
    impedance into the tank's loads)."""
    t = raw["time"]
    tot = F_TARGET * t + raw["v(xvco.ph)"]
    lags = []
    for z in zc:
        target = math.floor(float(np.interp(z, t, tot))) + 0.5
        i = int(np.searchsorted(tot, target))
        if 0 < i < len(t):
            tp = t[i - 1] + (target - tot[i - 1]) * (t[i] - t[i - 1]) / (tot[i] - tot[i - 1])
            lags.append(z - tp)
    if not lags:
        raise spicerun.SimError("no phase-state crossings to compare with the tank's")
    return float(np.median(lags))


# ---- decks -----------------------------------------------------------------------------------
# every run starts in place (.ic on VCTRL, C1 and the phase; the bias at its operating point),
# with no PRESET phase; a run whose .ic ngspice dropped fails

def ref_edges_ideal(cycles, k_step=None, step=0.0):
    """Rising edges of the ideal REF source, those from k_step on late by step."""
    return [T0 + k * T_REF + (step if k_step is not None and k >= k_step else 0.0)
            for k in range(cycles)]


# REF: an ideal pulse through the doubler's last two inverters (dbl_slicer XI3, XI4, in core()),
# with the toggle's input inverter on REF
def ref_source(vdd, edges):
    pts = ["0 0"]
    for t in edges:
        pts.append("%.9e 0 %.9e %g %.9e %g %.9e 0" % (t - 25e-12, t + 25e-12, vdd,
                                                      t + T_HIGH - 25e-12, vdd,
                                                      t + T_HIGH + 25e-12))
    return "Vrin rin 0 PWL(%s)" % " ".join(pts)


def core(osc, vdd, phc):
    """pll_core in transistors (bias, sspd_cp, lpf, pfd, dzcp, lockdet), its REF driver and
    loads, the oscillator (model/vco_ph.va fitted at the corner to the oscillator bench's runs,
    vco.measure) and the phase divider."""
    b = [(osc["code"] >> k) & 1 for k in (3, 2, 1, 0)]
    v = lambda x: vdd if x else 0.0
    # CKDIV: an exact divide-by-32 of the oscillator's phase state (a B-source), not the XSPICE
    # divider: that adc_bridge at 3.2 GHz took Newton iterations from 4.0 to 7.3 a time point
    # (ngspice's rusage counts, at tt). It rises on the sampled crossing (no divider delay),
    # inside the dead zone.
    # CPU, 150 ns of the lock run at tt: 85.6 s (76 % device load, 10 % factor, 3 % solve, 4.3
    # iterations a point). Saved with one block at a time replaced by a stub or its
    # model/blocks_bhv.spice stand-in: lockdet 40 s, sspd_cp 24 s (its detector 17 s, its pump
    # 7 s), dzcp 22 s, bias 15 s, pfd 12 s; the logic (d_cosim), the REF driver, the CKDIV
    # B-source and the oscillator each within the machine's run-to-run noise (+-10 %)
    return f"""
.include {os.path.join(spicerun.ROOT, 'model', 'blocks_bhv.spice')}
Vdd VDD 0 {vdd}
Vben BIAS_EN 0 {vdd}
Vb3 B3 0 {v(b[0])}
Vb2 B2 0 {v(b[1])}
Vb1 B1 0 {v(b[2])}
Vb0 B0 0 {v(b[3])}
* REF: the doubler's last two inverters (dbl_slicer XI3, XI4); the toggle's input on REF
XI3p n3 rin VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1
XI3n n3 rin 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XI4p REF n3 VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=2
XI4n REF n3 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1
Cw_n3 n3 0 2f
XTp rb REF VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1
XTn rb REF 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
xcore REF BIAS_EN G1 G0 PRESET PSEL1 PSEL0 FLL_EN SS_EN CKDIV INDZ PHOK VCTRL VCOP VCON
+ IB_VCO IB_DBL IB_INT VHALF VDD 0 pll_core
* the oscillator's and doubler's bias outputs sink into 0.7 V stand-ins
Vibv IB_VCO 0 0.7
Vibd IB_DBL 0 0.7
Vibi IB_INT 0 0.7
Cli INDZ 0 5f
Clk PHOK 0 5f
xvco VCOP VCON VCTRL B3 B2 B1 B0 0 VDD VDD 0 vco_bhv ftop={osc['ftop']:.7e} rstep={osc['rstep']:.7e}
+ k1={osc['k1']:.7e} k2={osc['k2']:.7e} k3={osc['k3']:.7e} amp={osc['amp']:.4f} vcm={osc['vcm']:.4f}
Cw_vcop VCOP 0 60f
Cw_vcon VCON 0 60f
* CKDIV rises where the phase state passes phc + 32 n turns
Bck CKDIV 0 V = {vdd / 2} + {vdd / 2} * tanh(60 * sin(6.283185307179586 * (3.2e9 * time + v(xvco.ph) - {phc:.6f}) / 32))
"""


def control(name, tstop, osdi, extra=""):
    # bypass=1: devices whose terminal voltages have not moved are not re-evaluated (the bias,
    # the idle pump and logic cells): half the load time at the same time points and iterations
    # (1.1 us step run at tt: 346 against 740 s of load at 35 ps)
    return f"""
.option method=trap klu bypass=1
.control
pre_osdi {osdi}
set num_threads=1
set xtrtol=7
{extra}
tran 1p {tstop:.5e} 0 {MAXSTEP:.3e}
rusage all
set filetype=binary
write {name}.raw
.endc
"""


def cal_body(osc, vdd, osdi, g, e0_ideal, vct, f):
    """VCTRL held: the oscillator free at f, its timing error falling CAL_DT a cycle."""
    ph0, _ = place(f, T0 + e0_ideal)
    g1, g0 = (g >> 1) & 1, g & 1
    save = "v(ref) v(vcop) v(vcon) i(vm) v(xcore.sp) v(xcore.sn) v(xvco.ph)"
    return (core(osc, vdd, 0.0) + ref_source(vdd, ref_edges_ideal(CAL_CYCLES + 2)) + f"""
Vg1 G1 0 {vdd * g1}
Vg0 G0 0 {vdd * g0}
Vpr PRESET 0 0
Vps1 PSEL1 0 0
Vps0 PSEL0 0 0
Vfll FLL_EN 0 0
Vss SS_EN 0 {vdd}
Vct vh 0 {vct:.6f}
Vm vh VCTRL 0
.ic v(xvco.ph)={ph0:.6f}
.save {save}
""" + control("cal", T0 + (CAL_CYCLES + 1) * T_REF + 0.5e-9, osdi))


def lock_body(osc, vdd, osdi, vvp, vstart, ph0, phc):
    edges = ref_edges_ideal(BOUND_REF + 2)
    # the logic: pll_ctrl through d_cosim (benches/pll_ctrl_cosim.sv, START=1); CLK_XTAL a
    # 50 MHz square on every other REF edge
    return (core(osc, vdd, phc) + ref_source(vdd, edges) + f"""
* the logic: pll_ctrl from the handover (START=1), kept band and trim
Vx CLKX 0 PULSE(0 {vdd} {T0 - 25e-12:.4e} 50p 50p {T_REF - 50e-12:.4e} {2 * T_REF:.4e})
Vrst RSTN 0 {vdd}
Vmiss MISS 0 0
Aadc [MISS PHOK INDZ RSTN CKDIV CLKX] [d5 d4 d3 d2 d1 d0] sadc
.model sadc adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12)
Alg [d5 d4 d3 d2 d1 d0] [o20 o19 o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] slg
.model slg d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=1e-11
Adac [o9 o10 o11 o12 o13 o14 o15 o17] [G0 G1 PRESET PSEL0 PSEL1 FLL_EN SS_EN LOCK] sdac
.model sdac dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1e-16 t_rise=2e-11 t_fall=2e-11)
.ic v(VCTRL)={vstart:.6f} v(xcore.xlpf.nz)={vstart:.6f} v(xvco.ph)={ph0:.6f}
.save v(ref) v(vcop) v(vcon) v(vctrl) v(ckdiv) v(indz) v(phok) v(lock) v(ss_en) v(fll_en) v(xvco.ph)
+ v(xcore.sp) v(xcore.sn)
""" + control("lock", edges[-1], osdi, "stop when v(lock) > %g" % (vdd / 2)))


def step_body(osc, vdd, osdi, g, vlock, ph0, phc):
    edges = ref_edges_ideal(STEP_CYCLES + 1, K_STEP, STEP_PS * 1e-12)
    g1, g0 = (g >> 1) & 1, g & 1
    return (core(osc, vdd, phc) + ref_source(vdd, edges) + f"""
Vg1 G1 0 {vdd * g1}
Vg0 G0 0 {vdd * g0}
Vpr PRESET 0 0
Vps1 PSEL1 0 0
Vps0 PSEL0 0 0
Vfll FLL_EN 0 0
Vss SS_EN 0 {vdd}
.ic v(VCTRL)={vlock:.6f} v(xcore.xlpf.nz)={vlock:.6f} v(xvco.ph)={ph0:.6f}
.save v(ref) v(vcop) v(vcon) v(vctrl) v(xvco.ph)
""" + control("step", edges[-1] + 0.5e-9, osdi))


# ---- runs ------------------------------------------------------------------------------------

LOGIC_NODES = ("indz", "phok", "xcore.up", "xcore.dn")


def false_op(sol, vdd):
    """True when a logic output of the core sits between 10 % and 90 % of the supply in the
    transient's operating point (no static logic node rests there)."""
    for n in LOGIC_NODES:
        if n not in sol:
            raise spicerun.SimError("operating point: no node %s in the log" % n)
        if 0.1 * vdd < sol[n] < 0.9 * vdd:
            return True
    return False


def run(name, body):
    """Run one deck; a run whose .ic the transient operating point dropped fails. Returns the
    raw vectors and the run's entry in spicerun.RUNS (CPU seconds, the kernel's count for the
    ngspice process, and its transient's timepoints, iterations and rejected steps)."""
    c = spicerun.corner()
    deck = spicerun.write_deck(name, body, parents=("pll.spice",), title="settle bench: " + name)
    text = spicerun.run(deck, refuse=r"Transient op started")
    if false_op(spicerun.initial_solution(text), c["vdd"]):
        # with bypass, true gmin stepping can stop on a false operating point (ff_cold's cal:
        # INDZ, UP and DN at mid-supply, C1's node at 0.12 V, 0.6 mA into VCTRL); without it the
        # same deck finds the true one, so the run is repeated without bypass
        print("# %s: false operating point with bypass (a logic node between the rails); "
              "run again without it" % name)
        deck = spicerun.write_deck(name + "_nobypass", body.replace(" bypass=1", ""),
                                   parents=("pll.spice",), title="settle bench: " + name)
        text = spicerun.run(deck, refuse=r"Transient op started")
        if false_op(spicerun.initial_solution(text), c["vdd"]):
            raise spicerun.SimError("%s: a logic node between the rails at the operating point"
                                    % name)
    rname = os.path.basename(deck)[:-3]
    entry = [e for e in spicerun.RUNS if e["name"] == rname][-1]
    if "iterations" not in entry:
        raise spicerun.SimError("%s: no rusage totals in the log" % name)
    return spicerun.read_raw(os.path.join(c["dir"], name + ".raw")), entry


def check_ic(raw, name, want):
    for vec, v in want.items():
        got = float(raw[vec][0])
        if abs(got - v) > 1e-3:
            raise spicerun.SimError("%s: %s starts at %.4f, not its .ic %.4f" % (name, vec, got, v))


def errors(raw, vdd):
    t = raw["time"]
    ref = spicerun.crossings(t, raw["v(ref)"], vdd / 2)
    ref = ref[ref < t[-1] - 1e-9]          # an edge needs two crossings after it
    return t, ref, pllmeas.timing_errors(t, raw["v(vcop)"] - raw["v(vcon)"], ref)


def calibrate(osc, vdd, osdi, g, log):
    """Lock point (timing error after REF's edge), REF's delay and K_d from a sweep with VCTRL
    held and the oscillator CAL_DT a cycle fast: the pump's charge in each REF cycle."""
    f = F_TARGET * (1 + CAL_DT / T_REF)
    vct = osc_vctrl(osc, f)
    raw, ru = run("cal", cal_body(osc, vdd, osdi, g, CAL_E0, vct, f))
    t, ref, err = errors(raw, vdd)
    if len(ref) < CAL_CYCLES + 1:
        raise spicerun.SimError("cal: %d REF edges, expected %d" % (len(ref), CAL_CYCLES + 1))
    # the pump's charge into VCTRL leaves through the held source: -i(vm)
    qcum = -np.concatenate([[0.0], np.cumsum(0.5 * (raw["i(vm)"][1:] + raw["i(vm)"][:-1])
                                             * np.diff(t))])
    es, qs = [], []
    for k in range(2, CAL_CYCLES):
        es.append(err[k])
        qs.append(float(np.interp(ref[k + 1] - 1e-9, t, qcum) - np.interp(ref[k] - 1e-9, t, qcum)))
    for e, q in zip(es, qs):
        log("cal: timing error %.1f ps, pump charge %.2f fC" % (e * 1e12, q * 1e15))
    e_lock, dq = settlemeas.lock_point(es, qs)
    delay = float(np.median(ref[:CAL_CYCLES] - np.array(ref_edges_ideal(CAL_CYCLES))))
    return {"e_lock": e_lock, "ref_delay": delay, "lag": phase_lag(raw, ref + err),
            "kd": settlemeas.kd_a_per_rad(dq, F_TARGET, T_REF), "ru": ru}


def compile_logic(code, g):
    c = spicerun.corner()
    vvp = os.path.join(c["dir"], "settle_ctrl.vvp")
    rtl = sorted(os.path.join(spicerun.ROOT, "rtl", n) for n in os.listdir(
        os.path.join(spicerun.ROOT, "rtl")) if n.endswith(".sv"))
    subprocess.run(["iverilog", "-g2012", "-P", "pll_ctrl_cosim.START=1",
                    "-P", "pll_ctrl_cosim.BAND=%d" % code, "-P", "pll_ctrl_cosim.TRIM=%d" % g,
                    "-o", vvp, os.path.join(spicerun.ROOT, "benches", "pll_ctrl_cosim.sv")] + rtl,
                   check=True)
    return vvp


def compile_osc():
    c = spicerun.corner()
    osdi = os.path.join(c["dir"], "vco_ph.osdi")
    subprocess.run(["openvaf", os.path.join(spicerun.ROOT, "model", "vco_ph.va"), "-o", osdi],
                   check=True, stdout=subprocess.DEVNULL)
    return osdi


def step_and_model(osc, vdd, osdi, g, vlock, ph_lock, phc_lock, log):
    """The transistors' phase step, then the model's."""
    step = run("step", step_body(osc, vdd, osdi, g, vlock, ph_lock, phc_lock))
    return step, model_step(osc, g, log)


def model_step(osc, g, log):
    """The model's phase step at this corner (model/phasestep.py: its own fits of the detector
    and pump and of the filter, on this run's oscillator fit): (t, err), or the exception."""
    try:
        fits = phasestep.measure(log, parts=("kd", "filt"), osc=osc)
        return phasestep.phase_step(fits, step_ps=STEP_PS, cycles=STEP_CYCLES, k_step=K_STEP,
                                    g=g, workdir=os.path.join(spicerun.corner()["dir"], "model"))
    except Exception as e:                     # reported after the lock run's figures
        return e


def main():
    t_wall = time.time()
    log = lambda s: print("# " + s, flush=True)
    c = spicerun.corner()
    vdd = c["vdd"]
    osc = fit.oscillator(log)
    vlock = osc_vctrl(osc, F_TARGET)
    kvco = osc_kvco(osc, vlock)
    g = trim_code(osc_kvco(osc, vdd / 2))
    vstart = vlock + F_OFFSET / kvco
    log("fit: band %d, VCTRL %.4f V at 3.2 GHz, K_vco %.1f MHz/V there, G %d%d"
        % (osc["code"], vlock, kvco / 1e6, g >> 1, g & 1))
    osdi = compile_osc()
    vvp = compile_logic(osc["code"], g)
    n_fit = len(spicerun.RUNS)
    cal = calibrate(osc, vdd, osdi, g, log)
    e_lock, rd = cal["e_lock"], cal["ref_delay"]
    log("cal: lock point %.2f ps after REF, REF %.1f ps after the ideal edge, the tank %.1f ps "
        "behind the phase state, K_d %.2f uA/rad"
        % (e_lock * 1e12, rd * 1e12, cal["lag"] * 1e12, cal["kd"] * 1e6))
    t_lock = T0 + rd + e_lock - cal["lag"]
    ph_lock, phc_lock = place(F_TARGET, t_lock)
    ph_start, phc_start = place(osc_freq(osc, vstart), t_lock - PHASE_ERR)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        f_lock = pool.submit(run, "lock", lock_body(osc, vdd, osdi, vvp, vstart, ph_start,
                                                    phc_start))
        f_step = pool.submit(step_and_model, osc, vdd, osdi, g, vlock, ph_lock, phc_lock, log)
        lraw, lru = f_lock.result()
        (sraw, sru), model = f_step.result()
    check_ic(lraw, "lock", {"v(vctrl)": vstart})
    check_ic(sraw, "step", {"v(vctrl)": vlock})

    print("band = %d" % osc["code"])
    print("trim = %d" % g)
    print("kvco_mhz_v = %.2f" % (kvco / 1e6))
    print("vctrl_lock_v = %.4f" % vlock)
    print("vctrl_start_v = %.4f" % vstart)
    print("lock_point_ps = %.2f" % (e_lock * 1e12))
    print("kd_ua_rad = %.3f" % (cal["kd"] * 1e6))
    # CPU seconds, the kernel's count for each ngspice process (spicerun.RUNS): the oscillator's
    # fit, the cal, lock and step runs, the model's fits and phase step; the bench's total
    # includes the compilers
    # (a run repeated without bypass counts both of its runs)
    own = {"cal": [], "lock": [], "step": [], "model": []}
    for e in spicerun.RUNS[n_fit:]:
        own.get(e["name"].replace("_nobypass", ""), own["model"]).append(e["cpu_s"])
    print("fit_cpu_s = %.0f" % sum(e["cpu_s"] for e in spicerun.RUNS[:n_fit]))
    for name, ru in (("cal", cal["ru"]), ("lock", lru), ("step", sru)):
        print("%s_cpu_s = %.0f" % (name, sum(own[name])))
        for key in ("timepoints", "iterations", "rejected"):
            print("%s_%s = %d" % (name, key, ru[key]))
    print("model_cpu_s = %.0f" % sum(own["model"]))
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("bench_cpu_s = %.0f" % (total.ru_utime + total.ru_stime))

    # lock: LOCK's first rise; pull-in: from the REF edge after which the timing error stays
    # within PULL_TOL of the lock point to the run's end, whatever PHOK says
    tl = lraw["time"]
    lk = spicerun.crossings(tl, lraw["v(lock)"], vdd / 2)
    _, lref, lerr = errors(lraw, vdd)
    phok = np.interp(lref + 8e-9, tl, lraw["v(phok)"]) > vdd / 2
    held = np.interp(lref + 1.5e-9, tl, lraw["v(xcore.sp)"] - lraw["v(xcore.sn)"])
    t_in = settlemeas.pull_in(lref, lerr, e_lock, PULL_TOL)
    if t_in is not None:
        print("pullin_us = %.3f" % (t_in * 1e6))
    log("lock run: %d REF cycles, PHOK high in %d; at the end: timing error %+.1f ps from the "
        "lock point, held SP - SN %.3f V, VCTRL %.4f V"
        % (len(lref), int(np.count_nonzero(phok)), (lerr[-1] - e_lock) * 1e12, held[-1],
           float(lraw["v(vctrl)"][-1])))
    for k in range(0, len(lref), 25):
        log("lock run: edge %d at %.2f us: error %+.1f ps, held %.3f V, PHOK %d, VCTRL %.4f V"
            % (k, lref[k] * 1e6, (lerr[k] - e_lock) * 1e12, held[k], phok[k],
               float(np.interp(lref[k], tl, lraw["v(vctrl)"]))))
    if len(lk):
        print("lock_us = %.3f" % (lk[0] * 1e6))

    # the step: timing errors at REF's edges, relative to the last one before the step
    _, ref, err = errors(sraw, vdd)
    if len(ref) < STEP_CYCLES:
        raise spicerun.SimError("step: %d REF edges, expected %d" % (len(ref), STEP_CYCLES))
    rel = err - err[K_STEP - 1]
    print("step_pre_drift_ps = %.2f" % (float(np.max(np.abs(rel[:K_STEP]))) * 1e12))
    print("step_peak_ps = %.2f" % (float(np.max(np.abs(rel[K_STEP:]))) * 1e12))
    ok = True
    if isinstance(model, Exception):
        print("settle bench: the model's phase step failed: %s" % model, file=sys.stderr)
        ok = False
    else:
        t_m, e_m = (np.asarray(x, dtype=float) for x in model)
        try:
            print("model_error_pct = %.2f" % settlemeas.model_error_pct(
                ref, err, t_m, e_m, ref[K_STEP], t_m[K_STEP], span=STEP_SPAN, period=T_REF))
        except ValueError as e:
            print("settle bench: model against transistors: %s" % e, file=sys.stderr)
            ok = False
        for k in range(K_STEP - 1, min(len(e_m), len(rel)), 10):
            log("step: edge %d: transistors %+.2f ps, model %+.2f ps" % (
                k, rel[k] * 1e12, (e_m[k] - e_m[K_STEP - 1]) * 1e12))
    print("wall_s = %.0f" % (time.time() - t_wall))
    if not len(lk):
        print("settle bench: no LOCK within %d REF cycles" % BOUND_REF, file=sys.stderr)
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    spicerun.bench_main(main, "settle bench")
