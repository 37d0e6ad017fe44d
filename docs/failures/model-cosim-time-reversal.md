# Model: a time reversal in the co-simulated logic ended the cold start early

**Seen.** Model bench at tt after the oscillator's NMOS gates were AC-coupled
(`signoff sim signoff/pll.toml model --corner tt`, session of 2026-12-22): cold.sp logged
`Error: time reversal (2.9565e-05->2.956492464e-05) in Icarus Shim VPI!` three times, LOCK read
high at 29.6 us and the run stopped there; the bench failed on the log's error, so every model
row at tt gave no value. The same deck with the oscillator fitted before the change ran to LOCK
at 107.45 us with no such line.

**Cause.** d_cosim cannot step the logic back. ngspice rejected an analog step (to 29.56492 us)
after the logic had already been advanced to 29.565001 us; from there the logic's outputs are
not the logic's. Which step gets rejected depends on the whole run's step sequence, so a small
change of the fitted oscillator moved the rejection onto a logic event.

**Fix.** model/phaseloop.py run(): a run whose log shows that time reversal is run once more at
half its largest step (the cold run at 1 ns: LOCK at 109.9 us, no reversal; at 1.5 ns the same);
a second reversal fails the bench, as any other error does.

**Since.** At ff_cold a relock run carrying the doubler's release reversed again at the 1 ns
step (`signoff sim signoff/pll.toml model --corner ff_cold`, session of 2026-12-23), which
failed the bench: run() now halves the step up to three times, and a reversal in the last run
fails.
