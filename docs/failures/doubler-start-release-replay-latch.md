# Doubler: the duty-cycle loop ran away after the start-up reset

**Seen.** The doubler started as the logic starts it: the bias step with RSTN and INT_RST low, 4 crystal cycles of INT_RST, then INT_RST falls and RSTN rises on one CLK_XTAL edge.
- As filed, from a scratch deck (transient from the operating point, 20 ps steps):
  - sf_hot, duty 0.45: T1 - T2 +7022 ps over 2.8-3.0 us, VC from 0.855 V to 1.197 V within 1 us, REF's periods 23.5 and 16.5 ns.
  - ff_cold, duty 0.45: -7248 ps.
  - At 50 ps steps, 10 of the 15 corner and duty cases ran away. A race decided which, so it moved with the corner, the duty and the step.
- The bench `dblstart` on the cut before this fix (session of 2026-12-23), T1 - T2 over 2.8-3.0 us:
  - ff_cold: -7370 / -7182 / +10.18 ps at duty 0.45 / 0.50 / 0.55 (the last +21.4 over 2.6-2.8 us, still settling).
  - sf_hot: +6760 / +6768 / -7674 ps.
  - ss_hot: no REF rising edge after 2.6 us at 0.45 and 0.50; -9164 ps at 0.55.
  - tt at 0.45 and 0.55, with an earlier form of the measure that takes 41 REF edges from 2.6 us to 3.03 us and checks a T crossing between each two: both stopped with "REF or T edges missing in 2.6-3.0 us".
  - fs_cold, and tt at 0.50, were not run on that cut.
- The doubler and loss benches had passed because they start from a preset state: watchdog cleared, f1 low, both enables high.

**Cause**, as filed, read on the integrator's nodes at sf_hot, duty 0.45:
1. T has no edge while RSTN is low. RST did not clear the watchdog, so it had fired when the reset ended.
2. When RST fell, f1 set at once from that stale fire, and f1m swapped T and TB into the bridge.
3. The toggle's first edge, and the swap's own edge, cleared the watchdog within about 1 ns. That was before f1x (6 ns) let a second fire set f2, so the bridge never parked.
4. Only the park or RST clears f1, so f1 stayed high. The bridge kept integrating with T and TB exchanged, the loop's sign was inverted, and VC ran to its limit.

**Fix** (`dbl_integrator`):
- A latch set by RST (arm) holds the watchdog clear through the reset and on until the first edge of ti after it. Until then the bridge has integrated nothing and there is no overrun to replay, so a static T after the reset fires nothing, whichever of INT_RST and RSTN is released first.
- RST sets tp low, so after the reset the enables come back p first, whatever park came before.
- The replay's own paths (the swap, the park, the watchdog's clears) are unchanged. Every cut that touched them moved the loss rows.

**Cuts that fell short.** These tried to also close the hole of an edge that comes back during a replay, by keeping T's own edges from restarting the watchdog from f1x until the park. Each was run with the loss bench, sf_hot with a peak stop (duty 0.55) and ff_cold with a trough stop (duty 0.45). Without the gate these read +6 and -10 ps.
1. A series nfet gated by NAND(f1, f1x, not f2) in the clears' path to VSS: +13 and -13 ps. The replay's balance rests on how deep the clears reach, and the third device in series changed that.
2. The same nfet, its gate's inputs at minimum size and not f2 from an inverter of its own: +10 and -13 ps.
3. tid and tbid as NOR gates with the gate's output, the clears' path untouched: +9 and -13 ps.
4. The same, its gate NOR(f1xb, rpb), so the resuming edge's clear is not cut short at the park's end: +9 and -12 ps.

A stop of 18-36 ns at tt, with T's edges back during the replay, still leaves f1 high: after the release T and TB stay exchanged, the duty-cycle loop runs away and REF loses its doubling until the sequencer is restarted (pending integrator-replay-short-stop).

**Now** (`signoff sim signoff/pll.toml BENCH --corner C --at ...`, session of 2026-12-23):
- dblstart, T1 - T2 over 2.8-3.0 us (`.ci/run`, CI run of commit 61a9eea), in ps at duty 0.45 / 0.50 / 0.55:
  - tt: 0 / -2 / -0.91;
  - ss_hot: -3.91 / -2 / +2;
  - ff_cold: 0 / 0 / 0;
  - sf_hot: -2 / +0.18 / +4;
  - fs_cold: -1.45 / +1 / +3.82.
- Other orders of the release, on a scratch copy of dblstart at duty 0.45, 0.62 us: RSTN 25 and 60 ns after INT_RST at tt, and 15 ns after it at ff_cold. f1 stayed below 4 mV throughout, and T1 - T2 was on its way from the crystal's -2 ns toward zero.
- dblloss, dt_worst_ps at tt / ss_hot / ff_cold / sf_hot / fs_cold (the same in the CI run of commit 61a9eea):
  - peak, duty 0.55: -7 / -8 / +10 / +9 / -3;
  - trough, duty 0.45: -7 / +8 / -9 / -5 / +8.
- A cut with RST's own nfet on the watchdog beside arm's read +12 ps at ss_hot, trough. The extra drain on the watchdog's node moved its timing.
