# Sampling loop: pull-in lopsided by the pump's offset while the detector beats (R13, R20)

**Seen.** The settle bench at ss_hot (first loop, docs/failures/settle-ss-hot-slips.md): handover
0.44 MHz fast, the first pump pulses took VCTRL ~20 mV (1.5 MHz) down, then 400 reference cycles
of slips with the oscillator ~2 MHz slow and VCTRL hunting +-15 mV.

**Shown with the model** (model/pullin.py run_one(): the phase-domain loop with one corner's
fits from model/phasestep.py measure(), re-sized pump, started at a handover with the oscillator
df off 32 f_ref, the divider's edge inside the dead zone, the FLL off or kept on; 600 reference
cycles from two starting phases half a turn apart; run outside signoff with the corner's header
and cells; the bench `pullin`, `make bench B=pullin CORNER=C`, repeats them and has not been run
through signoff yet):

| corner | K_d (G) | K_vco | R | lock-in K_d R K_vco | pump's mean charge while beating |
|---|---|---|---|---|---|
| tt | 3.88 uA/rad (01) | 73.9 MHz/V | 7.99 kohm | 1.27 MHz | -1.8 fC a cycle (-0.18 uA) |
| ss_hot | 3.11 uA/rad (01) | 80.8 MHz/V | 9.46 kohm | 1.67 MHz | -2.2 fC a cycle (-0.22 uA) |

(lock-in with the pump's largest charge a cycle over T_ref as its current.)

| start | tt, FLL off | tt, FLL on | ss_hot, FLL off | ss_hot, FLL on |
|---|---|---|---|---|
| +0.44 MHz (the handover's) | no slip, locks | no slip, locks | no slip, locks | no slip, locks |
| +2.5 MHz | 2-4 slips, locks | 2-3 slips, locks | 1-2 slips, locks | 1-2 slips, locks |
| -1.5 MHz | 0-1 slip, locks | 0-1 slip, locks | 0-1 slip, locks | 0-1 slip, locks |
| -2.5 MHz | 10-13 slips, no lock | 0-1 slip, locks | 13-15 slips, no lock | 1-2 slips, locks |

**Cause.** The held voltage against phase is not odd about the lock point, and the pump has a
fixed charge: averaged over a turn of the phase (the detector beating) the pump takes 1.8-2.2 fC
a cycle out of VCTRL. A fast oscillator is pulled in by that drift as well as by the beat; a
slow one is pulled in only while the beat's rectified pull (which falls as 1/df) exceeds it.
So the loop alone pulls in from +2.5 MHz but not from -2.5 MHz (tt and ss_hot alike): beyond
about -2 MHz it settles into a beat, the oscillator slow and VCTRL hunting, as the transistor run
did. The handover's 0.44 MHz lies well inside the lock-in range (1.67 MHz at ss_hot), and so
does a 1 ms loss's droop (R20: 0.59 nA measured on VCTRL at ss_hot, 6.3 mV, +0.5 MHz, fast
side). What put the transistor run on the slow side is the first pulses' 20 mV: the pump can
move C1 and C2 together by at most ~0.2 mV a cycle (22 fC on 94 pF), 4 mV over those 20 cycles,
so that kick came from outside the sampling loop's characteristic, at the handover itself, when
the first loop's bench dropped FLL_EN as SS_EN rose.

**Fix.** The FLL stays on until LOCK (R13, the logic's step 4; its dead zone keeps it silent
once the sampling loop holds the divider's edge): with it the model pulls in from -2.5 MHz with
at most two slips at tt and ss_hot. The pump's offset stays as the design's (it sets the balance
point that the lock detector's window is centred on).
