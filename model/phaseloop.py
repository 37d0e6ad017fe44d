# ------------------------------------------------------------------------------------------
# phaseloop.py -- the phase-domain loop deck: reference schedule, deck, run, read
# ------------------------------------------------------------------------------------------
"""The behavioural loop in ngspice, with the oscillator's phase as its state.

Oscillator: model/vco_ph.va with no waveform (amp = 0): its node ph is the excess phase, in
cycles, over the carrier f_nom = 32 f_ref, d ph/dt = f(VCTRL, B) - f_nom. Its total phase is
Phi = f_nom t + ph; a falling zero crossing of VCOP - VCON is at Phi = 1/2 (mod 1).
Reference: every edge time is written by Python (crystal crossings, a stop, a return phase, a
phase step), so the reference's own phase at REF's edge k, r_k = frac(f_nom t_k), is known: the
node RPH holds it across each edge (it changes in REF's low half, while the detector tracks).
REF, the crystal's clock and MISS are digital events (an XSPICE source file): the PFD and the
logic take them exactly, and they place no analog time points. Only while a loop runs do REF
(the detector's hold) and PULSE (the pump's window) pass through bridges to analog nodes.
Detector: tracks h(ph + RPH) while REF is low and holds at REF's rising edge; h is the held
SP - SN against the oscillator's phase at REF's edge, wrapped to one turn (frac), a table of the
transistor detector's values (fit.kd: a coarse turn and a fine sweep about the lock point). Only
its value at the edge matters, and it moves only as fast as the beat of the oscillator against
the reference, so no 3.2 GHz waveform is resolved.
Pump: during PULSE (the transistor detector's window after REF's edge, REF falling as it
ends) it drives q_G(h) / t_pulse into VCTRL, q_G the fitted charge per cycle for gain code G.
Divider: CKDIV = the sign of sin(2 pi (f_ref t + (ph + d0)/32)): the phase divided by 32,
d0 the divider's state at t = 0 (in oscillator cycles), from model/ckdiv_ph.va, which places
a time point just after each rising edge while the FLL runs.
FLL: PFD and dead-zone pump of model/blocks_bhv.spice (XSPICE, fll_bhv: UP and DN digital),
with the fitted dead zone, current and INDZ threshold. Filter: the fitted R, C1, C2, preset
switches to VPRE, and the measured leakage into VCTRL. PHOK: the held h within +-V_w of the
pump's balance point, registered in REF's high half. Logic: benches/pll_ctrl_cosim.sv
through d_cosim (Icarus).
"""
import math
import os
import re
import subprocess

import numpy as np

import fit
import spicerun

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
F_REF = fit.F_REF
T_REF = fit.T_REF
F_NOM = fit.F_TARGET
T_X = 2 * T_REF            # crystal period
T_FIRST = 5e-9              # first crystal rising crossing
T_MISS = 22.5e-9            # the doubler's MISS after this long with no REF rising edge (22.5 ns at tt)
EDGE = 40e-12               # RPH's steps
T_RAMP = 100e-12            # the ramps of the bridges that drive the detector's hold (REF)
                            # and the pump's window (PWIN); a marker bridge delayed by T_RAMP
                            # puts a time point at each ramp's end as the bridge does at its
                            # start, so the hold falls on REF's edge and the pump's charge is
                            # the window's exact area (100 ps: the fewest time points of 50,
                            # 100, 150 and 300 ps in a relock run)
GATE_DELAY = 1e-12          # bhv_and's
DSRC = ["ref", "clk", "miss", "refe", "pwine", "init"]

DIN = ["CLK_XTAL", "CKDIV", "RSTN", "INDZ", "PHOK", "MISS"]
DOUT = ["BIAS_EN", "DCC_RUN", "DCC_HOLD", "INT_RST", "DCC_REBASE", "B0", "B1", "B2", "B3", "G0",
        "G1", "PRESET", "PSEL0", "PSEL1", "FLL_EN", "SS_EN", "GATE", "LOCK", "LOL", "LOSS",
        "CAL_FAIL"]


# ---- reference -----------------------------------------------------------------------------

