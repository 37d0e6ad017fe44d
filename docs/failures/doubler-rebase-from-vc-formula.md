# Doubler: a re-base written from VC by VHALF + k (EP - EN) = VC misses by tens of mV

**Seen.** Lock at tt (`benches/dblloss.sp` runs with the corrector of then, k = 2; waveforms
read at T's rising edges): VC 0.9003 V,
the corrector's fo 0.8997 V, EP - EN at the ramp's bottom -15.7 mV, at its top -1.4 mV. The
static relation VHALF + 2 (EP - EN) gives 0.869 V at the bottom and 0.897 V at the top: the held
VC equals it nowhere on the ramp that the release must continue. The integrator has no VHALF pin
either, and an internal half-supply would carry the bias buffer's offset.

**Cause.** The corrector's output lags the plates (its amplifier's ~10 MHz and the 1 kOhm /
10 pF transfer), so VC in lock is a filtered value of the ramp, shifted by a corner-dependent
lag; any fixed formula misses by that lag.

**Fix.** The re-base learns its target in lock instead of computing it: an error amplifier with
the corrector's pair ratio (k, now 1) reads e = (VC - x) - k (EP - EN) over a fixed window at the
start of each T-high half-period, and its output charges x until e averages zero there. In a
re-base the same amplifier writes the plates, with the bridge running as in lock, until e is
zero over the same window: VHALF, the lag, the amplifier's offset and its nonlinearity enter
both alike, and a held VC that moved shifts the plates by dVC/k, as the corrector reads them.

**Since.** The re-base servo is withdrawn from this cut (note "doubler: the integrator's re-base
servo withdrawn from this cut").
