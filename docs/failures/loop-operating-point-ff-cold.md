# Loop bench: no operating point for the whole pll at ff_cold (open)

**Seen.** `signoff sim signoff/pll.toml loop --corner ff_cold`: the phase run's operating point
fails (dynamic and true gmin stepping, then source stepping; `singular matrix` named a drain node
of xbuf), and ngspice's transient operating point then ran for over 30 minutes before the run was
stopped. fs_cold needs the transient operating point too, and finishes (in_lock 3.5 ps there).

**Cause, as far as it was found.** `op` alone at ff_cold with one instance of `pll` left out at a
time: without the oscillator, or without div32, it converges; without the doubler, the loop's
core, the output buffer or xbuf it does not. Node sets or `.ic` on the divider's input converter
or on the tank did not help. `.option rshunt=1e12` (1 TOhm from every node) made `op` converge,
but not the transient's operating point with the bench's `.ic` on VCTRL, the filter and the
doubler's nodes; the transient operating point that ngspice falls back to also does not apply
those `.ic` values (VCTRL started at 0.847 V where the `.ic` said 0.901 V).

**Status.** Open: the loop row has no figure at ff_cold (signoff/pending). Next: find the nodes
that leave the operating point singular at -40 C (the TSPC stages' dynamic nodes on the tank's
balanced DC level are the first suspects) and give the bench a start that needs no DC solution
of them, or a state from a run that does converge.
