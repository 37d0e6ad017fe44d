"""settle bench: handover to lock on the loop's transistor blocks with the behavioural oscillator.

At its corner:
 1. fits the behavioural oscillator (model/vco_ph.va) to that corner's transistor oscillator,
    with the oscillator bench's own runs (benches/vco.py measure(): oscillator, coil and the
    tank's loads): every band at VHALF gives the band table and the band that the band search
    keeps (the nearest to 3.2 GHz, finding R2); that band's tuning curve over VCTRL 0.4-1.4 V
    gives K_vco;
 2. runs the loop's blocks as transistors (pll_core: bias, detector, pump, filter, PFD,
    dead-zone pump) with the fitted oscillator, from handover: the band kept, VCTRL preset to
    VPRE (PRESET released at t0), FLL_EN until INDZ has held for HOLD REF cycles, then SS_EN on
    and FLL_EN off.

Three blocks run as the behavioural ones of model/blocks_bhv.spice, to keep a microseconds-long
run at 3.2 GHz within CI (a transistor run of the same span took over 40 minutes at tt):
 - the oscillator (the point of this bench), fitted as above;
 - the divider: an exact divide-by-32 of the oscillator's zero crossings; div32's speed is its
   own bench's row (fll_div32), and its few hundred ps of delay only move where the FLL parks
   the divider edge inside the dead zone;
 - REF: an ideal 100 MHz pulse train (2.5 ns high, 50 ps edges) whose edges ngspice places
   exactly; the doubler is held from step 3 on, and its timing is the doubler bench's row (a
   behavioural slicer through an XSPICE bridge moved REF's edges by up to a time step).

The time step is at most 25 ps with trtol 7 (ngspice lowers trtol to 1 for any XSPICE device,
and `xtrtol` keeps its default): the oscillator here is a phase state, so the steps do not have
to resolve a tank, only the transistor blocks' edges. Against a 10 ps step with trtol 1, over
230 ns of the sampling loop at tt, the timing errors at REF's edges moved by at most 1.5 ps and
VCTRL by 0.4 mV, and the run was 1.4 to 1.6 times faster (scratch runs, not kept).

The handover and the lock criterion live in this bench until the logic (pll_ctrl) exists:
benches/handover.v through d_cosim, and benches/pllmeas.py (40 REF cycles in a row within 20 ps,
with the divided count right, after SS_EN). HOLD is 128 REF cycles, not the architecture's 32:
INDZ's threshold sits just above the pump's dead zone (so INDZ is high whenever the pump is
silent), and 32 cycles of that window let a few MHz of frequency error through, beyond the
sampling loop's pull-in (docs/failures/settle-short-indz-hold.md). The run stops once the
detector's held voltage has stayed within 0.1 V of zero (about 5 ps) for 44 REF cycles after
SS_EN, which is past the lock window, or 400 cycles after SS_EN, or at 7 us (R12: end at lock;
a run costs a minute or more of CPU for each 0.1 us). A run with no lock by 7 us prints no lock_us
and fails, although the lock row's limit is 10 us: a lock between 7 and 10 us reads as a miss,
never the other way round; the behavioural loop locks within 3.7 us from every starting state
of `make model-sweep`.

Prints lock_us (from t0 to the end of the first lock window), handover_us and the fit.
"""
import math
import os
import subprocess
import sys
import time

import numpy as np

import pllmeas
import pllruns
import spicerun
import vco

HOLD = 128          # REF cycles of INDZ before SS_EN
WIN = 44             # REF cycles in a row with |SP - SN| < WIN_V after SS_EN: the run may stop
WIN_V = 0.1          # V: about 5 ps of timing error on the tank's 1 V swing, well inside 20 ps
RUN_AFTER = 400      # REF cycles after SS_EN at most
MAXREF = 700         # the run's bound: 7 us (see above)
T_PRESET = 30e-9     # PRESET high until t0, so VCTRL starts exactly at VPRE


