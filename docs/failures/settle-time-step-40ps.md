# Settle bench: at 40 ps time steps the detector's lock is the simulator's

**Seen.** CI run of commit 2ca019b, fs_cold: in lock (from about 1.5 us) the timing error wandered
between -6 and -13 ps from the cal's lock point and the held SP - SN, read at each REF edge,
jumped between about -0.3 and +0.1 V from cycle to cycle, across PHOK's window; PHOK was low in
214 of 411 cycles and LOCK never rose. At tt the step run's response had a 30-cycle stretch
jumping by up to 1 ps from edge to edge.

**Shown.** The CI's fs_cold step deck (the committed cells), REF without the step, started
10.7 ps earlier (where the lock run had settled), 45 REF cycles, run with ngspice by hand in a
scratch folder, cycles 15 to 44:

| time step | bypass | timing error (mean, rms) | edge to edge rms | held SP - SN (mean, rms) | PHOK | CPU |
|---|---|---|---|---|---|---|
| 40 ps | on | 129.1 ps, 1.27 | 0.87 ps | -0.121 V, 0.089 | high in 19 of 30 | 204 s |
| 30 ps | on | 130.4 ps, 0.08 | 0.02 ps | -0.111 V, 0.002 | high | 221 s |
| 20 ps | on | 135.7 ps, 0.25 | 0.08 ps | -0.093 V, 0.006 | high | 327 s |
| 20 ps | off | 135.6 ps, 0.24 | 0.08 ps | -0.095 V, 0.005 | high | 355 s |

The same at tt (the CI's step deck as it was, 45 cycles): the timing error before the step 124.7 ps
at 40 ps, 129.6 at 30 ps, 129.0 at 20 ps.

**Cause.** The sampler holds a 3.2 GHz swing (about 18 mV per ps) at REF's edge: at 40 ps, eight
time points an oscillator cycle, where the switch opens is resolved from cycle to cycle only to
several ps, so the held voltage, the pump's charge and the point the loop rests on are the
step's. Bypass is not the cause.

**Fix.** The bench's time step at most 30 ps, on every run (cal and lock). At tt 30 ps agrees
with 20 ps within 0.6 ps; at fs_cold it leaves the locked timing error 5.3 ps from 20 ps's but the
held voltage as steady, at 8 % more CPU than 40 ps a simulated microsecond there (20 ps: 60 %).
The cal at 30 ps puts tt's lock point at 131.78 ps after REF and K_d at 3.37 uA/rad (40 ps:
125.69 ps and 6.51 uA/rad; the model's detector fit, at 7.5 ps, 3.90).

**Result.** The CI's fs_cold lock deck at 30 ps (the committed cells, its start from the 40 ps
cal, run by hand): PHOK high in every REF cycle from 1.37 us, the timing error within 0.5 ps rms
and the held voltage within 0.011 V rms from 2 us on, LOCK at 3.185 us (40 ps: no LOCK within
410 cycles); 1448 s of CPU to LOCK against 1426 s to the bound at 40 ps.
