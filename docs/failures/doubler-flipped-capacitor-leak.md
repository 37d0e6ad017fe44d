# Doubler: the flipped integrating capacitor leaks in proportion to its own voltage

**Seen.** Worked out on paper before the integrator was built (not simulated): the planned H-bridge
(one source, one capacitor flipped at each T edge between the source and a fixed return) drags each
plate through +-Vd at every flip. The plate's stray capacitance C_s takes C_s*Vd from Ci each time,
twice a crystal period, so R_eq = T_xtal / (2 C_s): 20 fF of switch and wiring stray gives 0.5 MOhm,
I*R_eq = 10 V against the 1.6 kV the architecture asks, a DC loop gain near 50 and ~40 ps of
residual at 45 % duty. The MIM bottom plate alone (1-2 % of Ci) is worse.

**Cause.** A fixed return node; the dual-edge doubling thesis's R_eq (its Fig. 3.12) is this leak, not the source's
output resistance.

**Fix.** `blocks/dbl_integrator.spice`: Ci floats between two plates that both move continuously;
the source and a sink (its value set by a common-mode loop) are steered between the plates by
switches placed behind two cascodes on each branch, so no node that is shared by the two
half-periods changes voltage with Vd. Measured with `build/work/doubler/runleak.sh` (ideal 50 MHz
T/TB, 29 periods): drift at Vd = 48 mV within the 0.5 uV/period noise of the run, i.e. more than
~100 MOhm.
