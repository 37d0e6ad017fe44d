# Loop bench CPU: an 8 ps time step (not kept)

**Seen.** The loop bench's whole-pll runs sit at their 6.25 ps step limit (50 steps an
oscillator cycle) with no rejected step, so their CPU follows the step: at tt in the CI run of
commit 2ca019b, 1050 of the bench's 1211 s (phase 222 s, first lock 221 s, lock 505 s, late
and early 103 s). Where it goes, by the CPU saved with one block at a time replaced by a stub in
the late run's deck (8.4 ns, 54.9 s with its ~10 s of parsing; single runs on a loaded
machine, +-10 %): lockdet 13 s, the doubler 12.5 s (REF from a pulse source), outbuf 8.8 s,
the PFD 4.1 s, div32 3.1 s (CKDIV from a source), xbuf none. Every block's power is in the
power row, so none can leave the bench.

**Run-to-run scatter.** The bench unchanged with its kick one oscillator period later
(T_KICK 0.4125 ns against 0.1 ns, a period at 3.2 GHz later, on a copy of the same tree;
build/sim/cpu5/loop-kick-tt): phase_spread_ps 5.495 (5.597 in the CI run), power_mw 18.788 (18.787),
count_error 0, correction_sign 1, static_offset_ps 139.63 (139.67), sampler_delay_ps 139.60
(139.50), VCTRL 1.0475 V (1.0474); 1254 s of CPU on the loaded machine (1211 s in CI).

**Tried.** MAXSTEP 8 ps (39 steps a cycle) for every pll run, so that all runs keep the same
integrator warp.

**Result** (`signoff sim signoff/pll.toml loop --corner tt` on a copy of commit 2ca019b's tree
with the change, session of 2026-12-21, build/sim/cpu5/loop-step8-tt, against that CI run):
Newton iterations 18 % fewer in every pll run (lock 51072 against 62235, phase 20136 against
24499, first lock 24859 against 30246, late 4420 against 5359); bench CPU 1126 s against 1211
(the lock run 436 against 505 s), on a machine carrying 7-13 simulations. The trapezoidal
warp lowers the simulated tank's frequency: the phase run read 3.20093 GHz against 3.20365,
VCTRL in lock 1.0813 V against 1.0474. Its tank then ran 0.9 MHz from 3.2 GHz, so the held
voltages at REF's edges barely moved (-571.6 -560.3 -488.4 -485.1 mV against -514.8 -349.3
-0.6 235.6), and the scan that fits the sampling instant read 129.8 ps and 0.83 V/rad against
139.5 ps and 1.28 V/rad: the bench's preparation relies on the tank running a few MHz off, and
only the first lock run's correction (the kick moved 15.6 ps) brought the start back. Figures:
phase_spread_ps 2.674 (5.597), power_mw 18.791 (18.787), count_error 0 (0), correction_sign
1 (1); static_offset_ps 142.28 (139.67), held_zero_ps 145.57 (139.39). Not kept: the saving
is 18 % of the pll runs, but the spread moved 2.9 ps against a scatter of 0.1 ps, power
0.004 mW against 0.001, and the phase run's fit lost its premise; the 6.25 ps step stays.
