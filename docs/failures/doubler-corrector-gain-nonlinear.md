# Doubler: the DCC loop ran twice as fast as its design values, because the corrector's gain was not 2

**Seen.** Step response from reset at 45 % duty, tt (the deck of `benches/dblstep.sp` on the first
corrector): T1 - T2 fell from -2571 ps with a time constant of 89 ns (111 ns above 300 ps of
error, 72 ns below), against 171 ns from the dual-edge doubling thesis's linear model (chapter 4) with the
design's values (20 uA, 8.8 pF, k = 2, 0.155 V/ns): about 1.8 MHz, inside the sampling loop's
bandwidth. The run's own factors over the decay: the slicer's d(T1 - T2)/dVC 25.1 ns/V (design
4/SR = 25.7), the integrator's d(EP - EN)/d(T1 - T2) 1.96 mV/ns (design I/C = 2.27: the plates'
common-mode capacitors and strays), the corrector's dVC/d(EP - EN) 3.1 early and 4.6 late (design 2).

**Cause.** The corrector. Its feedback pair B had half of pair A's tail current (10 uA against
20 uA): as EP - EN grows, pair A's current difference approaches all that pair B can return, and
the gain climbs. DC sweep at tt: k = 2.14 at 0, 2.43 at -40 mV, 2.80 at -50 mV, 5.8 at -70 mV,
railed beyond -75 mV; at 45 % duty the plates ramp between -27 and -49 mV, next to that cliff.
With the measured factors the model gives 124 ns over the decay (131 early, 89 late).

**Fix.** `blocks/dbl_corrector.spice`: pair B the twin of pair A (W=4 L=1, 20 uA tail): k = 1 by
matching, 0.99-1.04 over EP - EN = +-0.1 V (DC sweep, tt), and the loop's bandwidth set by it on
purpose between 0.2 and 0.5 MHz, below the sampling loop's 2-5 MHz. Measured (`signoff sim
signoff/pll.toml dblstep --corner tt,ss_hot --at duty=0.45`): from reset, tau 212 ns at tt (269 ns
above 300 ps, 126 ns below) against 258 ns from the model with the run's factors (k 1.14, 25.5 ns/V)
and 341 ns from the design values; 253 ns at ss_hot (model 312). Near the operating point (the
doubler bench's start at tt) T1 - T2 decays with about 410 ns, g = 0.049 a crystal period from the
same run's 23 ns/V, k 1.09 and 1.96 mV/ns: about 0.39 MHz. The late part of the step from reset
decays faster than its factors say (126 against 159 ns at tt); not yet explained.
