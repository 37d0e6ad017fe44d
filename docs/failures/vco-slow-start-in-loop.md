# Oscillator: frequency drifts for the first 500 ns after start-up

**Seen.** Loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`), the lock run: at a
constant VCTRL (0.547 V falling 6 mV) the tank's frequency rose from 3.1992 GHz (5-15 ns after
the start-up kick) to 3.2016 GHz (85-95 ns), and its differential peak fell from 1.029 V to
0.991 V, still moving at the end. The timing error at REF's edges ramps down by ~20 ps over the
ten cycles, which the sampling loop has not yet tracked: phase_spread_ps = 18.5 against 20.

The oscillator alone (band 6, VCTRL 0.536 V, tt, ideal 100 uA into IB, 120 fF a side; a
600 ns scratch run) shows the same: 3.1913 GHz and 1.046 V peak 5-13 ns after the kick,
3.1950 GHz at 100 ns, 3.1976 GHz at 400 ns, 3.1980 GHz and 0.949 V at 590 ns.

**Cause.** Slow nodes around the core move to new DC levels once it oscillates: the tail
mirror's gate behind its 40 kOhm / 1.8 pF filter (0.775 V falling to 0.764 V), the tail itself
(0.349 V rising to 0.376 V), the varactor taps (VB1 0.840 V to 0.817 V) and the varactor gates'
DC, which are AC-coupled to the tank and biased through 10 kOhm. The tail current falls, the
swing with it, and the varactors' mean capacitance with the swing. The oscillator bench reads
each point 5-10 ns after its kick, so its band table and K_vco are of the early state, about
6.5 MHz below the settled frequency at tt.

**Fix (loop bench).** The loop bench now starts the oscillator's internal nodes at their
oscillating steady state: their means over the last ten cycles of a 600 ns run of the oscillator
with the bias block (so the tail mirror's gate sees this corner's IB_VCO) go in as `.ic`, once at
the first VCTRL for the phase run and once at the corrected VCTRL for the lock runs. At tt the
phase run then read 3.2143 GHz at 0.657 V (3.2085 GHz before), and the lock run's timing errors
over cycles 5-10 stayed within 141.5-145.4 ps: phase_spread_ps = 3.98 (18.5 before), VCTRL moved
0.5 mV (`signoff sim signoff/pll.toml loop --corner tt`).

**Still open.** The oscillator bench reads each point 5-10 ns after its kick, so its band table
and K_vco are of the early state, about 6.5 MHz low at tt; the settle bench fits its behavioural
oscillator to those runs. The slow bias also couples amplitude and frequency (about 65 MHz per
volt of peak here), a path for amplitude noise into phase noise that the noise budget must show.
