# Doubler loss release, attempt 3: cascoded servo outputs (withdrawn from this cut)

**Tried.** Attempt 2 with every copy in the servo's output mirrors behind a cascode on the
bridge's own biases (vcp1, vcn1), the nfet diodes cascoded alike (rom's mismatch 0.26 uA), the
servo's pairs made twins to follow the corrector's new k = 1 (R22), and the bench's settling from
reset lengthened to 2.0 us (the DCC loop at 0.4 MHz settles about twice as slowly as at k = 2).

**Figure** (`signoff sim signoff/pll.toml dblloss --corner C`, row dcc_loss_release, limit +-10 ps):

| corner | dt_before_ps | dt_worst_ps | dt_end_ps | d_rebase_mv | vc_jump_mv | miss_ns |
|---|---|---|---|---|---|---|
| tt | -3.4 | 16 | -8.1 | 0.34 | 0.32 | 15.9 |
| ss_hot | 0.8 | 22 | -16.5 | 1.20 | 0.42 | 21.2 |
| ff_cold | -15.8 | 30 | -21.6 | 0.71 | 0.70 | 11.8 |
| sf_hot | -2.5 | 13 | -8.6 | 0.55 | 0.37 | 16.1 |
| fs_cold | 4.3 | 4 | 2.3 | 0.26 | 0.26 | 17.6 |

**Why it falls short.** The re-base leaves EP - EN 0.3-1.2 mV above its lock value (d_rebase_mv),
which moves VC by 0.3-0.7 mV in the 20 ns after the release (vc_jump_mv), 25 ps of T1 - T2 a mV;
the fine phase (rop alone, ~0.15 of the error a window at tt) has not converged by the end of
the 32 windows, and less so at ss_hot. At ff_cold the loop's own pair before the stop is already
-15.8 ps (the doubler's settled pair there in this bench), so the row cannot
pass there whatever the release does. Next: more windows for the fine phase (a longer re-base, or the
fine phase earlier), then the settled offset at ff_cold with the corrector's and toggle's work.
