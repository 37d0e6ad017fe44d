# Loop bench: the doubler's run from reset ended before the corrector's first transfer

**Seen.** `signoff sim signoff/pll.toml loop --corner fs_cold` (session of 2026-12-23, after the
corrector's warm-up was added): the doubler preparation's T1 - T2 went 34.6, -479, -369, -220 ps
over its runs, and in_lock read 113.7 ps with correction_sign 0.

**Cause.** The corrector now transfers only about 100 ns after the integrator runs again, and
after the reset some 130 ns. The preparation's first run from reset was 6 crystal periods
(120 ns), so it ended with no transfer, and each correction was computed from a loop that had
not yet closed.

**Fix.** `benches/pllruns.py`: the run from reset is 12 crystal periods. T1 - T2 then went -449,
9.45, -1.21 ps at fs_cold, and in_lock read 2.09 ps at fs_cold, 4.19 at ff_cold and 6.97 at tt
(same session), 2.09-10.09 ps over the corners in the CI run of commit 7fa49c9.