def fit_oscillator(log):
    """Band table, the kept band and its tuning curve, from the oscillator bench's runs
    (benches/vco.py measure(): the transistor oscillator and coil with the tank's loads)."""
    vh = spicerun.corner()["vdd"] / 2
    table = vco.measure(range(16), [vh], tag="fitbands")
    fband = {k: table[(k, vh)][0] for k in range(16)}
    # the band search keeps the band nearest 3.2 GHz at VPRE = VHALF (finding R2)
    code = min(fband, key=lambda k: abs(fband[k] - pllruns.F_TARGET))
    rstep = ((fband[0] / fband[15]) ** 2 - 1.0) / 15.0
    vs = [0.4, 0.65, 1.15, 1.4]
    curve = vco.measure([code], vs, tag="fitcurve")
    pts = sorted([(v, curve[(code, v)][0], curve[(code, v)][1]) for v in vs] +
                 [(vh, table[(code, vh)][0], table[(code, vh)][1])])
    for v, f, a in pts:
        log("band %d at VCTRL %.3f V: %.5f GHz, swing %.3f V" % (code, v, f / 1e9, a))
    dv = np.array([p[0] for p in pts]) - 0.9
    fv = np.array([p[1] for p in pts])
    coef = np.polyfit(dv, fv, 3)           # f = fc (1 + k1 dv + k2 dv^2 + k3 dv^3)
    fc = coef[3]
    k1, k2, k3 = coef[2] / fc, coef[1] / fc, coef[0] / fc
    ftop = fc * math.sqrt(1 + rstep * code)
    return {"code": code, "ftop": ftop, "rstep": rstep, "k1": k1, "k2": k2, "k3": k3,
            "fc": fc, "amp": float(np.mean([p[2] for p in pts])), "kvco_0p9": fc * k1,
            "f_at_vhalf": fband[code]}


