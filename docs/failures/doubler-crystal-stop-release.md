# Doubler: after a crystal stop, the released loop throws REF's periods off by nanoseconds (open)

**Seen.** `benches/dblloss.sp` (own deck of it in `build/work/doubler/loss.sp`), tt, 50 % crystal,
0.2 us stop at a positive peak, HOLD = MISS OR the logic's loss state, released 1 ns after the 8th
rising crossing after the return: dt_before_ps = -0.31, dt_release_ps = -3110, dt_worst_ps = 5422,
dt_end_ps = 4.9 (0.8 us after the release); MISS rose 16.2 ns after the last REF edge; VC stepped
75 mV at the release. An earlier run, with the corrector's feedback pair linear over only
+-0.12 V, was worse: the amplifier's output ran to 1.48 V during the hold, VC followed it past the
crystal's 1.4 V peak at the release, REF stopped, MISS re-asserted HOLD and the loop never came
back (the `signoff sim ... dblloss` run failed on missing edges). The pair now takes +-0.25 V.

**Cause.** With T stuck, the integrator runs one way from the last T edge until HOLD clears its
enables: MISS (16 ns) plus the integrator's own 14 ns wait (which lets an ordinary hold take
effect at a T edge): ~30 ns instead of a 10 ns half-period. The corrector holds VC meanwhile, but
on release applies VHALF + 2 (EP - EN) from the corrupted state.

**Tried** (`build/work/doubler/corr_rebase_v1.spice`, not in the product): in a hold, the
corrector's pair B compares a stored reference vr with the held VC and its first stage writes vr =
VC - (EP - EN), so that on release fo = vr + (EP - EN) equals the held VC whatever state the
integrator froze at; an INT_RST pin resets vr to VHALF. VC's step at the release fell to
0.09-0.2 mV, but vr settled too slowly within the 0.36 us hold and the two modes' operating
points gave different amplifier offsets (4-12 mV): dt_worst_ps 393-892, and the tracking loop
lost its phase margin.

**Status.** Not fixed. Next step: the same store with a cascoded first stage (both modes at one
operating point, so one offset) and a faster write; it needs RST on the corrector's pins.
