# sspd_cp: K_d below 2.8 uA/rad at the cold corners, on the schematic at fs_cold and extracted

**Seen.** The kd bench (G1G0 = 01) on the schematic of the merged cell, without wire loads
(`signoff sim signoff/sspd_cp.toml kd --corner C --schematic`, session of 2026-12-21, the cell
as of 09:45): tt 3.899, ss_hot 3.512, ff_cold 3.856, sf_hot 3.576, fs_cold 2.777 uA/rad. The
same measurement on the separate detector and pump of the previous commit, with their wire-load
capacitors (run folder only): 3.980 at tt, 3.224 at fs_cold. On the extraction of the first
drawn layout (`signoff sim signoff/sspd_cp.toml kd --corner C`, GDS of 10:15): tt 2.982,
ss_hot 2.803, ff_cold 1.667, sf_hot 3.072, fs_cold 0.734 uA/rad (tt 3.485 on the GDS of 10:12),
and the G steps go flat at the cold corners (fs_cold 0.33, 0.73, 0.69, 0.72 for G = 00..11).

**Cause.** Schematic at fs_cold: without the wire loads PULSE starts 1.05 ns after REF and lasts
1.04 ns (1.15 and 1.12 ns with them), and the held SP - SN falls to 1.033 V/rad (1.105): the
charge per radian falls 14 %; at tt the two nearly cancel (-2 %). Extracted: the wiring puts
10-14 fF on the pump's mirror gates d1, d2, d4, 7-10 fF on the pair's sources s1, s2 (the wire
loads had 3 fF on d1, d2, d4 and none on s1, s2) and 9-12 fF on SP and SN. On the 10:15
extraction at fs_cold, with the extracted capacitors on d1, d2, d4 left out K_d reads 2.25
uA/rad, on s1, s2 1.64, on all the pump's inner nodes 2.82, on SP and SN 0.62. At tt, leaving
out those on SP and SN lifts the held slope from 1.05 to 1.35 V/rad and K_d from 2.98 to 3.48;
leaving out the pump's inner nodes', K_d to 4.12. The mirrors are sized to settle in the
~0.35 ns between the hold and PULSE with ~3 fF a node; at -40 C they do not settle with the
drawn load.

**Fix.** Open. The mirror gates' and the pair's source routes short and clear of the switched
and swinging nets (their largest couplings are 1-2 fF each, to SP and SN, s1 and s2, vcn, vcp,
xs1, xn0), or the mirrors sized for the drawn load; then K_d recentred on the extracted cell.
The row detector_gain is judged on the extraction.