def main():
    t_start = time.time()
    log = lambda s: print("# " + s, flush=True)
    c = spicerun.corner()
    vdd = c["vdd"]
    fit = fit_oscillator(log)
    log("fit: code %d, f(0.9 V) %.4f GHz, k1 %.4f /V, K_vco %.1f MHz/V, swing %.3f V"
        % (fit["code"], fit["fc"] / 1e9, fit["k1"], fit["kvco_0p9"] / 1e6, fit["amp"]))

    # the behavioural oscillator and the bench's handover, built in this run's folder
    osdi = os.path.join(c["dir"], "vco_ph.osdi")
    vvp = os.path.join(c["dir"], "handover.vvp")
    subprocess.run(["openvaf", os.path.join(spicerun.ROOT, "model", "vco_ph.va"), "-o", osdi],
                   check=True, stdout=subprocess.DEVNULL)
    subprocess.run(["iverilog", "-P", "handover.HOLD=%d" % HOLD, "-P", "handover.WIN=%d" % WIN,
                    "-P", "handover.RUN=%d" % RUN_AFTER, "-P", "handover.MAXREF=%d" % MAXREF, "-o", vvp,
                    os.path.join(spicerun.ROOT, "benches", "handover.v")], check=True)

    b3, b2, b1, b0 = pllruns.bits(fit["code"])
    v = lambda x: vdd if x else 0.0
    body = f"""
.include {os.path.join(spicerun.ROOT, 'model', 'blocks_bhv.spice')}
Vdd VDD 0 {vdd}
* REF: edges at 5 ns + k 10 ns, where the crystal's crossings put them in the loop bench
Vref REF 0 PULSE(0 {vdd} 5n 50p 50p 2.45n 10n)
Vben BIAS_EN 0 {vdd}
Vb3 B3 0 {v(b3)}
Vb2 B2 0 {v(b2)}
Vb1 B1 0 {v(b1)}
Vb0 B0 0 {v(b0)}
Vg1 G1 0 0
Vg0 G0 0 {vdd}
Vpr PRESET 0 PWL(0 {vdd} {T_PRESET:.4e} {vdd} {T_PRESET + 0.1e-9:.4e} 0)
Vps1 PSEL1 0 0
Vps0 PSEL0 0 0
Clc CKDIV 0 5f
Cli INDZ 0 5f
xcore REF BIAS_EN G1 G0 PRESET PSEL1 PSEL0 FLL_EN SS_EN CKDIV INDZ VCTRL VCOP VCON
+ IB_VCO IB_DBL IB_INT VHALF VDD 0 pll_core
* the bias outputs of the oscillator and the doubler sink into 0.7 V stand-ins here
Vibv IB_VCO 0 0.7
Vibd IB_DBL 0 0.7
Vibi IB_INT 0 0.7
xdivb VCOP VCON CKDIV VDD 0 div32_bhv
* the fitted oscillator (tank impedance per side) and the tank's routes
xvco VCOP VCON VCTRL B3 B2 B1 B0 0 VDD VDD 0 vco_bhv ftop={fit['ftop']:.6e} rstep={fit['rstep']:.6e}
+ k1={fit['k1']:.6e} k2={fit['k2']:.6e} k3={fit['k3']:.6e} amp={fit['amp']:.4f} vcm={vdd / 2:.4f}
Cw_vcop VCOP 0 60f
Cw_vcon VCON 0 60f
* the bench's handover (benches/handover.v), from t0 when PRESET falls
Vt0 T0 0 PWL(0 0 {T_PRESET:.4e} 0 {T_PRESET + 0.1e-9:.4e} {vdd})
Bref refg 0 V = v(REF) * (v(T0) > {vdd / 2})
Bwin win 0 V = {vdd} * (abs(v(xcore.sp) - v(xcore.sn)) < {WIN_V})
Ah [refg INDZ win] [refd indzd wind] bhv_adc
Ahv [refd indzd wind] [flld ssd doned] hvmod
.model hvmod d_cosim simulation="ivlng" sim_args=["{vvp}"]
Aho [flld ssd doned] [fllx ssx DONE] bhv_dac
Bfll FLL_EN 0 V = v(fllx) * (v(T0) > {vdd / 2})
Bss SS_EN 0 V = v(ssx) * (v(T0) > {vdd / 2})
.ic v(VCTRL)={vdd / 2:.4f} v(xcore.xlpf.nz)={vdd / 2:.4f} v(xvco.ph)=0
.save v(VCOP) v(VCON) v(VCTRL) v(REF) v(CKDIV) v(SS_EN) v(FLL_EN) v(INDZ) v(DONE)
.option method=trap klu
.control
pre_osdi {osdi}
set num_threads=1
set xtrtol=7
stop when v(DONE) > {vdd / 2}
tran 25p {MAXREF * 10e-9 + T_PRESET:.4e} 0 25p
set filetype=binary
write {c['dir']}/settle.raw
.endc
"""
    deck = spicerun.write_deck("settle", body, parents=("pll.spice",))
    spicerun.run(deck)
    raw = spicerun.read_raw(os.path.join(c["dir"], "settle.raw"))
    t = raw["time"]
    ref = spicerun.crossings(t, raw["v(ref)"], vdd / 2)
    ck = spicerun.crossings(t, raw["v(ckdiv)"], vdd / 2)
    ss = spicerun.crossings(t, raw["v(ss_en)"], vdd / 2)
    err = pllmeas.timing_errors(t, raw["v(vcop)"] - raw["v(vcon)"], ref)
    print("band = %d" % fit["code"])
    print("kvco_mhz_v = %.2f" % (fit["kvco_0p9"] / 1e6))
    print("f_vpre_ghz = %.5f" % (fit["f_at_vhalf"] / 1e9))
    if len(ss) == 0:
        print("settle bench: INDZ never held %d REF cycles within %.2f us" % (HOLD, t[-1] * 1e6),
              file=sys.stderr)
        return 1
    print("handover_us = %.3f" % ((ss[0] - T_PRESET) * 1e6))
    tl = pllmeas.lock_time(ref, err, ck, t_from=ss[0])
    if tl is None:
        print("settle bench: no lock within %.2f us" % (t[-1] * 1e6), file=sys.stderr)
        return 1
    print("lock_us = %.3f" % ((tl - T_PRESET) * 1e6))
    print("wall_s = %.0f" % (time.time() - t_start))
    return 0


if __name__ == "__main__":
    spicerun.bench_main(main, "settle bench")
