# Doubler bench CPU: bypass in the shooting trials (not kept)

**Seen.** CI run of commit 2ca019b: 55 doubler runs (15 corner and duty runs, 40 mismatch
samples) of 56-146 s of CPU, about 5000 s in all, against about a minute a run (design review,
finding R17). At tt, duty 0.45, the run simulates about 790 ns: the first operating point, four
slicer-balance points, 5 shooting trials (6, then 4 crystal periods) and the 350 ns measurement.
In its last transient (430 ns) the step follows the edges, not its 100 ps limit: 11721 points,
2760 rejected (23 %), 3.6 Newton iterations a point, and 73 % of the analysis time in loading the
devices, 12 % factoring, 5 % solving.

**Run-to-run scatter.** The same deck with only the print step changed (20, 19, 21, 25 ps: the
first time steps, so every later point, move) read dt_ps -0.99, +0.86, -2.06, -0.32 ps (early
window -1.40, +0.71, -1.81, +0.65), 5, 6, 5, 6 trials, t_hl_ps -240.97 to -239.00, ref_high_ns
2.90574-2.90606, vc_mv -77.667 to -77.740, power_mw 1.56577-1.56613: the shooting stops within
40 uV of its target, about 1 ps of T1 - T2, so dt_ps scatters over about 3 ps.

**Tried.** `.option bypass=1` (a device whose voltages have not moved is not evaluated again),
with the first operating point (INT_RST high), which sets every later start, computed without
it (`option bypass=0` before that `op`; the later `reset`s bring the deck's bypass back). With
bypass in that point too, the integrator's enable latch rested between the rails (enp 1.24 V,
enpb 0.85 V, against 1.80 and 0.51 V without), every trial started from it, and dt_ps read
-0.30 ps.

**Result** (scratch copies of the bench's deck; CPU of the ngspice process on a machine
carrying 7-13 simulations, so about +-15 %). tt, duty 0.45: dt_ps -2.32 and -0.19 ps (print
step 20 and 19 ps), early window -3.03 and +0.67, 5 trials each, t_hl_ps -242.29 and -240.24,
vc_mv -77.609 and -77.683, power_mw 1.56766 and 1.56744 (0.1 % above every run without); 91
and 86 s of CPU against 105-117 s without (91 against 105 s for two runs side by side), the
same time points and iterations (42599 against 42592 in the last transient); `signoff sim
signoff/pll.toml doubler --corner tt --at duty=0.45 --samples 0` on the changed bench gave the
same -2.32 ps in 86 s (build/sim/cpu5/dbl045-byp). sf_hot, duty 0.45 (the adjacent_period
row's worst, -7.49 ps in that CI run): without bypass -7.49 and -9.09 ps (print step 20 and
19 ps), t_hl_ps -272.14 and -273.80; with it -11.99 and -14.10 ps, t_hl_ps -276.46 and -278.74,
outside the row's -10 ps and 4-5 ps beyond the scatter, in 73 and 80 s against 87 s. Bypass
keeps a device's last currents while its voltages move less than the tolerances; which node
turns that into a shift of the period balance at sf_hot was not looked for. Not kept: the
bench is as it was.
