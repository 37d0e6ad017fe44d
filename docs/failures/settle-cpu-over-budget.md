# Settle bench: 37 to 53 minutes of CPU a corner

**Seen.** CI run of commit 1b8e6d0: the settle bench took 2993 s of CPU at tt (cal 154, step
670, lock and model 2132; the lock run 486701 iterations for 3.5 us), ss_hot 2260 s, fs_cold
2242 s, ff_cold 3161 s, against about 12 minutes a corner (design review, finding R17).

**Cause.** Where ngspice spends it (150 ns of the lock run at tt, 85.6 s): 76 % device load,
10 % factor, 3 % solve, at 4.3 Newton iterations a point and a time step pinned at its 35 ps
maximum. The load is the blocks' devices: by the CPU saved with one block at a time replaced
by a stub or its behavioural stand-in, lockdet 40 s, dzcp 22 s, sspd 17 s, bias 15 s, pfd 12 s,
sscp 7 s. The logic (d_cosim), the REF driver, the CKDIV B-source and the oscillator's sine
each cost less than the machine's run-to-run noise (about 10 %). Most devices sit still most
of the time (the bias, the FLL pump in lock, the logic cells between edges), yet ngspice
re-evaluated every one at every iteration. Looser reltol, abstol or vntol saved 0-5 % of the
iterations; a 70 ps step took more points than 50 ps (rejected steps).

**Fix.** `.option bypass=1` (a device whose terminal voltages have not moved is not
re-evaluated): half the load time at the same points and iterations. Time step at most 40 ps
(10 % fewer iterations than 35 ps). The cal sweep over 16 cycles instead of 22, and the bound
at 330 REF cycles (LOCK comes at 2.385 us, or 3.185 us after one failed window). A 50 ps step
in the lock run alone saved 16 % of its iterations but put its locked timing error 5 ps
further from the cal's lock point at ss_hot, out of the pull-in's 7.5 ps: not kept.

**Found on the way.** model_error_pct at tt moves by several points with sub-picosecond
changes: from the same start, 7.8 % at 35 ps, 11.5 % at 35 ps with bypass, 5.8 % at 40 ps with
bypass, 12.1 % at 50 ps; 35 ps from a start 1.3 ps away gave 13.9 % (the cal's lock point
itself moves by 1-2 ps between equivalent decks). Against a 20 ps run the responses differ by
0.5-0.9 ps rms, 3-5 % of the 20 ps peak; the single sample before the step that each
response is taken from carries about 0.4 ps of that.

**Result** (`signoff sim signoff/pll.toml settle` on a copy of commit 1b8e6d0's tree, against
that CI run): ss_hot 1711 s of CPU (2260), 1111 s wall (2166); lock run 974 s to LOCK at
2.385 us, step 473 s (613), cal 86 s (148); lock_us 2.385 (2.385), pull-in 0.985 us (0.835),
model_error_pct 16.09 % (12.38). The bench is still above 12 minutes a corner.

**Bypass's false operating point.** With bypass on, true gmin stepping stopped at ff_cold's cal
run on a false operating point: INDZ, UP and DN at mid-supply, VPRE at 0.50 V, C1's node at
0.12 V and 0.6 mA into the held VCTRL, read as -1 pC a cycle and no lock point (`signoff sim
... settle --corner ff_cold`, session of 2026-12-21). The same deck without bypass finds the
true point (INDZ and UP low, C1's node at VCTRL). The bench now checks every run's operating
point (the core's logic outputs within 10 % of a rail) and runs a deck again without bypass
where it fails, saying so in its log.

**With the cascoded pump** (same session, `signoff sim ... settle --corner C`, the machine
carrying 8-10 simulations): bench CPU 1528 s at tt (lock run 889, step 442), 1404 ss_hot,
1449 sf_hot, 1830 fs_cold (LOCK after one failed window).

**Since (time step).** 40 ps was too coarse for the sampler (settle-time-step-40ps.md): the bench
runs at 30 ps. `signoff sim signoff/pll.toml settle --corner fs_cold` (session of 2026-12-21,
committed cells): cal 103 s, lock run 2025 s to LOCK at 3.985 us (40 ps: 1426 s to its 4.1 us
bound, no LOCK), step 568 s, bench 2803 s. At tt the lock run to LOCK at 3.185 us is about
1610 s at 30 ps (three quarters, by time points, of a 2171 s run that went on 1.1 us past LOCK)
against 1382 s at 40 ps.

