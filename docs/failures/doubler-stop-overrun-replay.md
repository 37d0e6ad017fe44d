# Doubler: a stopped crystal left the integrator's overrun on the plates

**Seen.** The loss bench on the cut before this fix (`signoff sim signoff/pll.toml dblloss
--corner C --at stop=S --at duty=D`, session of 2026-12-23): dt_worst_ps -1995 at tt, -2412 at
ss_hot and -1757 at ff_cold with the crystal frozen at a positive peak (duty 0.55), +1560 at tt
frozen at its trough (duty 0.45); the model's relock with that release carried into its
reference 7.26-11.14 us at tt against 5 us.

**Cause.** With T stuck, the integrator's bridge steered one way from the last T edge until HOLD
parked it, MISS plus the integrator's own 14 ns wait, about 36 ns instead of a 10 ns half-period;
at the release the corrector applied that state. After a trough stop (T low) the corrector had
also transferred fo all through the overrun.

**Fix.**
- `dbl_integrator`: a watchdog, cleared at each edge of the bridge's own T (ti), fires about
  18 ns after the last edge. The first fire swaps ti and tbi (pass gates), so the bridge runs
  the other way through its own drive for one more watchdog time, restarted by that edge; the
  second fire parks it. The plates come back to where the last edge left them, to the
  difference of the two ends' gate delays (70-140 ps of 23.8 ns at tt). tp keeps which half
  the park ended, and the enables come back p first or n first to match; HOLD is kept from the
  latches while the replay runs.
- `dbl_corrector`: transfers only in the first ~6 ns of T low (a window cleared while T is
  high), so an overrun never reaches VC, and only ~100 ns after the integrator's n side runs
  again, so that its amplifier has its lag on the ramp back when VC takes fo again.
- The new gates' loads on T and ti are matched by dummies on TB and tbi.

**Cuts that fell short** (a scratch deck at tt, 2 us from reset, then the stop):
1. The corrector's window inverted (it transferred in the last 3-4 ns of T low): VC moved
   -16 mV at a trough stop.
2. tp's write against its keeper: tp kept its old value and the enables came back in the wrong
   order: +444 ps at a peak stop.
3. f1x 2 ns late, shorter than the swap and its watchdog clear: the swap's own edge cleared f1
   and the bridge swung back and forth every 24 ns.
4. The corrector resumed with the integrator: its amplifier, static through the park, lacked its
   lag on the ramp: -81 ps at a trough stop.
5. The new gates on T and ti alone: T1 - T2 -10 ps on the doubler bench at tt.
6. The watchdog at 22 ns, MISS 22.5 ns: at ss_hot HOLD (from MISS) reached the idle side's
   latch before the swap and disabled the replay: the plates ran 55 mV and dt_worst_ps -1379.
7. HOLD kept from the latches until the reset at the return: the latch open at the park then
   fought the clear and kept an enable high, and the bridge resumed in the hold: +29 ps at
   ff_cold.

**Now** (`signoff sim signoff/pll.toml dblloss --corner C --at stop=S --at duty=D`, session of
2026-12-23), dt_worst_ps at tt / ss_hot / ff_cold / sf_hot / fs_cold:
- peak, duty 0.55: -7 / -6 / +10 / +6 / +2;
- trough, duty 0.45: +8 / +10 / -9 / -4 / +10;
- swing dying to its mean, duty 0.45: -29 / +4 / -42 / -16 / +8, still off: the bridge
  integrates the decaying crystal's last half-periods, the last one short (4.85 ns at tt) as
  the input nears the threshold, before the watchdog sees the stop, and the replay brings the
  plates back to that last edge;
- MISS after REF's last rising edge with REF held high: 20.8 / 28.6 / 15.3 / 21.1 / 22.4 ns.

The model's relock with the peak stop's release carried: 2.54-4.14 us at tt, as with ideal edges
(`signoff sim signoff/pll.toml model --corner tt`, same session).
