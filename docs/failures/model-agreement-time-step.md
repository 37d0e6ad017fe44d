# Model agreement at tt: the transistor runs at 30 ps time steps

**Seen.** CI run of commit 2ca019b: model_error_pct 28.30 % at tt, the separate step run drifting
2.02 ps before its step; the step taken after LOCK at 40 ps, 32.09 %
(model-agreement-step-after-lock-40ps.md). At 40 ps the cal put tt's lock point at 125.69 ps after
REF with K_d 6.51 uA/rad, against 3.90 uA/rad in the model's detector fit (run at 7.5 ps), and the
transistor response came back 3 ps ahead of the model's.

**Cause.** The time step, not the start: at 40 ps the sampler's held voltage, and with it the pump's
charge and the loop's rest point, are resolved to several ps only (settle-time-step-40ps.md). The
start drifted because the cal's lock point was the 40 ps deck's: at 30 ps the cal puts it at
131.78 ps (K_d 3.37 uA/rad), and the lock run rests within 0.4 ps of that.

**Runs** (session of 2026-12-21, the committed cells of commit 46ffe95; the model's side as the
bench runs it, from its own lock, compared by settlemeas.model_error_pct unchanged):

| run | time step | start of the step | step_pre_drift_ps | model_error_pct | CPU |
|---|---|---|---|---|---|
| CI, commit 2ca019b | 40 ps | the cal's lock point (separate run) | 2.02 | 28.30 | lock 1382 s, step 382 s |
| step after LOCK | 40 ps | 10 REF cycles after LOCK (lock run) | 0.71 | 32.09 | lock run 1899 s |
| step after LOCK | 30 ps | 10 REF cycles after LOCK (lock run) | 1.22 | 8.55 | lock run 2171 s |
| separate step run | 30 ps | the cal's lock point at 30 ps | 0.60 | 8.07 | step 440 s |
| fs_cold, the bench at 30 ps | 30 ps | the cal's lock point at 30 ps | 0.25 | 7.58 | lock 2025 s, step 568 s |

The third row: `signoff sim signoff/pll.toml settle --corner tt` (LOCK at 3.185 us, cal 99 s,
bench 2386 s, wall 2413 s); the bench stopped on its comparison, since the run ended 1 ns past
a 101st REF edge after the step that the model's run does not have, and the figure is the
bench's own code on that run's raw file with the edges cut to the model's 100. The fourth: the
bench's step deck with the third run's cal (131.78 ps after REF, K_d 3.37 uA/rad), run with
ngspice by hand, compared with the third run's model step. The fifth: `signoff sim
signoff/pll.toml settle --corner fs_cold` with the bench as now (LOCK at 3.985 us, wall 2201 s).

**Fix.** The bench's time step at most 30 ps; the step stays a run of its own, started at the
cal's lock point, beside the lock run: at 30 ps that start is settled (0.60 ps of drift), the
figure is the same as from LOCK's settled state, and the lock run, the bench's critical path,
keeps stopping at LOCK (with the step in it, a quarter of its time points came after LOCK).
