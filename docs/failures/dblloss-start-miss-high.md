# Loss bench: MISS, and with it HOLD, high at the start of every trial

**Seen.** The loss bench with the stop kinds (`signoff sim signoff/pll.toml dblloss --corner C
--at stop=S --at duty=D`, session of 2026-12-23): the pair before the stop read +38 ps at ss_hot
and +72 to +83 ps at sf_hot, where the doubler bench reads 1.5-2 ps. The same deck with HOLD tied
to 0 V read 1.77 ps at ss_hot.

**Cause.** The bench's HOLD is the loss state OR MISS. Each trial of the periodic search starts
from an operating point, where no REF edge has cleared MISS's ramp: MISS, and HOLD, were high
until the first edge. The integrator's latches then parked the bridge, RUN fell, and the
corrector's warm-up started again. The loop stayed open for the first ~130 ns of the trial, and
the search settled on that.

**Fix.** `benches/dblloss.sp` sets MISS's ramp node (and the bridge's enables, the watchdog and
the corrector's warm-up) at the start as they run. Pair before the stop: -3.5 to +4.2 ps over
the trough and dying stops at the five corners (CI run of commit 7fa49c9). The doubler bench has HOLD at 0 V and sets the other nodes the same way.
