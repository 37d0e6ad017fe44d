# Oscillator: frequency drifts for the first 100 ns after start-up (open)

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

**Next.** Start the loop bench's oscillator at its oscillating steady state (the slow nodes'
mean levels from a 600 ns run of the oscillator with the bias block, as `.ic`; the mirror's gate
depends on the corner's IB_VCO), and read the oscillator bench after the slow nodes have settled; then look at whether the slow bias also converts amplitude noise into
phase noise (it couples amplitude and frequency: about 65 MHz per volt of peak here).
