# Doubler: the re-base servo's first cuts learnt slowly or disturbed the lock

**Seen** (`benches/dblloss.sp` at tt with development copies of the integrator):
1. The learnt level was still 0.27 V off after 1 us of lock, ten times slower than designed: the
   error amplifier's pfet diodes (pfet_01v8, W 8, L 2, ~30 uA) dropped 1.45 V and left its
   pairs in triode (operating point of the integrator alone: pair drains at 0.31-0.37 V).
2. With rom (the complement output) routed into EN in every window, lock included, to make the
   learning and the write alike: rom's 1.9 uA of mismatch is ~14 fC a period, which the loop
   answered with -500 ps of T1 - T2 in lock.
3. With the window logic on T alone: T carried an RC and two gates that TB did not, and the
   loop settled at -22 ps of T1 - T2 instead of -5 ps (R9: T and TB must load alike).

**Cause.** 1: a diode sized for area, not for headroom. 2: a constant charge into a plate is a
duty error to the loop, whatever its size. 3: an asymmetric load moves the T/TB crossing.

**Fix.** 1: lvt pfets, W 48 L 1 (diodes at ~0.6 V of source-gate). 2: rom writes EN only during
a re-base. 3: T and TB each drive one inverter pair (the TB pair a dummy); the window logic
hangs on T's buffered copy.

**Since.** The re-base servo is withdrawn from this cut (note "doubler: the integrator's re-base
servo withdrawn from this cut").
