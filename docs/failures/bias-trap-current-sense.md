# bias bench: currents read through voltage sources carried trap ringing

**Seen.** A start-up deck of the bias (tt, trap, 10 ns maximum step) read IB_VCO through its
0 V source as 101.1 uA at 4.9 us and 100.3 uA at 9.9 us with every node voltage equal to
six digits; with `method=gear` both read 100.33 uA, and with a 2 ns maximum step the gap
shrank but stayed.

**Cause.** Trapezoidal integration keeps an undamped alternating error in capacitor currents
after a step (here EN's); a source's branch current sums those capacitor currents, so it
was off by ~1 % depending on the step's parity. That is as large as the 1 % band of
`startup_us`.

**Fix.** The bench reads the diode-loaded currents as the voltage across 100 Ohm sense
resistors (algebraic, no integration history); the DC-swept copy and averages (power,
`off_ua`) still use sources, which is exact in DC and cancels in an average.
