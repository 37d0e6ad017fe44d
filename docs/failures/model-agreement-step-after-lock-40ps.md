# Model agreement: the step taken after LOCK, at 40 ps time steps, 32 % at tt

**Tried.** The phase step moved into the lock run: K_STEP = 10 REF cycles after LOCK a chain
of ten XSPICE flip-flops, clocked while REF is low, switches REF to a copy of its source whose
edges are 20 ps late; the run ends 1.01 us later. The model repeats the step from its own lock,
as before. The separate step run, which started at the cal's lock point, is gone.

**Figure.** `signoff sim signoff/pll.toml settle --corner tt` (session of 2026-12-21, the
committed cells of commit 46ffe95, time step at most 40 ps with bypass): LOCK at 3.185 us,
step at 3.285 us, step_pre_drift_ps 0.71 (2.02 with the separate run), model_error_pct 32.09
(28.30 with the separate run). CPU: cal 88 s, lock run with the step 1899 s (26 % of its time
points after LOCK), model 75 s, bench 2096 s, wall 2343 s.

**Why it fell short.** The start was settled, but after the step the transistor loop came to
rest 4.2 ps below its point before the step and stayed there for the 1 us (the model returns
to zero, as a type-2 loop does). A lock point that moves with the loop's history is the
simulator's: a piece of the old step run repeated at 30 ps and 20 ps (tt, 45 cycles, the same
start) put the locked timing error 4.9 ps and 4.3 ps from the 40 ps run's, and the two finer
runs within 0.6 ps of each other; at fs_cold 40 ps scatters the held voltage 0.09 V rms from
cycle to cycle where 20 ps holds it within 0.005 V (settle-time-step-40ps.md).

**Next.** The time step at 30 ps: docs/failures/model-agreement-time-step.md.
