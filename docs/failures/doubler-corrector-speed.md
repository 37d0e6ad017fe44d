# Doubler: the switched-capacitor corrector made the loop too slow, its successor rang

**Seen.** (1) With the integrator behind source followers and the dual-edge doubling thesis's SC adder (2 pF flying,
10 pF hold), the loop took > 4 us to settle at 45 % (`build/work/doubler/an4.py` on `short4`).
(2) A difference amplifier with an nfet follower could not reach VC = 0.98 V at 55 % (its output
topped out at ~0.95 V): "not settled" at 1300 ps. (3) With a pfet second stage of 40-60 uA driving
the 10 pF hold capacitor, the loop rang (zeta ~0.3) and did not settle in 2 us.

**Cause.** (1) The followers' output resistance with the flying capacitor is a slow pole, and
without followers the flying capacitor pumps its strays' charge into the integrator (20 aC a
period is 1 ps). (2) Headroom. (3) The hold capacitor put the amplifier's second pole near its
unity gain.

**Fix.** `blocks/dbl_corrector.spice`: differential-difference amplifier (gates only on EP/EN, gain
k = 2 from pair A having twice pair B's gm, so the plates swing half as far),
pfet second stage at 120 uA (second pole ~19 MHz with 10 pF), 1 pF Miller capacitor, a T-clocked
switch into the hold capacitor. Loop crossover ~0.8-1 MHz, settled within ~1 ps by ~1.1 us from reset.
The corrector now draws ~0.31 mW (170 uA of bias, counted from its mirrors), over its 0.2 mW
line; the doubler's total is 1.51-1.59 mW at tt (doubler bench, bias currents included) against
the 2.2 mW of its four lines.
