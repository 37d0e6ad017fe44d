# vco: the kit varactor replaced by kit transistors for a 5 ps step

**Seen.** The loop bench (the whole transistor loop, about 830 transistors, ~100 ns of 3.2 GHz)
at a 4 ps maximum step stopped at t = 97 ns: "-1012.42 out of range for cosh in line
b.xpll.xvco.xv1n.bcg", then "trouble with node xpll.xvco.xv1n.p2". The vco bench passed only
because it held its step at 2 ps, which the loop cannot afford.

**Cause.** The varactor sections were `sky130_fd_pr__cap_var_lvt`, whose kit model (a log-cosh
charge in series with a bias-dependent resistor with an `abs()` kink) diverges unless the step
stays at or below 2 ps (failure note "vco: the kit varactor's model diverges in a started
transient"). The block, not the bench, set the step every deck that holds it must use.

**Fix.** The three sections are inversion-mode NMOS varactors built from the kit's BSIM4
`nfet_01v8_lvt`: gate on the tank side, AC-coupled by a MIM and biased from the ladder through
10 kOhm; source and drain on VCTRL; body on VSS, so the gate never accumulates and C falls
monotonically as VCTRL rises (frequency rises with VCTRL, as before). Units W=5 L=0.5
(~20.5 fF inverted, ~5 fF depleted), sections 12:5:12 with coupling 0.93/0.39/0.93 pF, taps
0.82/1.31/1.72 V at tt (step centres near VCTRL 0.39/0.82/1.16 V); the fixed MIMs went from
19.45 to 19.4 um to keep the band table centred. The bench's step is now 5 ps.
`signoff sim signoff/pll.toml vco --corner C` at 5 ps runs clean at all five corners (39 s at
tt, 93 s for the same block at 2 ps): tuning 2.72-3.70 GHz over the corners, overlap 62 %
(ss_hot) to 97 % (ff_cold), K_vco 66-80 MHz/V at 0.9 V, 7.24 mW at tt. A 40 ns run of block
and coil at a 5 ps maximum step after a 2.4 pC kick, 120 fF per side, took 8020-8027 steps and
rejected none at every corner (an exploratory deck, build/work/vco2/run40.py, not committed;
code 0 at VCTRL 0.4 and 1.4 V, code 7 at 0.9 V, code 15 at 0.4 and 1.4 V).

**Left open.** At VCTRL 0.4 V in the highest band the top section's gate sits up to 1.82 V
above its channel in steady oscillation at tt, 1.94 V at ff_cold (VDD 1.89 V); a lower VB3
trades that for range at the top of VCTRL. The kit's quasi-static BSIM4 shows the varactors'
Q as ~400; the channel's resistance, estimated from the sheet resistance of the inverted channel (a
calculation, not a simulation), gives ~40 in inversion, which the
simulation does not see.
