"""Short transistor runs that the loop and settle benches make at their corner before the main run.

- doubler_state(): the doubler (with the bias block) from reset at 50 % crystal duty, run until
  its duty-cycle loop has settled; returns every node voltage inside the doubler at the end, an
  integer number of crystal periods from the start, so a later deck whose crystal has the same
  phase at t = 0 can start from it with .ic ("corrector at its settled value").
- pll_controls(): the logic's outputs as bench sources, the pins' loads and the pll.

Benches share no results: each bench calls these itself, at its own corner.
"""
import math

import numpy as np

import spicerun

F_TARGET = 3.2e9
F_XTAL = 50e6
T_XTAL = 1.0 / F_XTAL
XTAL_AMP = 0.5             # 1.0 V peak to peak
XTAL_PHASE = 90.0          # deg: t = 0 sits on the crystal's peak, between two slicing instants


def xtal_mean(vdd, duty=0.5):
    """The crystal's mean: off half the supply by the amount that gives `duty` at half the supply."""
    return vdd / 2.0 + XTAL_AMP * math.sin(math.pi * (duty - 0.5))


def bits(code):
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]


# ---------------------------------------------------------------------------------------------
# doubler settled state

DOUBLER_SETTLE_PERIODS = 50      # crystal periods from reset (1 us): at 50 % duty the corrector moves
                                 # under 1 mV, and the doubler bench settles a 78 mV move in 0.8 us


def doubler_state(periods=DOUBLER_SETTLE_PERIODS, duty=0.5):
    c = spicerun.corner()
    vdd = c["vdd"]
    body = f"""
Vdd VDD 0 {vdd}
Vx XTAL 0 SIN({xtal_mean(vdd, duty)} {XTAL_AMP} {F_XTAL} 0 0 {XTAL_PHASE})
Vrst RSTN 0 PWL(0 0 2n 0 2.1n {vdd})
Vir INT_RST 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Vhold HOLD 0 0
Ven EN 0 {vdd}
Vps1 PSEL1 0 0
Vps0 PSEL0 0 0
xbias EN PSEL1 PSEL0 ibv IB_DBL IB_INT ibc ibf VHALF VPRE VDD 0 bias
* the bias outputs that this run does not use sink into diode-like 0.7 V stand-ins
Vibv ibv 0 0.7
Vibc ibc 0 0.7
Vibf ibf 0 0.7
xdbl XTAL RSTN HOLD INT_RST IB_DBL IB_INT VHALF REF MISS VDD 0 doubler
.save all
* REF's load in the loop: the detector, the PFD and the 30 fF route
Cref REF 0 80f
* trtol=1, as the doubler bench: with the default the edges read +-10 ps of numerical noise, and
* the corrector settled 0.3 mV off (8.5 ps of T1 - T2 in the lock run, whose steps are 4 ps)
.option method=trap trtol=1
.control
set num_threads=1
tran 20p {periods * T_XTAL} 0 50p
set filetype=binary
write {c['dir']}/dblstate.raw
.endc
"""
    deck = spicerun.write_deck("dblstate", body, parents=("doubler.spice",),
                               title="doubler settled state for the loop's .ic")
    spicerun.run(deck)
    raw = spicerun.read_raw(c["dir"] + "/dblstate.raw")
    state = {}
    for name, vec in raw.items():
        if name.startswith("v(xdbl."):
            state[name[len("v(xdbl."):-1]] = float(vec[-1])
    if not state:
        raise spicerun.SimError("no doubler nodes in dblstate.raw")
    return state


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
Clm MISS 0 5f
xpll XTAL RSTN BIAS_EN DCC_HOLD INT_RST B3 B2 B1 B0 G1 G0 PRESET PSEL1 PSEL0 FLL_EN SS_EN GATE
+ CLK_XTAL CKDIV INDZ MISS CLKOUTP CLKOUTN VCTRL VCOP VCON VDD 0 pll
"""
