# bias: 1.6 us start-up from the mirror gate capacitance

**Seen.** tt bias bench: `startup_us` (EN rising to every output current within 1 %) 1.6 us,
and VHALF settled to 1 mV 3.9 us after EN (5.1 us at ss_hot), close to the 256 crystal
cycles (5.12 us) that the sequencer waits after BIAS_EN.

**Cause.** The PMOS mirror gate node carried ~10 pF (38 units of W=16 L=2) that the 5 uA core
charges slowly, and the cascode gate (2.5 pF) was pulled down by a 2.5-5 uA sink. VHALF was
also slow because its ~95 pF decoupling started from 0 V and the OTA slews at 20 uA.

**Fix.** Mirror units W=8 L=1 (4x less gate area; a Pelgrom estimate, not simulated, puts a 20 uA output's mismatch near 0.7 % sigma);
the start-up signal X also pulls the cascode gate down; VHALF's decoupling split between
VDD (lvt PMOS gate) and VSS (lvt NMOS gate) so it powers up near VDD/2. Now `startup_us`
0.56-0.89 us and `vhalf_settle_us` 2.4-3.4 us over the five corners.

**Also seen.** Run without signoff's `ng_nomodcheck` (an exploratory DC sweep at ss_hot),
ngspice stopped: `Fatal: Pclm = -0.00102272 is not positive` for the start-up pull-up
(pfet_01v8 W=0.42 L=20), whose bin has a negative Pclm at 105 C. Signoff's runs skip that
check and went on. **Fix.** Two W=0.42 L=8 devices in series; both blocks now pass the
model check at all five corners (operating point run without `ng_nomodcheck`).
