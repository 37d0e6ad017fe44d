# Doubler: integrator reset left a 0.2 V difference and a floating common mode

**Seen.** `build/work/doubler/short4.sp`: during INT_RST the plates differed by 0.21 V; after a
first fix they floated to 1.49 V and took 100 ns to come back.

**Cause.** The clearing switch carried the bridge's 20 uA (IR drop); then, with the bridge in its
dump, nothing set the plates' common mode, and the dump node (a 200 kOhm divider) was pushed by
the source/sink mismatch.

**Fix.** RST also clears the enables (bridge in the dump), ties both plates to vcm, and vcm is a
pair of diodes (~3 kOhm, 9 uA) with 0.5 pF. The plates now sit at 0.92 V in reset.
