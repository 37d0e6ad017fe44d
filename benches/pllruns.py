# ------------------------------------------------------------------------------------------
# pllruns.py -- the loop bench's preparatory runs and the pll's controls
# ------------------------------------------------------------------------------------------
import math
import os

import numpy as np

import spicerun

F_TARGET = 3.2e9
F_XTAL = 50e6
T_XTAL = 1.0 / F_XTAL
XTAL_AMP = 0.5             # 1.0 V peak to peak
XTAL_PHASE = 90.0          # deg: t = 0 sits on the crystal's peak, between two slicing instants
R_XTAL = 200.0             # Ohm: the crystal's source impedance (specification, Conditions)
C_XTAL = 2e-12             # F: pad and wiring at the XTAL pin


def xtal_mean(vdd, duty=0.5):
    """The crystal's mean: off half the supply by the amount that gives `duty` at half the supply."""
    return vdd / 2.0 + XTAL_AMP * math.sin(math.pi * (duty - 0.5))


def xtal_source(vdd, duty=0.5, pin="XTAL"):
    """The crystal as the specification models it: the sine through 200 Ohm into 2 pF of pad and
    wiring at the IP's pin (the RC delays it by ~0.4 ns and leaves the duty as it is)."""
    return (f"Vx xtal_src 0 SIN({xtal_mean(vdd, duty)} {XTAL_AMP} {F_XTAL} 0 0 {XTAL_PHASE})\n"
            f"Rx xtal_src {pin} {R_XTAL}\n"
            f"Cx {pin} 0 {C_XTAL}")


def bits(code):
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]


# ---------------------------------------------------------------------------------------------
# doubler settled state

DOUBLER_SETTLE_PERIODS = 12      # crystal periods of the run from reset: the fast nodes settle and
                                 # the corrector, ~130 ns into its warm-up after the reset, transfers
DOUBLER_STEP_PERIODS = 6         # crystal periods of each corrected run: T1 - T2 read over its last two
DOUBLER_STEPS = 3                # corrected runs at most
DOUBLER_DT_DONE = 5e-12          # s: |T1 - T2| that ends the corrections (a restart from .ic
                                 # alone moves it 2-4 ps)
T_STEP = 50e-12


def _doubler_deck(vdd, duty, name, periods, ics):
    """The doubler with the bias block, at trtol=1 as the doubler bench (at the default the
    edges read +-10 ps of numerical noise). Without ics: from reset (toggle held 2 ns,
    integrator cleared 20 ns). With ics ({node: V} inside the doubler): from that state."""
    if ics:
        ctl = "Vrst RSTN 0 %g\nVir INT_RST 0 0" % vdd
        ic = "\n".join(".ic v(xdbl.%s)=%.6f" % (n, v) for n, v in sorted(ics.items()))
    else:
        ctl = (f"Vrst RSTN 0 PWL(0 0 2n 0 2.1n {vdd})\n"
               f"Vir INT_RST 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)")
        ic = ""
    return f"""
Vdd VDD 0 {vdd}
{xtal_source(vdd, duty)}
{ctl}
Vhold HOLD 0 0
Ven EN 0 {vdd}
Vps1 PSEL1 0 0
Vps0 PSEL0 0 0
xbias EN PSEL1 PSEL0 ibv IB_DBL IB_INT ibc ibf VHALF VPRE VDD 0 bias
* the bias outputs that this run does not use sink into diode-like 0.7 V stand-ins
Vibv ibv 0 0.7
Vibc ibc 0 0.7
Vibf ibf 0 0.7
xdbl XTAL RSTN HOLD INT_RST 0 IB_DBL IB_INT VHALF REF MISS VDD 0 doubler
{ic}
.save all
* REF's load in the loop: the detector, the PFD, the lock detector and the 30 fF route
Cref REF 0 80f
.option method=trap trtol=1
.control
set num_threads=1
tran 20p {periods * T_XTAL} 0 {T_STEP}
set filetype=binary
write {name}.raw
rusage all
.endc
"""


def _doubler_run(name, vdd, duty, periods, ics):
    c = spicerun.corner()
    deck = spicerun.write_deck(name, _doubler_deck(vdd, duty, name, periods, ics),
                               parents=("doubler.spice",),
                               title="doubler settled state for the loop's .ic")
    spicerun.run(deck, refuse=r"Transient op started" if ics else None)
    raw = spicerun.read_raw(os.path.join(c["dir"], name + ".raw"))
    state = {n[len("v(xdbl."):-1]: float(v[-1]) for n, v in raw.items() if n.startswith("v(xdbl.")}
    for n in ("vc", "ep", "en", "t"):
        if n not in state:
            raise spicerun.SimError("%s: no v(xdbl.%s)" % (name, n))
    return state, raw


def t1_minus_t2(raw, vdd, pairs=2):
    """REF's T1 - T2 (s), the mean over the last `pairs` whole pairs: T1 is the REF period that
    starts at the edge where T rises (the crystal's rising crossing), T2 the next."""
    t = raw["time"]
    ref = spicerun.crossings(t, raw["v(ref)"], vdd / 2)
    up = np.interp(ref + 2e-9, t, raw["v(xdbl.t)"]) > vdd / 2
    starts = [k for k in range(len(ref) - 2) if up[k] and ref[k] + 2e-9 < t[-1]]
    if len(starts) < pairs:
        raise spicerun.SimError("doubler: %d whole T1/T2 pairs, expected %d" % (len(starts), pairs))
    d = [(ref[k + 1] - ref[k]) - (ref[k + 2] - ref[k + 1]) for k in starts[-pairs:]]
    return float(np.mean(d))


