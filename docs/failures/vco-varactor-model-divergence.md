# vco: the kit varactor's model diverges in a started transient

**Seen.** With the tank started by `.ic v(VCOP)=1.2 v(VCON)=0.7` the transient failed at 0.9 ns
("-1171 out of range for cosh", then "timestep too small"); with a 1 ps maximum step it crawled
at femtosecond steps for minutes (exploratory decks in build/work/vco, tt). With a current kick
instead of `.ic` and a 3 ps step it failed the same way at 1.5 ns, code 0.

**Cause.** `sky130_fd_pr__cap_var_lvt` is a charge-defined capacitor (log-cosh C-V) in series
with a bias-dependent resistor whose expression has an `abs()` kink; a Newton iterate far from
the solution puts ~100 V across it and `cosh` overflows. Its series RC (~4 ps for w=5 l=0.5)
is also shorter than a 3 ps step.

**Fix.** The bench starts the tank with a 3 mA, 100 ps current kick (no `.ic`) and limits the
step to 2 ps (150 steps a cycle), at which every corner runs clean. Noted for the loop and settle
benches that import `measure()`: keep the step at or below 2 ps while the transistor varactors
are in the deck.

**Later.** The kit varactor has left the block: its sections are kit transistors, which run at
5 ps steps (failure note "vco: the kit varactor replaced by kit transistors for a 5 ps step").
