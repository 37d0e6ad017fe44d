# Doubler decks: KLU for the sparse solver (not kept)

**Seen.** `.ci/run` on a fresh clone of commit 6bced54 took 131.1 minutes, over CI's 120
(finding R17). dblstart's 15 runs took 14,500 s of its 48,800 s of spec-stage run time,
and the doubler decks (doubler, dblstart, dblloss) took 24,900 s.

**Tried.** `.option ... klu` in benches/doubler.sp, dblstart.sp, dblloss.sp and the doubler deck
of benches/pllruns.py. The loop and settle decks already use KLU, and no doubler deck runs `.noise`.
On 0.3 us of dblstart at tt, duty 0.5 (a scratch copy beside CI's faults stage), the run took 68 s
of wall time against 92 s, with VC at 0.29 us the same to seven digits. On vcostart, 50 ns of
band 0 at tt took 6.3 against 6.7 s.

**Result** (`signoff sim signoff/pll.toml BENCH --corner tt` on the changed working copy, session
of 2026-12-26, against the CI run of commit 6bced54):

| bench | duty | with KLU | in CI |
|---|---|---|---|
| doubler | 0.45 | 0.24 ps | -1.2 ps |
| doubler | 0.5 | -0.29 ps | -0.79 ps |
| doubler | 0.55 | "not settled", -5.51 then -1.55 ps, after 6 trials | -1.62 ps after 3 trials |
| dblloss, trough | 0.45 | 9 ps | 8 ps |
| dblloss, dying swing | 0.45 | -28 ps | -30 ps |
| dblstart | 0.45 / 0.5 / 0.55 | 0 / -2 / -1.64 ps | 0 / -2 / -1.09 ps |

dcc_start_vc came out the same.

**Cause.** A different solver's round-off moves each run's time steps. The doubler's shooting
search judges its drift D against about 3 uV of noise in D. The run is therefore a different run,
not the same one computed faster, and its figures scatter by a few ps. Some rows sit at or near
their limits at other corners:
- dcc_loss_release_trough: +10 ps at ss_hot, -10 ps at ff_cold.
- dcc_loss_release: +10 ps at ff_cold.
- adjacent_period_start: -8 ps at ff_cold.

**Not kept.** The benches are as they were, and ci-time stays pending.
