# vco: first cut oscillated near 6 GHz with its tail in triode

**Seen.** First working transient (exploratory deck, tt, code 7): 5.9 GHz instead of 3.2 GHz,
0.74 V differential peak, 2.5 mA from the supply; the operating point put the tail node at 0.07 V.

**Cause.** Two sizing errors. The tank's capacitance was budgeted as if the cross-coupled pairs,
bank and varactors made up most of 2.5 pF; they made up about 0.75 pF. And at 2 mA a side the
first pair devices (NMOS 24 um, PMOS 48 um) needed 0.77 V of Vgs and 1.0 V of Vsg, leaving the
36x mirror no headroom (the diode alone needed 0.87 V at 100 uA with W/L = 12).

**Fix.** A fixed 1.55 pF differential MIM (two antiparallel 0.77 pF MIMs, symmetric) brings the
mid band to 3.2 GHz; the pairs are NMOS lvt 64 um and PMOS 128 um and the tail mirror is
16/0.5 (diode) to 576/0.5, which keeps the tail near 0.35 V in oscillation. The vco bench
(`signoff sim signoff/pll.toml vco --corner tt`) now reads 2.87-3.54 GHz with 0.95 V swing at
the 3.2 GHz band.