def crystal_crossings(t_end, step=None, loss=None):
    """Crystal crossings (time, rising?) up to t_end.

    step: (k_step, dt): crossings k_step and later arrive dt later (a reference phase step).
    loss: (t_stop, t_dur, p): no crossing in [t_stop, t_stop + t_dur); those after it arrive
    p reference periods later than the lost grid would have put them."""
    out = []
    k = 0
    while True:
        t = T_FIRST + k * T_REF
        rising = (k % 2 == 0)
        if step is not None and k >= step[0]:
            t += step[1]
        if loss is not None:
            t_stop, t_dur, p = loss
            if t >= t_stop:
                if t < t_stop + t_dur:
                    k += 1
                    continue
                t += p * T_REF
        if t > t_end:
            break
        out.append((t, rising))
        k += 1
    return out


def release_pair(rel, k, dt):
    """The doubler's pair error T1 - T2 (s) of the k-th pair (from 0) whose T1 starts dt >= 0
    after DCC_HOLD's fall, from its loss bench's release (rel: "pairs_s", the first pairs;
    "bins_s", the mean pair of successive bins of "bin_s" from the release). Past the last bin
    the last bin's value decays with the time constant of the second half of the bins, where
    they fall towards zero, and holds where they do not."""
    pairs, bins, w = rel["pairs_s"], rel["bins_s"], rel["bin_s"]
    if k < len(pairs):
        return pairs[k]
    j = int(dt // w)
    if j < len(bins):
        return bins[j]
    m = len(bins) // 2 - 1
    a, b = bins[m], bins[-1]
    if a * b > 0 and abs(b) < abs(a):
        tau = (len(bins) - 1 - m) * w / math.log(a / b)
        return b * math.exp(-(dt - (len(bins) - 0.5) * w) / tau)
    return b


def doubler_crossings(xings, t_ret, t_rel, rel):
    """Crystal crossings as the doubler's REF carries them after a return at t_ret: each falling
    crossing, which ends T1 (T rises at the crystal's rising crossings, as from reset; a stop at a
    peak or a trough loses no crossing), moves by half the pair error of the T1 that began at the
    rising crossing before it: rel["hold_s"] while DCC_HOLD is high (its fall at t_rel), then
    release_pair(). Crossings before the return, and those after it whose T1 began before it,
    stay. An unknown field or a non-finite value in rel raises ValueError."""
    vals = [rel["hold_s"], rel["bin_s"]] + list(rel["pairs_s"]) + list(rel["bins_s"])
    if not rel["bins_s"] or not all(math.isfinite(v) for v in vals) or not rel["bin_s"] > 0:
        raise ValueError("doubler release: missing or non-finite figures %r" % (rel,))
    out = []
    k = 0
    for i, (t, rising) in enumerate(xings):
        if not rising and i > 0 and xings[i - 1][1] and xings[i - 1][0] >= t_ret:
            t0 = xings[i - 1][0]
            if t0 < t_rel:
                d = rel["hold_s"]
            else:
                d = release_pair(rel, k, t0 - t_rel)
                k += 1
            t += d / 2
        out.append((t, rising))
    return out


def _pwl(points):
    return " ".join("%.14g %.9g" % (t, v) for t, v in points)


def reference_events(xings, t_end, t_ps, t_pw):
    """The reference's digital signals, as (time, column, level) events: REF (high from each
    crossing until the pump's window closes: the detector tracks while it is low), CLK (the
    crystal: high from a rising crossing to the next falling one), MISS (high from T_MISS after
    an edge until the next), and REF and PWIN (the pump's window, t_ps after REF's edge, t_pw
    long), for the bridges that drive the detector's hold and the pump, early by a gate's delay:
    REF's ramp ends on the edge (the hold), PWIN's ramps are centred on the window's times, and
    REF falls (tracking again) as PWIN's ramp ends; INIT (the PFD held reset from the start
    until 1 ns before the first edge: CKDIV's level at t = 0 is no edge)."""
    ev = [(0.0, "init", 1)]
    if xings:
        ev.append((max(xings[0][0] - 1e-9, 0.5e-9), "init", 0))
    g = GATE_DELAY
    last = None
    for t, rising in xings:
        tf = t + t_ps + t_pw             # REF falls as the pump's window closes (fewer steps)
        ev += [(t, "ref", 1), (tf, "ref", 0), (t - T_RAMP - g, "refe", 1),
               (tf - T_RAMP / 2 - g, "refe", 0), (t + t_ps - T_RAMP / 2 - g, "pwine", 1),
               (tf - T_RAMP / 2 - g, "pwine", 0),
               (t, "clk", 1 if rising else 0)]
        if last is not None and t - last > T_MISS:
            ev += [(last + T_MISS, "miss", 1), (t, "miss", 0)]
        last = t
    if last is not None and t_end - last > T_MISS:
        ev.append((last + T_MISS, "miss", 1))
    return sorted(ev, key=lambda e: e[0])


def write_events(path, events):
    """A d_source file of the events (one line a distinct time, every column's level, all 0
    before the first). Events out of time order, of an unknown column or a level other than 0
    or 1 raise ValueError."""
    lvl = {c: 0 for c in DSRC}
    lines = []
    times = []
    for t, c, v in events:
        if c not in lvl or v not in (0, 1) or not (t >= 0.0) or (times and t < times[-1] - 1e-16):
            raise ValueError("reference event (%r, %r, %r) out of order or unknown" % (t, c, v))
        lvl[c] = v
        if times and abs(t - times[-1]) < 1e-16:
            lines[-1] = (t, dict(lvl))
        else:
            times.append(t)
            lines.append((t, dict(lvl)))
    with open(path, "w") as f:
        for t, l in lines:
            f.write("%.15e %s\n" % (t, " ".join("%ds" % l[c] for c in DSRC)))


def phase_source(xings):
    """PWL of RPH (f_nom t_k mod 1 of the coming edge), changing while REF is low."""
    rph = []
    last = None
    r_prev = None
    e = EDGE / 2
    for t, rising in xings:
        r = round((F_NOM * t) % 1.0, 9) % 1.0
        if r_prev is None:
            rph = [(0, r)]
        elif abs(r - r_prev) > 1e-9:
            # change while REF is low before this edge: 3 ns after the last edge's fall
            tc = (last + 5.5e-9) if last is not None else t - 5e-9
            tc = min(tc, t - 1e-9)
            rph += [(tc - e, r_prev), (tc + e, r)]
        r_prev = r
        last = t
    return rph


# ---- deck ------------------------------------------------------------------------------------

def build_logic(workdir, start, band=6, trim=1, tag="pll"):
    """Compile benches/pll_ctrl_cosim.sv with rtl/*.sv for d_cosim; returns the .vvp path."""
    vvp = os.path.join(workdir, "%s_s%d_b%d_g%d.vvp" % (tag, start, band, trim))
    if not os.path.exists(vvp):
        rtl = sorted(os.path.join(ROOT, "rtl", f) for f in os.listdir(os.path.join(ROOT, "rtl"))
                     if f.endswith(".sv"))
        cmd = ["iverilog", "-g2012", "-P", "pll_ctrl_cosim.START=%d" % start,
               "-P", "pll_ctrl_cosim.BAND=%d" % band, "-P", "pll_ctrl_cosim.TRIM=%d" % trim,
               "-o", vvp, os.path.join(ROOT, "benches", "pll_ctrl_cosim.sv")] + rtl
        r = subprocess.run(cmd, capture_output=True, text=True)
        if r.returncode != 0:
            raise spicerun.SimError("iverilog: %s" % r.stderr.strip()[:400])
    return vvp


def build_va(workdir, name):
    """model/NAME.va compiled by OpenVAF into workdir (once); the .osdi's path."""
    osdi = os.path.join(workdir, name + ".osdi")
    if not os.path.exists(osdi):
        r = subprocess.run(["openvaf", os.path.join(HERE, name + ".va"), "-o", osdi],
                           capture_output=True, text=True)
        if r.returncode != 0:
            raise spicerun.SimError("openvaf: %s" % (r.stdout + r.stderr).strip()[:400])
    return osdi


def build_osc(workdir):
    return build_va(workdir, "vco_ph")


def deck(name, fits, xings, t_end, vdd, vvp, osdi, ph0=0.0, d0=0.0, vctrl0=None,
         i_extra=None, tmax=2e-9, stop_lock_after=None, controls=None, workdir=None):
    """Write the model's deck; returns its path. fits: the dict of model.measure(). ph0: the
    oscillator's excess phase at t = 0 (cycles); d0: the divider's state (oscillator cycles);
    vctrl0: VCTRL and C1 at t = 0 (default VHALF); i_extra: PWL points of an extra current into
    VCTRL (the 1 ms loss's leakage, compressed into a shorter stop); controls: instead of the
    logic, fixed levels of its outputs ({name: 0 or 1}, the others 0), vvp then unused;
    stop_lock_after: the run ends once LOCK is high after this time (s); tmax: the largest
    step (2 ns leaves two points in each half of CKDIV, which the logic counts; 1 ns before:
    9 % more points in a relock run). The reference's events go to NAME_ref.txt beside it."""
    osc, k, ff, lp, ld = fits["osc"], fits["kd"], fits["fll"], fits["lpf"], fits["lockdet"]
    h = vdd / 2
    dname = name.lower() + "_ref.txt"
    write_events(os.path.join(workdir or os.path.dirname(vvp), dname),
                 reference_events(xings, t_end, k["t_ps"], k["t_pw"]))
    v0 = lp["vhalf"] if vctrl0 is None else vctrl0
    hx = "pwl(v(th) - floor(v(th)), %s)" % ", ".join("%.6f, %.6f" % xy for xy in k["htab"])
    pumps = []
    for g in range(4):
        a, qm, gg = k["pump"][g]
        pumps.append("(abs(v(gs) - %d) < 0.5)*(%.6e + %.6e*tanh(%.6e*v(hs)))" % (g, a, qm, gg / qm))
    lines = ["* model loop: %s" % name,
             ".include %s" % os.path.join(HERE, "blocks_bhv.spice"),
             "Vdd VDD 0 %g" % vdd]
    lines += [
        "* reference: digital, from the edge times; the detector's hold (REF) and the pump's",
        "* window (PWIN) through bridges only while the loops run",
        "Asrc [refd clkd missd refe pwine initd] dsrc",
        ".model dsrc d_source(input_file=\"%s\")" % dname,
        "Aen [SS_EN FLL_EN] [ssd flld] bhv_adc",
        "Aon [ssd flld] lon bhv_or",
        "Arg [refe lon] refg bhv_and",
        "Apg [pwine ssd] pwg bhv_and",
        "Ara [refg] [REF] dacref",
        ".model dacref dac_bridge(out_low=0 out_high=%g out_undef=%g input_load=1e-16"
        " t_rise=%.4e t_fall=%.4e)" % (vdd, h, T_RAMP, T_RAMP),
        "Apa [pwg] [PWIN] dacpw",
        ".model dacpw dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-16"
        " t_rise=%.4e t_fall=%.4e)" % (T_RAMP, T_RAMP),
        "* markers: a time point at each ramp's end",
        "Amr refg refm dlyramp",
        "Amp pwg pwm dlyramp",
        ".model dlyramp d_buffer(rise_delay=%.4e fall_delay=%.4e input_load=1e-16)"
        % (T_RAMP, T_RAMP),
        "Amd [refm pwm] [MREF MPW] dacmk",
        ".model dacmk dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-16"
        " t_rise=1e-12 t_fall=1e-12)",
        "Rmr MREF 0 1k",
        "Rmp MPW 0 1k",
        "VRPH RPH 0 PWL(%s)" % _pwl(phase_source(xings)),
    ]
    lines += [
        "* oscillator: phase state",
        ".model vph vco_ph(fnom=%.8e ftop=%.8e rstep=%.8e k1=%.8e k2=%.8e k3=%.8e v0=0.9 vth=%g"
        " amp=0 vcm=%g rout=100)" % (F_NOM, osc["ftop"], osc["rstep"], osc["k1"], osc["k2"], osc["k3"], h, h),
        "Nosc vcop vcon VCTRL B3 B2 B1 B0 ph vph",
        "Rph ph 0 1e15",
        "Rvp vcop 0 1k",
        "Rvn vcon 0 1k",
        "* divider: the phase divided by 32",
        "Nck CKDIV ph FLL_EN ckd",
        ".model ckd ckdiv_ph(fnom=%.8e ndiv=32 d0=%.6f vdd=%g vth=%g)" % (F_NOM, d0, vdd, h),
        "* detector: h(phase at REF's edge), tracked while REF is low; on while the loop is",
        "Bth th 0 V = v(ph) + v(RPH)",
        "Bhx hx 0 V = (max(v(SS_EN), v(FLL_EN)) > %g)*(%s)" % (h, hx),
        "Brefb REFB 0 V = %g - v(REF)" % vdd,
        "Strk hx hs REFB 0 swtrk",
        ".model swtrk sw(vt=%g vh=0 ron=10 roff=1e13)" % h,
        "Chs hs 0 1p",
        "* pump: q_G(h) over the pulse, G from G1 G0",
        "Bgs gs 0 V = 2*(v(G1) > %g) + (v(G0) > %g)" % (h, h),
        "Bpump 0 VCTRL I = v(PWIN)*(v(SS_EN) > %g)*(%s)/%.6e" % (h, " + ".join(pumps), k["t_pw"]),
        "* filter, preset to VPRE, leakage",
        "R1 VCTRL nz %.6e" % lp["r"],
        "C1 nz 0 %.6e" % lp["c1"],
        "C2 VCTRL 0 %.6e" % lp["c2"],
        "Bvpre VPRE 0 V = %.6f + %.6f*(v(PSEL1) > %g) - %.6f*(v(PSEL0) > %g)"
        % (lp["vhalf"], lp["dvpre_hi"], h, lp["dvpre_lo"], h),
        "Spr1 VPRE VCTRL PRESET 0 swpre",
        "Spr2 VPRE nz PRESET 0 swpre",
        ".model swpre sw(vt=%g vh=0 ron=%.4g roff=1e13)" % (h, lp["ron"]),
        "Ilk 0 VCTRL DC %.6e" % fits["leak"]["i_a"],
    ]
    if i_extra:
        lines.append("Iex 0 VCTRL PWL(%s)" % _pwl(i_extra))
    lines += [
        "* FLL: PFD and dead-zone pump",
        "xfll refd initd CKDIV FLL_EN INDZ VCTRL VDD 0 fll_bhv trst=%.4e idz=%.6e tdz=%.4e tind=%.4e"
        " tstr=12n" % (ff["trst"], ff["idz"], ff["tdz"], ff["tind"]),
        "* PHOK: held h within +-V_w of the balance point, decided near the hold's end",
        "Bwin win 0 V = %g*(abs(v(hs) - %.6f) < %.6f)" % (vdd, ld["balance_v"], ld["vw"]),
        "Aw [win] [wind] bhv_adc",
        "Adl refd refdl dlyphok",
        ".model dlyphok d_buffer(rise_delay=%.4e fall_delay=%.4e input_load=1e-16)"
        % ((k["t_ps"] + 0.8 * k["t_pw"],) * 2),
        "Aph wind refdl NULL NULL phokd NULL dffphok",
        ".model dffphok d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0"
        " rise_delay=1e-12 fall_delay=1e-12)",
        "Aphk [phokd] [PHOK] bhv_dac",
    ]
    if controls is None:
        lines += [
            "Vrstn RSTN 0 %g" % vdd,
            "* logic through d_cosim (ivlng maps a list to a vector MSB first)",
            "Ain [INDZ RSTN CKDIV] [dindz drstn dckdiv] bhv_adc",
            "* CLK_XTAL: high at the start and falling at 17.5 ps, an input event that makes",
            "* d_cosim hand over the logic's first outputs (it acts on rising edges only; a",
            "* digital source drops events this early)",
            "Vck0 ck0 0 PWL(0 %g 15p %g 20p 0)" % (vdd, vdd),
            "Ack0 [ck0] [ck0d] bhv_adc",
            "Ack [ck0d clkd] clkx bhv_or",
            "Alg [missd phokd dindz drstn dckdiv clkx] [%s] lgc" % " ".join("o%d" % i for i in range(20, -1, -1)),
            "* its outputs 1 ps after its inputs (d_cosim's default 1 ns put the oscillator on",
            "* band 0 for the first 1 ns: a third of a turn off the locked start)",
            ".model lgc d_cosim simulation=\"ivlng\" sim_args=[\"%s\"] delay=1e-12" % vvp,
            "Aout [%s] [%s] bhv_dac" % (" ".join("o%d" % i for i in range(21)), " ".join(DOUT)),
        ]
    else:
        lines.append("* the logic's outputs held")
        lines += ["V%s %s 0 %g" % (n, n, vdd if controls.get(n) else 0.0) for n in DOUT]
    v0s = "%.6f" % v0
    lines.append(".ic v(VCTRL)=%s v(nz)=%s v(ph)=%.8f v(hs)=0" % (v0s, v0s, ph0))
    lines.append(".option method=trap")
    ctl = [".control", "pre_osdi %s" % osdi, "pre_osdi %s" % build_va(os.path.dirname(osdi), "ckdiv_ph"),
           "set num_threads=1", "set xtrtol=7"]
    if stop_lock_after is not None:
        lines.insert(-2, "Bstop lockafter 0 V = v(LOCK)*(time > %.9e)" % stop_lock_after)
        ctl.append("stop when v(lockafter) > %g" % h)
    ctl += ["tran 10p %.6e 0 %.3e uic" % (t_end, tmax), "rusage all",
            "set filetype=binary",
            "write %s.raw v(ph) v(VCTRL) v(REF) v(CKDIV) v(hs) v(INDZ) v(PHOK) %s" % (name, " ".join("v(%s)" % n for n in DOUT)),
            ".endc", ".end"]
    path = os.path.join(workdir or os.path.dirname(vvp), name + ".sp")
    with open(path, "w") as f:
        f.write("\n".join(lines + ctl) + "\n")
    return path


# d_cosim cannot step the logic back: where ngspice rejects an analog step after the logic has
# advanced, Icarus's shim reports a time reversal and the logic's state from there on is wrong
_REVERSAL = re.compile(r"^Error: time reversal .* in Icarus Shim VPI", re.M)
_TRAN = re.compile(r"^(tran \S+ \S+ \S+ )(\S+)( uic)$", re.M)


def run(path, retries=3):
    """Run a model deck; returns its vectors (raw file beside the deck). A run whose log shows a
    time reversal in the co-simulated logic is run again at half its largest step, up to
    `retries` times; a reversal in the last fails, as any other error does."""
    for k in range(retries + 1):
        try:
            spicerun.run(path)
            break
        except spicerun.SimError:
            with open(path[:-3] + ".log", errors="replace") as f:
                if k == retries or not _REVERSAL.search(f.read()):
                    raise
            with open(path) as f:
                deck_text = f.read()
            m = _TRAN.search(deck_text)
            if not m:
                raise
            tmax = float(m.group(2)) / 2
            print("# %s: time reversal in the co-simulated logic; run again at a %.3g ns largest "
                  "step" % (os.path.basename(path), tmax * 1e9), flush=True)
            with open(path, "w") as f:
                f.write(_TRAN.sub(lambda g: "%s%.3e%s" % (g.group(1), tmax, g.group(3)), deck_text, 1))
    return spicerun.read_raw(path[:-3] + ".raw")


def phases(raw, edges):
    """The oscillator's phase at each REF edge, theta_k = frac(f_nom t_k + ph(t_k)) (turns),
    and its timing error there: the time from the edge to the next falling zero crossing of
    VCOP - VCON (theta = 1/2), at the local frequency (s)."""
    t = raw["time"]
    e = np.asarray(edges, dtype=float)
    if len(e) == 0 or e[-1] > t[-1]:
        raise spicerun.SimError("model run: REF edges beyond the run's end (%.3f us)" % (t[-1] * 1e6))
    ph = np.interp(e, t, raw["v(ph)"])
    theta = (F_NOM * e % 1.0 + ph) % 1.0
    return theta, ((0.5 - theta) % 1.0) / F_NOM


def crossing_time(raw, name, vdd, after=0.0, rising=True):
    """First rising (or falling) crossing of v(name) through VDD/2 after `after` (s), or None."""
    t = raw["time"]
    x = spicerun.crossings(t, raw["v(%s)" % name.lower()], vdd / 2, rising=rising)
    x = x[x > after]
    return float(x[0]) if len(x) else None


def lock_state(fits, band, g, vdd):
    """VCTRL of a locked loop on `band` (the fitted oscillator at f_nom) and the oscillator's
    phase at REF's edges there (theta_lock, where the pump's charge at code g is zero)."""
    v = fit.osc_vctrl(fits["osc"], F_NOM, band)
    return v, fits["kd"]["theta_lock"]


def divider_aligned(ph0, t_edge):
    """The divider's state d0 (oscillator cycles) that puts CKDIV's rising edge on a REF edge
    at t_edge, the oscillator's excess phase being ph0 there (a locked start)."""
    return (-(F_NOM * t_edge + ph0)) % 32.0
