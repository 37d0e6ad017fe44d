# Loop bench: no operating point for the whole pll at ff_cold

**Seen.** `signoff sim signoff/pll.toml loop --corner ff_cold`: the phase run's operating point
fails (dynamic and true gmin stepping, then source stepping; `singular matrix` named a drain node
of xbuf), and ngspice's transient operating point then ran for over 30 minutes before the run was
stopped. fs_cold needs the transient operating point too, and finished (3.5 ps), but from a
start that was not the bench's (see below).

**Cause, as far as it was found.** `op` alone at ff_cold with one instance of `pll` left out at a
time: without the oscillator, or without div32, it converges; without the doubler, the loop's
core, the output buffer or xbuf it does not. Node sets or `.ic` on the divider's input converter
or on the tank did not help. `.option rshunt=1e12` (1 TOhm from every node) made `op` converge,
but not the transient's operating point with the bench's `.ic` on VCTRL, the filter and the
doubler's nodes; the transient operating point that ngspice falls back to also does not apply
those `.ic` values (VCTRL started at 0.847 V where the `.ic` said 0.901 V).

**Fix.** Once the loop bench set `.ic` on the oscillator's internal nodes (their oscillating
steady state, docs/failures/vco-slow-start-in-loop.md), the operating point of the phase run
converged at ff_cold and fs_cold by true gmin stepping: the oscillator's core and its divider
load had been the nodes that Newton could not place. The bench also refuses a run that falls back
to the transient operating point (it stops ngspice when the log says so, and fails at once): that
fallback drops the `.ic`, so such a run would not start in lock.
