# vco: bank switches broke the operating point at ff_cold and fs_cold

**Seen.** `signoff sim signoff/pll.toml vco --corner ff_cold` stopped: "singular matrix" in
bands.log. The operating points of the bands with B3 on (and some others) needed dynamic gmin,
true gmin and source stepping; the source stepping prints the singular-matrix warning, which the
bench's run helper rightly treats as a failure. tt, ss_hot and sf_hot ran clean.

**Cause.** A fully-on `nfet_01v8` (gate at VDD) with drain and source at 0 V, biased only
through resistors, has no Newton convergence at -40 C in the fast-NMOS corners for L = 0.15
(every W tried) and, in signoff's ngspice setup (`ngbehavior=hsa`), for L = 0.25 at W = 288 um.
Exploratory runs without signoff's `.spiceinit` passed, which first hid the L = 0.25 case.

**Fix.** The bank switches use L = 0.3 (W 42..336 um, R_on ~30 Ohm at the LSB). An op sweep
of all 16 codes at VCTRL 0.4 and 1.4 V at all five corners (build/work/vco/opff/bis2.py, with
signoff's `.spiceinit`) converges directly; the vco bench runs at all five corners. The bench
also sets `itl1=1000`, since each point's operating point starts from the previous transient's
oscillating state.
