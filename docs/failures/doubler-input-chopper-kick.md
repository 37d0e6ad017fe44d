# Doubler: the input chopper pumped charge into VC

**Seen.** `build/work/doubler/short2.sp` (tt, 45 %): at each swap VC stepped up ~10 mV and down
~4 mV; VC settled ~0.2 V above VHALF + (EP - EN) and the integrator was driven out of its range.

**Cause.** Swapping XTAL and VC at the pair's inputs (the dual-edge doubling thesis, Fig. 3.8) connects VC, twice a
period, to a gate that has followed the crystal 0.4-0.6 V away (the swap comes ~3 ns after the
crossing); the pair's gate capacitance differs between its on and off side, so the two dumps do not
cancel (~120 fC a crystal period).

**Fix.** `blocks/dbl_slicer.spice`: XTAL and VC stay on their gates and the chopper swaps the pair's
outputs at the second stage's inputs. VC then only sees capacitive coupling that returns within
the period. The pair's offset moves both crossings alike and the loop takes it out.
