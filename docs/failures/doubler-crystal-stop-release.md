# Doubler: after a crystal stop, the released loop threw REF's periods off by nanoseconds

**Seen.** `benches/dblloss.sp` (tt, 50 % crystal, 0.2 us stop at a positive peak, HOLD = MISS
OR the logic's loss state, released 1 ns after the 8th rising crossing after the return):
dt_worst_ps 5417, dt_release_ps -3110; 4275-7728 ps at the other corners, and at fs_cold REF
did not come back (note "Doubler: at fs_cold REF did not come back after a crystal stop"). The plates ran on from
EP - EN = -15.7 mV to +65.7 mV; VC stepped 75 mV at the release.

**Cause.** With T stuck, the integrator runs one way from the last T edge until HOLD clears its
enables: MISS (16 ns) plus the integrator's own 14 ns wait: ~36 ns instead of a 10 ns
half-period. The corrector holds VC meanwhile, but on release applies its amplifier's output
for the corrupted plates. Two smaller errors sat behind it: the release gave the corrector one
transfer from frozen plates (note "Doubler: a released hold gives the corrector one transfer from frozen plates"), and no fixed
formula maps the held VC back to the plates (note "Doubler: a re-base written from VC by VHALF + k (EP - EN) = VC misses by tens of mV").

**Tried** (`build/work/doubler/corr_rebase_v1.spice`, not in the product): in a hold, the
corrector's pair B compared a stored reference vr with the held VC and wrote vr = VC - (EP - EN).
VC's step at the release fell to 0.09-0.2 mV, but vr settled too slowly within the 0.36 us hold
and the two modes' operating points gave different amplifier offsets (4-12 mV): dt_worst_ps
393-892, and the tracking loop lost its phase margin.

**Fix** (`dbl_integrator`, REBASE). The integrator learns in lock where its plates sit against
VC (an error amplifier, a 7 ns window at the start of each T-high half-period, the learnt level
on 4.6 pF), and while DCC_REBASE is high writes the plates back until the same error is zero
over the same window, with the bridge running as in lock; a latch keeps the bridge running
through the release. The logic raises DCC_REBASE for 32 crystal cycles once edges and REF are
back, with DCC_HOLD high, drops it, and releases DCC_HOLD one crystal cycle later (CLK_XTAL
rising edges). The servo's first cuts: note "Doubler: the re-base servo's first cuts learnt slowly or disturbed the lock".

**Now** (`signoff sim signoff/pll.toml dblloss --corner C`, bench with the DCC_REBASE drive):
dt_worst_ps 16 (tt), 22 (ss_hot), 30 (ff_cold), 13 (sf_hot), 4 (fs_cold, met) against +-10: the
row stays open; the three attempts and what is left are in the notes "Doubler loss release, attempt 1",
"attempt 2" and "attempt 3".

**Since.** The servo is withdrawn from this cut (note "doubler: the integrator's re-base servo
withdrawn from this cut").

The integrator now undoes its overrun itself (note "Doubler: a stopped crystal left the
integrator's overrun on the plates"), and DCC_REBASE is unused.
