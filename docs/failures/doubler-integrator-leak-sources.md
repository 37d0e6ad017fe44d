# Doubler: integrator leaks found one after another

**Seen** (`build/work/doubler/runleak.sh`, tt, ideal T/TB, change of Vd a period at Vd = 0 and 50 mV):
1. R_eq 2.3 MOhm: the pfet source (lvt, L = 0.5) sat in triode and the single cascodes had gm*ro ~ 50.
2. R_eq 8 MOhm after longer devices: the switches' common node s still moved ~1 mV with the driven
   plate (through one cascode), and its capacitance traded charge between the plates at each flip.
   A 1 pF reservoir on s made it worse (1 MOhm): more capacitance, same voltage step.
3. R_eq 19 MOhm with two cascodes per branch: the common-mode loop's shared-tail sense pair made the
   sink current follow Vd*ripple, with a lag, so the sink differed between the two half-periods.

**Cause.** Any node shared by the two half-periods whose voltage, or current, depends on which plate
is driven is a leak of Vd.

**Fix.** Two cascodes on each branch after its switch (s sees the plates through (gm ro)^2), no
reservoir, and a common-mode sense of two pairs with separate tails (each plate against vcm), whose
error from the plates' difference scales with the common-mode error. Last run: no drift within
0.5 uV/period at Vd = 48 mV (> ~100 MOhm).
