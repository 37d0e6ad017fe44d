# Doubler: the correction loop had the wrong sign

**Seen.** `build/work/doubler/short4.sp` (tt, 45 %): VC ran away from the crystal's mean; T was
high while the crystal was *below* VC.

**Cause.** The slicer's second stage (pair with a mirror load) had its inputs the wrong way round:
the output node is on the side of the inverting input. REF rose when the chopped difference fell, so
the toggle settled into the other self-consistent phase and the loop's sign flipped.

**Fix.** Swapped the second stage's inputs (`XM3` on a2, `XM4` on b2). T is now high while the
crystal is above VC, and T-high longer than T-low drives VC up.
