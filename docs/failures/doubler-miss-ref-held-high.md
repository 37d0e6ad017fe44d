# Doubler: MISS never rose while REF stayed high

**Seen.** The loss bench with the crystal's swing dying to its mean over 50 ns, duty 0.45
(`signoff sim signoff/pll.toml dblloss --corner C --at stop=0 --at duty=0.45`, the cut before
this fix, session of 2026-12-23): REF stayed high for 149.8 of the stop's last 150 ns at tt
(137.3 ns at ss_hot) and MISS never rose; HOLD came only from the CKDIV-domain loss 0.1 us into
the stop, while the integrator ran one way: dt_worst_ps -3544 at tt and -2395 at ss_hot.

**Cause.** MISS's capacitor was held discharged while REF was high (the clearing nfet's gate on
REF), so a REF that stopped high held MISS low. A swing that dies to its mean leaves the input
at the slicer's threshold, where the slicer's output, and REF, can rest high.

**Fix** (`dbl_toggle`). The capacitor is cleared for about 0.4 ns from each rising edge of REF
(REF, and REF through a slow inverter, on two series nfets) and charges through 165 kOhm into
200 fF, whatever level REF then rests at: MISS 22.5 ns after the last rising edge at tt, above
the integrator's watchdog (18 ns), which must act first (note "Doubler: a stopped crystal left
the integrator's overrun on the plates").
