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

**Attempt 4, the third attempt drawn** (layout/sspd_cp.py redrawn: the tails and the replica's
tails in two fingers, the diode loads in six, the degeneration and its replica 2 x 21 um; the
pair's axis and every later device 2.6 um to the right, the channel's fixed lines moved with
them). `signoff run signoff/sspd_cp.toml -j 2`, session of 2026-12-21, 15:42, the kd bench as
committed (REF high 4.96 ns): tt 3.682, ss_hot 3.193, ff_cold 3.651, sf_hot 3.323, fs_cold
2.709 uA/rad; at fs_cold the G steps flat again (1.21, 2.71, 2.93, 2.86 for G = 00..11),
balance point -0.166 V. The legs at 2/3 of the pair's current were too little at the cold
corners: attempt 3's 3.55 at fs_cold came from a copy of the bench with REF high 3.13 ns.

**Fix.** The diode loads at 4 units, so a 4-unit leg carries the pair's current (20 uA at G =
01), and the degeneration and its replica at 2 x 32 um, which bring tt back. Tried first as
edits of attempt 4's extraction with the committed bench (run folder): 4 units with 2 x 30 um
gave tt 4.128, ff_cold 4.346, sf_hot 3.510, fs_cold 3.651 uA/rad. Drawn (four fingers for each
diode; area 3193.8 um2, 3033.6 before attempt 4) and run with `signoff run
signoff/sspd_cp.toml -j 2` (16:05; DRC, LVS, PEX and the planted hold-capacitor fault pass):
K_d at G = 01 tt 3.973, ss_hot 3.356, ff_cold 4.214, sf_hot 3.345, fs_cold 3.623 uA/rad, the
row met at every corner, 0.55 uA/rad from its nearest edge (sf_hot); G = 00..11 at tt 3.11,
3.97, 4.92, 5.77 and at fs_cold 1.91, 3.62, 3.99, 4.06; balance point -0.119 V (ff_cold) to
+0.121 V (sf_hot); 167-183 s of CPU a corner. Schematic (`signoff sim signoff/sspd_cp.toml kd
--corner C --schematic`): tt 3.868, ss_hot 3.576, ff_cold 4.049, sf_hot 3.431, fs_cold 4.153
uA/rad. lockdet bench (`signoff sim signoff/pll.toml lockdet --corner C`, schematic):
balance_mv -16.3 (tt), +25.8 (ss_hot), -61.3 (ff_cold), +71.0 (sf_hot), -89.7 (fs_cold),
win_inner_rad 0.194, 0.154, 0.136, 0.104, 0.118, win_outer_rad 0.201, 0.239, 0.250, 0.285,
0.289: inside the window at every corner, which stays where it was (a unit's move would take
fs_cold's outer threshold past 0.3 rad or sf_hot's inner one under 0.1). Model bench
(`signoff sim signoff/pll.toml model --corner C`, schematic), K_d fit for G = 00..11: fs_cold
2.28, 4.15, 4.59, 4.72 uA/rad (1.14, 2.78, 2.93, 2.77 before), tt 3.33, 3.87, 4.82, 5.79 (2.73,
3.90, 4.74, 5.37); bandwidth 3.79 MHz at fs_cold (2.49), 3.26 at tt (3.24). Settle bench at
fs_cold (`signoff sim signoff/pll.toml settle --corner fs_cold`, schematic, the working tree's
benches/settle.py of 16:36 with its 30 ps step): LOCK at 3.185 us, 318 REF cycles (none in 410
before), PHOK high in 234 of them, locked 1.2 ps from the lock point with the held SP - SN at
-0.094 V; 2422 s of CPU. The run then stopped in its model comparison ("model: no sample
within 2.5e-09 s of a transistor sample"), so the bench printed no row. Still open: the G
steps flatten above G = 01 at fs_cold (pending row pump-g-steps-fs-cold), and the kd bench's
REF is high 4.96 ns against the loop's 2.21-3.65 ns; the pulse chain is unchanged, and in
attempt 3's runs PULSE ended 0.70-1.13 ns before the loop's REF fall.
