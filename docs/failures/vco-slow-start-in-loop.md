# Oscillator: frequency drifts for the first 500 ns after start-up

**Seen.** Loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`), lock run: at a
constant VCTRL (0.547 V falling 6 mV) the tank's frequency rose from 3.1992 GHz (5-15 ns after
the kick) to 3.2016 GHz (85-95 ns) and its differential peak fell from 1.029 V to 0.991 V, still
moving at the end. The timing error at REF's edges ramped down ~20 ps over the ten cycles:
phase_spread_ps = 18.5 against 20. The oscillator alone (band 6, VCTRL 0.536 V, tt, ideal
100 uA into IB, 120 fF a side; a 600 ns scratch run): 3.1913 GHz and 1.046 V peak 5-13 ns after
the kick, 3.1950 GHz at 100 ns, 3.1976 GHz at 400 ns, 3.1980 GHz and 0.949 V at 590 ns.

**Cause.** Slow nodes move to new DC levels once the core oscillates: the tail mirror's gate
behind its 40 kOhm / 1.8 pF filter (0.775 V to 0.764 V), the tail (0.349 V to 0.376 V), the
varactor taps (VB1 0.840 V to 0.817 V) and the varactor gates, AC-coupled and biased through
10 kOhm. The tail current falls, the swing with it, and the varactors' mean capacitance with the
swing. The oscillator bench read each point 5-10 ns after its kick: its band table and K_vco
were of the early state, about 6.5 MHz below the settled frequency at tt.

**Fix (loop bench).** The oscillator's internal nodes start at their oscillating steady state
(`.ic` from their means over the last ten cycles of a 600 ns run with the bias block), at the
phase run's VCTRL and at the lock runs' corrected one. At tt the phase run read 3.2143 GHz at
0.657 V (3.2085 GHz before); the lock run's timing errors over cycles 5-10 stayed within
141.5-145.4 ps, phase_spread_ps = 3.98 (18.5 before), VCTRL moved 0.5 mV
(`signoff sim signoff/pll.toml loop --corner tt`).

**Fix (oscillator bench), the 600 ns runs gone.** None of those nodes carries DC current
through its resistor in steady oscillation, so each settles back to its operating point's level
(the gates to their taps, gt to the diode's gq); the start throws them off (tank common mode
~0.1 V and tail ~0.2 V up as the oscillation grows, carried in by the coupling capacitors and
the tail's gate-drain capacitance). benches/vco.py (settled_states()) starts every point from
.ic: those nodes at the operating point, gt at gq, the tail and the tank's common mode at their
means over 2-3 ns of a short run. Against 1.2 us runs from the operating point (tt, 120 fF a
side, 100 uA): band 6 at 0.9 V +0.04 MHz off the settled 3.22526 GHz, band 0 at 0.4 V +0.39 MHz
off 3.45067 GHz, swing within 1 mV (5-7 MHz low before); CPU 56 s at tt (39 s before). The loop
bench takes the same starts from its own band search (IB from the bias block), interpolated to
each run's VCTRL. The slow bias still couples amplitude and frequency (about 65 MHz per volt of
peak), a path for amplitude noise into phase noise that the noise budget must show.
