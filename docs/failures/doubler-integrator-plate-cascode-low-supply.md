# Doubler: adjacent-period error at sf_hot once the bias block feeds the integrator

**Seen.** The doubler bench with the bias block's IB_DBL, IB_INT and VHALF in place of its 20 uA
stand-ins (`signoff sim signoff/pll.toml doubler --corner sf_hot --at duty=D`, session of
2026-12-23): dt_ps -11.25 at duty 0.45, -3.71 at 0.5, +7.82 at 0.55 against +-10 ps. The bias
block gives 23.1 uA at sf_hot (sf, 1.71 V, 105 C); the stand-ins had read -7.49 ps there.

**Cause.** The residual followed EP - EN, that is the duty's offset: the integrator's source had
lost its output resistance. A scratch deck with ideal T and TB (the plates' drift over 15 pairs at
EP - EN = +-80 mV) moved the balance by 25 ps over those 160 mV at sf_hot with 23.1 uA, against
2 ps at tt. The plate-side pfet cascode XCP2 had 0.170 V against 0.180 V of Vdsat (gm/gds 4,
against 25 at tt): its gate, a diode from VDD, falls with the supply, while the plates sat 56 mV
above vcm at 0.95 V. The same deck with an ideal sink in place of the common-mode loop's lost a
second term of the other sign, from the common-mode sense pairs, which the plates' offset from
vcm bends; it is largest at fs_cold and did not move the doubler's figures beyond +-3 ps there.

**Fix.** vcm lower (XV2, the lower diode, W 10 -> 80 um): vcm 0.81 V at tt, the plates at
0.87-0.90 V; XCP2 keeps 0.19-0.23 V at sf_hot. Doubler bench with the bias block, five corners,
duty 0.45 / 0.5 / 0.55: -3.45 to +2.68 ps (worst -3.45 at sf_hot, 0.45).

**Tried first** (same bench, five corners x three duties, and 20 samples at tt against the same
samples of the integrator before, whose sigma is 7.68 ps at 0.45 and 7.62 ps at 0.55):
1. Both pfet cascode gates raised (XB4 W 1.5 -> 5, XB6 W 1 -> 2.5): -4.23 to +3.27 ps, but the
   source XS at its Vdsat (gm/gds 6): sigma 10.5 ps at 0.55 and one sample not settled.
2. The common-mode sense tails from a wide diode of their own (the plates then 10 mV above vcm),
   with XB4 W 2, XB6 W 1.75: -3.69 to +3.51 ps, sigma 9.57 ps at 0.45: the balanced sense pairs
   pass the plates' ripple into the sink in proportion to their mismatch.
3. XB4 W 2.5 with XB6 W 2 or 1.5: -4.41 to +4.12 and -3.03 to +1.60 ps, sigma x1.17 and x1.13 of
   the same samples; XB6 W 1.25 with XV2 W 60: x1.06.
The change kept moves no bias of the source's stack: x1.05 (sigma 8.08 ps at tt, 0.45).

The bench's periodic steady state now accepts a trial only after a move of less than 0.5 mV:
after the first trial's large move one sample had read a small drift while the loop still
settled (dt 15.7, then 9.2 ps).
