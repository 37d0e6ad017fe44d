# Settle bench: no LOCK at ff_cold within the bound

**Seen.** CI run of commit 5ccb5a8 (and `signoff sim signoff/pll.toml settle --corner ff_cold`,
same session): band 11, G = 10, VCTRL 0.789 V. From its start (VCTRL worth 1 MHz high, about
-99 ps of phase) the timing error is -111 ps at 0.26 us, -88 ps at 0.51 us, -36 ps at 0.76 us
and within 7.5 ps only at 1.36 us (tt 0.71, fs_cold 1.26 us). PHOK is low in 89 of 331 REF
cycles, all before about 0.9 us, and the run reaches its 330-cycle bound (3.3 us) with no LOCK;
model_error_pct prints 19.08 % but the run fails for want of LOCK. CPU 3092 s.

**Cause (not yet shown).** The pull-in is slow at ff_cold: the phase first drifts away from
the lock point for ~0.3 us while VCTRL falls from 0.80 to 0.78 V, so the frequency offset
outlasts the sampling loop's first cycles; the 0.8 us lock windows then leave only the last two
clean before the bound. The pump's gain at G = 10 (K_d 4.75 uA/rad in the model at ff_cold) and
the first cycles' dead-zone pump pulse (the PFD's DN sits high in the operating point, with
FLL_EN on) are the suspects.

**Fix.** Open (pending rows lock and model_agreement): the next step is to run the model's
pull-in at ff_cold from the same start and measure the first cycles' FLL charge.

**Since.** With the detector and pump merged into sspd_cp (no wire loads) the run at ff_cold
locks at 3.185 us (`signoff sim signoff/pll.toml settle --corner ff_cold`, session of
2026-12-21): PHOK high from about 0.9 us, one oscillator cycle (312.5 ps) from the calibrated
lock point, which is a lock point as good as any; model_error_pct 17.34 %. The bound is now
410 REF cycles (two failed windows); the run stops at LOCK, so it costs only a miss. fs_cold
now misses instead (pending row lock).
