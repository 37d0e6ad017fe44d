# xbuf: 36 % duty, then 47.5 %: a slow Schmitt and a self-bias off VDD/2

**Seen.** tt bias bench (`xbuf_duty_pct`, `xbuf_delay_ps`): (1) with a Schmitt second stage
whose window (0.45-0.71 V) sat below stage 1's rest point (0.97 V) and regular-Vt PMOS in
its pull-up, 36.3 % duty and 3.07 ns delay; (2) with lvt PMOS and a window centred on the
rest point (0.86-1.07 V), 47.5 % and 0.78 ns.

**Cause.** (1) The Schmitt's pull-up (pfet_01v8, |Vt| ~1 V against 1.8 V) rose in ~1.5 ns,
and both thresholds below the rest point cut the high time from both ends. (2) While stage 1
switches rail to rail, its feedback resistor sets the mean of its input to the mean of its
output, VDD/2 at 50 % duty; with a trip point at 0.975 V the equilibrium was ~52.6 % at
stage 1, 47.4 % at CLK_XTAL (analysis: duty error ~ (trip - VDD/2) / 3.2 V).

**Fix.** Stage 1 sized for a trip point at VDD/2 (NMOS W=1.68, lvt PMOS W=1.4, L=0.35), and a
Schmitt with lvt PMOS and a ~0.16 V window centred there. Now 50.1 % at tt, 48.0-51.1 %
over the five corners, delay 0.32-0.97 ns; with the crystal dying away the output holds its
last state, last pulse 9.5-11.3 ns wide.
