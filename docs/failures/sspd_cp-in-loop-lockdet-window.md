# sspd_cp in the loop: lockdet's window missed the extracted cell's balance point

**Seen.** With signoff/pll.toml's layout key for sspd_cp (a run folder's copy, so that the
loop's benches simulate the extracted cell), `signoff sim <copy> lockdet --corner C` (session of
2026-12-21): phok_window 0.064 rad at ss_hot and 0.054 at sf_hot (at least 0.1), phok_reject
0.329 and 0.336 rad (at most 0.3); met at tt (0.144 / 0.256), ff_cold (0.200 / 0.203) and
fs_cold (0.178 / 0.235). On the same copy the model bench at tt met its rows (bandwidth
3.366 MHz, peaking 0.785 dB, relock 3.34 us, jitter 0.471 ps) and the spur bench gave -92.8 and
-57.6 dBc at tt.

**Cause.** The extraction moves the pump's balance point up at the hot corners: balance_mv
+37 tt, +105 ss_hot, -12 ff_cold, +117 sf_hot, -38 fs_cold (schematic -16, +26, -61, +71, -90).
The window (centre -1 unit, -13 mV; half-width 14 units, 185 mV) was centred on the schematic's
spread; the extraction's spread, -38 to +117 mV, is centred near +40 mV.

**Attempt 1** (a copy of the tree, not landed): the window's centre moved to +3 units
(+40 mV) with the same half-width. The ladder cannot put the centre above zero with the
comparators on their taps as drawn (the lower threshold spans the upper's segment and both
outer ones), so the taps swap: the upper comparator's reference pair on t3/t2 (+17 units,
+224 mV), the lower's on t1/t4 (-11 units, -145 mV); XR2 = XR4 = 7.5 um (3 units), XR3 = 27.5 um
(11 units), XR1 = XR5 = 148.75 um. On the copy with the layout key, every lockdet row met at the
five corners: phok_window 0.199 tt, 0.127 ss_hot, 0.147 ff_cold, 0.108 sf_hot, 0.119 fs_cold rad;
phok_reject 0.206, 0.268, 0.255, 0.281, 0.292 rad; PHOK 3.0-5.0 ns after REF.

**Why it is not landed.** The window serves the cell that the loop's benches simulate: on the
schematic (pll.toml as it stands) this window misses (the schematic's balance -90 mV at fs_cold
lies 130 mV below its centre). Taking the layout key and this window together moves every loop
bench (loop, settle, model, spurs at five corners) onto the extraction, which needs a whole CI
run of its own; the margins are thin at sf_hot (0.108 rad) and fs_cold (0.292 rad).
