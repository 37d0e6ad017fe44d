# Doubler: REF edges read +-10 ps of numerical noise

**Seen.** Same deck at tmax 50 ps and 10 ps (`build/work/doubler/j50.sp`, `j10.sp`, 45 %,
0.45-0.6 us): the 10 ps run's REF periods alternate smoothly, the 50 ps run's scatter by 5-10 ps;
the doubler bench's settled check failed on the scatter.

**Cause.** With the default truncation-error tolerance the simulator stepped across the slicer's
switching region in few steps; the REF crossing time carries that error.

**Fix.** `.option trtol=1` in the benches: steps shrink on fast edges only (+30 % time points);
the REF periods then match the 10 ps run within ~1 ps.
