# Loop bench CPU: bypass moves VCTRL off lock (not kept)

**Seen.** CI run of commit 2ca019b: the loop bench took 1206-1447 s of CPU a corner, 1211 s at
tt: the phase run 222 s, the first lock run 221 s, the lock run 505 s, the late and early runs
50 and 53 s, the oscillator's band search 106 s and the doubler's state 55 s. Every whole-pll
run sits at its 6.25 ps step limit (the lock run 15608 time points for 97.4 ns, none rejected,
4.0 Newton iterations a point), and 77 % of its time goes to loading the devices (520 of
674 s; factoring 54 s, solving 18 s), so only a cheaper load or fewer points can save much.

**Tried.** `.option bypass=1` (a device whose terminal voltages have not moved is not evaluated
again), which halved the settle bench's load. From scratch, bypass's operating point of the
phase run (gmin stepping, no guess) is another one: at tt the PFD's DN rests high (low
without bypass), at ss_hot low (high without), and at ff_cold INDZ, PHOK, CKDIV, MISS, CLK_XTAL
and UP/DN sit at 0.79-0.91 V, between the rails (the phase decks of that CI run cut to 2 ps,
with and without bypass). So the phase run kept the solver as it was; its operating point,
found again without bypass for the first lock run's deck (10 s), became a reference, and the
first lock, lock, late and early runs went with bypass and their .nodeset guess, to be run again
without it if a node at a rail in the reference left it. `option bypass=1` set in the control
block before a `resume` does not reach the running transient (a 6 ns run with it and with
`option bypass=0` gave the same vectors to the bit), so the switch had to be in the deck.

**Result.** The first lock run's operating point matched the reference to 1e-7 V on every node,
but its transient drifted: VCTRL 1.0457 V against 1.0479 V at 1 ns, 1.0394 against 1.0557 at
5 ns, 0.9675 against 1.0549 at 20 ns; the run's mean VCTRL read 0.9420 V (1.0498 V without
bypass), its held voltages 453 and 732 mV (16 and -56), and the bench would have started the
lock run 66 mV high and 16.6 ps off. The load time fell by about 30 % (147 s against 210 s for
the same 30297 iterations, on a machine carrying 7-13 simulations). Bypass keeps a device's
last currents and charges while its voltages move less than the tolerances, and VCTRL, which
sums small charges cycle after cycle, is where such errors add up; which device carries them
was not looked for (the settle bench, which keeps bypass, runs the oscillator as a phase
model). Not kept: bypass stays out of the loop bench.

**Run.** `signoff sim signoff/pll.toml loop --corner tt` on a copy of commit 2ca019b's tree
with the change, session of 2026-12-21 (build/sim/cpu5/loop-byp-tt, stopped after the first
lock run), against that CI run's logs and vectors.
