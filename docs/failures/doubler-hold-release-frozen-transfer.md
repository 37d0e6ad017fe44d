# Doubler: a released hold gives the corrector one transfer from frozen plates

**Seen.** `benches/dblloss.sp` before the re-base (tt, 0.2 us crystal stop): DCC_HOLD fell
0.25 ns after a T rising edge; the corrector's switch closed at the next T falling edge, but the
integrator's enables resume only at a T rising edge, so for that whole T-low half-period the
corrector transferred fo from plates that did not move. In lock VC at T's rising edge sits
0.6 mV above fo, but 31 mV above the static VHALF + 2 (EP - EN) of the ramp's bottom (the
corrector's amplifier lags the ramp, corrector of then, k = 2): one frozen transfer pulls VC
toward that (a 10 ns transfer through ~1 kOhm into 10 pF), at 25 ps of T1 - T2 a mV, even with
the plates at exactly their value before the hold.

**Cause.** The two blocks leave a hold at different edges: the corrector at the first T low
after HOLD falls, the integrator at the T rising edge after that.

**Fix.** A re-base keeps the bridge running: DCC_REBASE sets a latch (rbl, cleared by HOLD low)
that overrides HOLD in the integrator's enables, so from the re-base through the release the
plates ramp as in lock and the corrector resumes on a running ramp. A hold released without a
re-base still has the frozen transfer: the logic issues DCC_REBASE before every release of
DCC_HOLD (the release at LOCK after steps 3-4 included).

**Since.** The re-base servo is withdrawn from this cut (note "doubler: the integrator's re-base
servo withdrawn from this cut").

The corrector now resumes about 100 ns after the integrator's n side does, with VC held
meanwhile (note "Doubler: a stopped crystal left the integrator's overrun on the plates").
