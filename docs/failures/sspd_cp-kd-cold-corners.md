# sspd_cp: K_d below 2.8 uA/rad at the cold corners on the extracted cell

**Seen.** The kd bench (G1G0 = 01, the detector and pump on the tank's impedance at the
oscillator's swing, the bias block's IB_CP, VCTRL through the filter). On the schematic of the
merged cell, without wire loads (`signoff sim signoff/sspd_cp.toml kd --corner C --schematic`,
session of 2026-12-21, the cell as of 09:45): tt 3.899, ss_hot 3.512, ff_cold 3.856, sf_hot
3.576, fs_cold 2.777 uA/rad. The same measurement on the separate detector and pump of the
previous commit, with their wire-load capacitors (run folder only): 3.980 at tt, 3.224 at
fs_cold. On the extraction of the first drawn layout (`signoff sim signoff/sspd_cp.toml kd
--corner C`, GDS of 10:15): tt 2.982, ss_hot 2.803, ff_cold 1.667, sf_hot 3.072, fs_cold 0.734
uA/rad, with the G steps flat at the cold corners (fs_cold 0.33, 0.73, 0.69, 0.72 for G = 00..11).

**Cause.** Schematic at fs_cold: without the wire loads PULSE is shorter (1.04 against 1.12 ns)
and the held SP - SN falls to 1.033 V/rad (1.105): 14 % less charge per radian; at tt the two
nearly cancel. Extracted: the wiring puts 10-14 fF on the pump's mirror gates d1, d2, d4, 7-10
fF on the pair's sources s1, s2 (none in the wire loads) and 9-12 fF on SP and SN. Internal-node
runs at fs_cold show the mechanism: while the detector tracks, the pair's sources follow the
swing's peaks (a source-follower peak detector on their ~15 fF of wiring, diffusion and
degeneration poly), and after the hold they fall back only at the tails' ~8 uA; with PULSE
1.2 ns after the hold the pair's halves carried 0-3 uA of their 8 uA through PULSE (s1 at
0.08 V, the tails in triode), K_d read 0.73 uA/rad and the balance point -0.27 V. The clocks'
coupling adds to it at fs_cold: 4.15 fF of ckn-ckp coupling gave 1.55, 3.02 fF 1.70 uA/rad.

**Attempt 1, the first layout** (two device rows and a routing channel, GDS of 10:15): the
figures above.

**Attempt 2, routes shortened** (layout/sspd_cp.py as committed: the SN half drawn as the SP
half mirrored, hold nodes wired switch drain to pair gate, mirror gates strapped in local
interconnect, one channel each for vcp and vcn; area 3182 to 3034 um2). Wiring C, first pass to
now: SP 9.33 to 7.09, SN 9.73 to 7.17, d1 13.33 to 8.89, d2 8.76 to 7.71, d4 14.02 to 8.35, s1
6.98 to 6.16 fF; SP and SN within 1.1 %. K_d: tt 3.389, ss_hot 3.211, sf_hot 3.441, ff_cold
2.391, fs_cold 1.703 uA/rad (`signoff run signoff/sspd_cp.toml`, 11:27): still short at the
cold corners, where the schematic itself gave 2.78 at fs_cold.

**Attempt 3, the pump's bias** (measured by editing the devices of the 11:15 extraction in a
private configuration, run folder only; not yet drawn). First, PULSE later (XR1 3.5 to 29.4 um):
fs_cold 2.861 and every corner within the row, but PULSE then ends 3.1-4.1 ns after REF, past
the loop's REF fall (REF is high 2.21 ns at ff_cold, 2.87 at tt, 3.65 at ss_hot, doubler
bench), which the kd bench, whose REF is high 4.96 ns, does not show: rejected. Then the tails
doubled to 20 uA (W = 8) with PULSE where it was, the diode loads doubled (6 units, so the legs
keep their 13 uA) and the degeneration cut to 2 x 21 um, with REF high for each corner's loop
value: tt 3.99, ss_hot 3.29, ff_cold 4.34, sf_hot 3.46, fs_cold 3.55 uA/rad, PULSE ending
0.70 ns (ff_cold) to 1.13 ns (ss_hot) before REF falls; balance point -0.125 to +0.117 V, which
would put sf_hot near lockdet's upper threshold. The tails alone doubled gave 4.28 at tt and
4.75 at ff_cold; hold capacitors cut to 1.5 um moved tt by +3 %; tails at L = 0.5 lowered K_d
(fs_cold 0.59).

**Fix.** Open (pending row sspd_cp:spec:detector_gain). The third attempt's sizes need the
layout redrawn (the tails' second finger and the shorter degeneration moved every later
device and track: the script's size table alone gave an LVS mismatch), lockdet's window
re-centred on the new balance points, and the kd bench's REF given the loop's high time, so
that a PULSE running past REF's fall shows in the row.
