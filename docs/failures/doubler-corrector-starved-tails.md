# Doubler: the loop rang at ss_hot and fs_cold, because the corrector's tails were starved

**Seen.** `signoff sim signoff/pll.toml doubler --corner ss_hot,ff_cold --samples 0`: "not settled"
at ss_hot for all three duties (45 %: 27.3 ps, then -5.5 ps), and at fs_cold 45 %; the REF error
rang with a ~1 us period and zeta ~0.2 at ss_hot (`build/work/doubler/s4ss.sp`), ~0.3 at fs_cold.

**Cause.** The difference amplifier's pairs were W=1 L=3: at 0.9 V on the gates their tails sat at
0.13-0.15 V, below the tail transistors' Vdsat (0.24 V). The tails gave 4-6 uA instead of 10, pair
B's gm fell to 14-20 uS, and the corrector became the loop's slow pole (op point:
`build/work/doubler/op_corr.py`).

**Fix.** Pairs W=4/8 L=1 (tails at ~0.25-0.3 V) and tail mirrors with W/L 4-8 (Vdsat 0.10-0.15
V): pair B's gm 54-74 uS over corners. The loop now settles by ~1 us at ss_hot and fs_cold
(REF error within 1 ps of its final value), and the bench runs 1.6 us instead of 2.0.
