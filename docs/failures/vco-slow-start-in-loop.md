# Oscillator: frequency drifts for the first 100 ns after start-up (open)

**Seen.** Loop bench at tt (`signoff sim signoff/pll.toml loop --corner tt`), the lock run: at a
constant VCTRL (0.547 V falling 6 mV) the tank's frequency rose from 3.1992 GHz (5-15 ns after
the start-up kick) to 3.2016 GHz (85-95 ns), and its differential peak fell from 1.029 V to
0.991 V, still moving at the end. The timing error at REF's edges ramps down by ~20 ps over the
ten cycles, which the sampling loop has not yet tracked: phase_spread_ps = 18.5 against 20.

**Cause.** The varactors' gates are AC-coupled to the tank and biased through 10 kOhm from taps
decoupled by 2 pF; the bank's switch nodes are fed through 20 kOhm. In oscillation the
varactors and junctions rectify, and these nodes move to new DC levels with time constants of
tens to hundreds of ns. The oscillator bench reads each point 5-10 ns after its kick, so its
band table and K_vco are of the early state too.

**Next.** Start the loop bench's oscillator at its oscillating steady state (the slow nodes'
mean levels from a long oscillator-only run as `.ic`), and read the oscillator bench after the
slow nodes have settled; then look at whether the slow bias also converts amplitude noise into
phase noise (it couples amplitude and frequency: about 65 MHz per volt of peak here).