def doubler_state(periods=DOUBLER_SETTLE_PERIODS, duty=0.5):
    """Every node voltage inside the doubler (with the bias block; crystal duty `duty`, 50 %)
    with its duty-cycle loop settled, an integer number of crystal periods from the start (the
    crystal's phase at t = 0 is that of every loop deck), so a later deck can start from it
    with .ic ("corrector at its settled value").

    From reset the loop takes microseconds to settle (it is slow by design, ~0.4 MHz, and the
    corrector's offset must first be built up on the integrator's plates:
    docs/failures/loop-doubler-start-near-op.md). So: a run of `periods` from reset settles the
    fast nodes; then, up to DOUBLER_STEPS times, VC is moved to the level that slices the crystal
    at equal halves, VC_new = VC + (T1 - T2) / S with S = 4 / (w A) the crystal's slope (a
    sine of amplitude A at the pin), the plates' difference with it by dVC / k (the corrector's
    gain k, 1 to begin with, then the ratio measured on a step of over 20 ps), and the doubler runs on
    DOUBLER_STEP_PERIODS from that state, until |T1 - T2| < DOUBLER_DT_DONE. Returns {node: V};
    the steps and the last T1 - T2 go to DOUBLER_INFO."""
    c = spicerun.corner()
    vdd = c["vdd"]
    w = 2 * math.pi * F_XTAL
    amp = XTAL_AMP / math.sqrt(1 + (w * R_XTAL * C_XTAL) ** 2)
    slope = 4.0 / (w * amp)                      # s of T1 - T2 per V of VC
    state, raw = _doubler_run("dblreset", vdd, duty, periods, None)
    dt = t1_minus_t2(raw, vdd)
    k = 1.0
    hist = [dt]
    last = None
    for i in range(DOUBLER_STEPS):
        if abs(dt) < DOUBLER_DT_DONE:
            break
        dv = dt / slope
        if last is not None and abs(last[0]) > 20e-12:
            # the last step moved the plates by last[1] / k and VC by (dt_before - dt) / slope
            moved = (last[0] - dt) / slope
            if moved * last[1] > 0:
                k = k * moved / last[1]
        ic = dict(state)
        ic["vc"] += dv
        ic["ep"] += dv / (2 * k)
        ic["en"] -= dv / (2 * k)
        if "xcor.fo" in ic:
            ic["xcor.fo"] += dv
        last = (dt, dv)
        state, raw = _doubler_run("dblstep%d" % (i + 1), vdd, duty, DOUBLER_STEP_PERIODS, ic)
        dt = t1_minus_t2(raw, vdd)
        hist.append(dt)
    DOUBLER_INFO["dt_ps"] = [round(x * 1e12, 2) for x in hist]
    DOUBLER_INFO["vc_mv"] = 1e3 * float(raw["v(xdbl.vc)"][-1] - raw["v(vhalf)"][-1])
    DOUBLER_INFO["k"] = k
    return state


# benches share no results: each calls these runs itself, at its own corner
DOUBLER_INFO = {}


# ---------------------------------------------------------------------------------------------
# the whole pll's controls (the logic's outputs) and loads, for the loop bench

def pll_controls(vdd, code, ss_en, fll_en=0, preset=0, gate=1, g=(0, 1), hold=0):
    """The logic's outputs as bench sources (the logic is not built yet), the pins' loads and
    the pll itself."""
    b3, b2, b1, b0 = bits(code)
    v = lambda x: vdd if x else 0.0
    return f"""
Vrstn RSTN 0 {vdd}
Vben BIAS_EN 0 {vdd}
Vdh DCC_HOLD 0 {v(hold)}
Vir INT_RST 0 0
Vreb DCC_REBASE 0 0
Vb3 B3 0 {v(b3)}
Vb2 B2 0 {v(b2)}
Vb1 B1 0 {v(b1)}
Vb0 B0 0 {v(b0)}
Vg1 G1 0 {v(g[0])}
Vg0 G0 0 {v(g[1])}
Vpr PRESET 0 {v(preset)}
Vps1 PSEL1 0 0
Vps0 PSEL0 0 0
Vfll FLL_EN 0 {v(fll_en)}
Vss SS_EN 0 {v(ss_en)}
Vgate GATE 0 {v(gate)}
* loads: the output pins' 200 fF (specification), the logic's inputs
Clop CLKOUTP 0 200f
Clon CLKOUTN 0 200f
Clx CLK_XTAL 0 5f
Clc CKDIV 0 5f
Cli INDZ 0 5f
Clk PHOK 0 5f
Clm MISS 0 5f
xpll XTAL RSTN BIAS_EN DCC_HOLD INT_RST DCC_REBASE B3 B2 B1 B0 G1 G0 PRESET PSEL1 PSEL0 FLL_EN SS_EN GATE
+ CLK_XTAL CKDIV INDZ PHOK MISS CLKOUTP CLKOUTN VCTRL VCOP VCON VDD 0 pll
"""
