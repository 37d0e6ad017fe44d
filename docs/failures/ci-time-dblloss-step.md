# Crystal-stop bench CPU: 100 ps at most a step (kept)

**Seen.** CI run of commit 2ca019b: dblloss took about 550 s of CPU a corner (573 s at tt in
`signoff sim signoff/pll.toml dblloss --corner tt`, session of 2026-12-21, the same figures as
that CI run) for one 3.34 us transient: 2.0 us of settling from reset, the 0.2 us stop, the
re-base and 0.4 us after the release. At the 50 ps step limit it takes 110110 time points,
17376 rejected, 374108 Newton iterations; the doubler bench runs the same cells at 100 ps.

**Run-to-run scatter** (tt, the same deck with the print step 20 and 19 ps): dt_worst_ps 1958
and 1960, dt_release_ps -1143.0 and -1145.5, dt_end_ps -1271.4 and -1272.8, dt_before_ps -4.8
and -4.3, vc_jump_mv 29.281 and 29.279, d_rebase_mv 83.013 and 83.008, miss_ns 15.92.

**Tried.** (1) `.option bypass=1`: at tt dt_worst_ps 1950, dt_before_ps -0.9, 469 s; not taken,
since the same option moved the doubler bench's dt_ps 4-5 ps at sf_hot
(docs/failures/ci-time-doubler-bypass.md). (2) 100 ps at most a step, kept.

**Result** (tt, scratch copies of the bench's deck, CPU of the ngspice process; two runs side
by side for the CPU): 85968 time points (22 % fewer), 19307 rejected, 310393 iterations (17 %
fewer); 421 s of CPU against 479 s beside it (441 s for the other print step). Figures with
the print step 20 and 19 ps: dt_worst_ps 1954 and 1955 (the row dcc_loss_release, missed at
1958 and 1960 before: 4-5 ps lower, the direction the row wants, 0.2 % of the figure),
dt_release_ps -1144.5 and -1143.5, dt_end_ps -1269.8 and -1270.3, dt_before_ps -2.6 and -2.5
(2 ps nearer zero than before), vc_jump_mv 29.275 and 29.275, d_rebase_mv 82.997 and 82.999,
miss_ns 15.92. `signoff sim signoff/pll.toml dblloss --corner tt` on the changed bench: the
same figures, 399 s of CPU (build/sim/cpu5/dblloss100-tt). sf_hot (`signoff sim ... dblloss
--corner sf_hot`, build/sim/cpu5/dblloss100-sf): dt_worst_ps 2028 against 2026 in the CI run
and 2028 without the change at the print step 19 ps (so within the scatter), dt_release_ps
-1109 (-1111.5), dt_end_ps -1362.4 (-1362.75), dt_before_ps -4.7 (-3.8), vc_jump_mv 27.948
(27.953), d_rebase_mv 86.548 (86.556), miss_ns 16.073 (16.073); 384 s of CPU against 455 s
for the deck without the change (not side by side). The row stays missed by two orders of
magnitude either way (no re-base yet: signoff/pending, dcc_loss_release); the saving, about
15 % of the bench a corner, is kept.
