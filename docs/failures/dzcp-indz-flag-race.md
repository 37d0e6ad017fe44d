# dzcp: INDZ's first design sampled its flag before the flag had settled

**Seen.** First INDZ design: a "wide pulse" flag flip-flop clocked by UPX & tap 6 | DNX & tap 6,
sampled by the INDZ flip-flop at the pfd's reset pulse delayed by one kit delay cell, then
cleared. In the tt dead-zone ramp (exploratory deck in a session's run folder) the wide-pulse
detector fired from an offset of 0.84 ns, but INDZ dropped only at 1.08 ns: between the two, the
sample came about 120 ps after the flag's clock, inside the flag flip-flop's clock-to-Q.

**Cause.** The wide-pulse event can come as late as the end of the exclusive pulse, which is when
the pfd's reset pulse (the sampling clock) starts; one delay cell did not cover the flag's
clock-to-Q plus the sampler's setup, and a flag set after the sample was then cleared.

**Fix.** No flag. The sampler takes the dead-zone line's own tap at the rise of UP & DN: a pulse
that outlasted the delay to that tap has already pulled the tap low when the exclusive pulse
ends, so one flip-flop decides it at one instant, with no second clock to race. INDZ's threshold
is then the tap's delay plus the flip-flop's setup; the final design (tap 5, L 0.5 fifth stage)
keeps it 78-199 ps above the pump's own t_dz at all five corners (bench `fll`, `indz_margin_ps`),
with no cycle where the pump is silent and INDZ reads low (`indz_silent_low_cycles = 0`).
