# Loop bench: the lock run started off the loop's equilibrium

**Seen.** `signoff sim signoff/pll.toml loop --corner tt` (one lock run after the phase run):
phase_spread_ps = 16.45 against the row's 20. The held SP - SN at REF's edges was -0.28 to
-0.62 V through the whole lock run (timing errors 135-140 ps falling to 119 ps, VCTRL pumped down
14 mV): the loop was still pulling in, so most of the spread was the bench's start, not the loop
in lock. At ss_hot the same bench gave 4.76 ps, with the held voltage at -0.23 to -0.39 V.

**Cause.** The phase run (sampling loop off) finds the sampling instant from the held voltages at
four REF edges with a sine fit. The detector's characteristic is not a sine near the crossing
(the higher side's switch opens earlier and holds more: 1.2-1.4 V per radian against a 1.0 V
swing), and four edges near one side of the held voltage's swing give a fit that is off by some
15 ps. The kick was placed on that instant.

**Fix.** A first lock run of five reference cycles from the corrected start: the held voltage
against the timing error at REF's edges 2-5 gives the timing error of a zero held voltage (with
the detector gain of the phase run as the slope), and the tank's mean frequency against VCTRL's
mean gives the last VCTRL correction. The lock run that the row reads starts from both.
